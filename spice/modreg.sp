* modreg: retimes d[3:0] on the rising edge of div_clk and shifts it to CML P

* minimum inverter and transmission gate
.subckt modreg_inv a y vdd vss
xmn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends modreg_inv

.subckt modreg_tg a y en enb vdd vss
xmn a en y vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp a enb y vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends modreg_tg

* static master-slave flop, q = d after each rising edge of clk
* static, not TSPC, so that no node floats while div_clk stops during band search
.subckt modreg_flop d clk clkb q qb vdd vss
xtm d m clkb clk vdd vss modreg_tg
xim m mb vdd vss modreg_inv
xfm mb mf vdd vss modreg_inv
xtfm mf m clk clkb vdd vss modreg_tg
xts mb s clk clkb vdd vss modreg_tg
xis s q vdd vss modreg_inv
xfs q qb vdd vss modreg_inv
xtfs qb s clkb clk vdd vss modreg_tg
.ends modreg_flop

* CMOS to CML: thick-oxide pair, because the drains swing at vcc
* 50 uA into 7.3 kohm gives the cells' 0.37 V swing
.subckt modreg_shift q qb pp pn vb vcc vss
xm1 pn q tail vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm2 pp qb tail vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmt tail vb vss vss sg13_hv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrp vcc pp vss rppd w=1u l=28u
xrn vcc pn vss rppd w=1u l=28u
xctail tail vss cparasitic c=3f
.ends modreg_shift

.subckt modreg d0 d1 d2 d3 div_clk p0p p0n p1p p1n p2p p2n p3p p3n ibias vdd vcc vss

* bias: diode-connected unit of the shifters' tails
xmbias ibias ibias vss vss sg13_hv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcbias ibias vss cparasitic c=10f

* clock buffer, so the four flops load div_clk as one inverter
xmb1n clkb div_clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb1p clkb div_clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb2n clk clkb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb2p clk clkb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcclk clk vss cparasitic c=8f
xcclkb clkb vss cparasitic c=6f

xf0 d0 clk clkb q0 qb0 vdd vss modreg_flop
xf1 d1 clk clkb q1 qb1 vdd vss modreg_flop
xf2 d2 clk clkb q2 qb2 vdd vss modreg_flop
xf3 d3 clk clkb q3 qb3 vdd vss modreg_flop

xs0 q0 qb0 p0p p0n ibias vcc vss modreg_shift
xs1 q1 qb1 p1p p1n ibias vcc vss modreg_shift
xs2 q2 qb2 p2p p2n ibias vcc vss modreg_shift
xs3 q3 qb3 p3p p3n ibias vcc vss modreg_shift

* P lines run the length of the chain
xcp0p p0p vss cparasitic c=15f
xcp0n p0n vss cparasitic c=15f
xcp1p p1p vss cparasitic c=20f
xcp1n p1n vss cparasitic c=20f
xcp2p p2p vss cparasitic c=25f
xcp2n p2n vss cparasitic c=25f
xcp3p p3p vss cparasitic c=30f
xcp3n p3n vss cparasitic c=30f
.ends modreg
