* Cascoded current-steering charge pump, 65 uA each way

* Dump buffer: NMOS-input and PMOS-input transconductors in parallel
* The two pairs share the output, so the follower holds the dump within 25 mV of vctrl
* over 0.35 V to 0.80 V at vdd = 1.14 V. Each pair can source or sink its whole
* tail, so together they carry a whole one-sided pump current.
.subckt cp_buffer inp out bn bp vdd vss
* nmos pair, 50 uA tail, one reference unit
xn1 dn1 inp tn vss sg13_lv_nmos w=20u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u l=0.5u
xn2 out out tn vss sg13_lv_nmos w=20u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u l=0.5u
xp1 dn1 dn1 vdd vdd sg13_lv_pmos w=20u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u l=0.5u
xp2 out dn1 vdd vdd sg13_lv_pmos w=20u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u l=0.5u
xn3 tn bn vss vss sg13_lv_nmos w=20u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u l=2u
* pmos pair, 50 uA tail, one pmos reference unit
xp3 dp1 inp tp vdd sg13_lv_pmos w=40u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u l=0.5u
xp4 out out tp vdd sg13_lv_pmos w=40u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u l=0.5u
xn4 dp1 dp1 vss vss sg13_lv_nmos w=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u l=0.5u
xn5 out dp1 vss vss sg13_lv_nmos w=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u l=0.5u
xp5 tp bp vdd vdd sg13_lv_pmos w=40u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u l=0.5u
.ends cp_buffer

.subckt cp up upb dn dnb en out ibias vdd vss

* nmos reference, self-biased wide-swing cascode
* about 0.13 V across rb leaves 0.22 V on the mirror devices at slow
* mirror units 20/2 um in ten 2 um fingers sit in weak inversion at 50 uA, long for
* output resistance; the outputs take thirteen fingers for 65 uA
* cascodes 40/0.5 um keep their overdrive low, so 0.11 V holds them at 125 C
xrb ibias bn vss rppd w=1u l=10u b=0
xnc0 bn ibias s0 vss sg13_lv_nmos w=40u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u l=0.5u
xn0 s0 bn vss vss sg13_lv_nmos w=20u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u l=2u

* pmos reference, 50 uA from a unit nmos sink
* pmos units 40/0.5 um in twenty 2 um fingers: the pmos is about three times weaker, sized for
* 0.17 V of drain headroom
xnc1 pb ibias s1 vss sg13_lv_nmos w=40u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u l=0.5u
xn1 s1 bn vss vss sg13_lv_nmos w=20u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u l=2u
xrp bp pb vss rppd w=1u l=13u b=0
xpc1 bp pb s2 vdd sg13_lv_pmos w=40u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u l=0.3u
xp1 s2 bp vdd vdd sg13_lv_pmos w=40u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u l=0.5u

* 65 uA puts the crossover near 1.5 MHz with the ring's measured gain (doc/notes/pump.md)
* up source, 26 pmos fingers against the unit's 20
xp2 s3 bp vdd vdd sg13_lv_pmos w=52u ng=26 as=10.48p ad=9.88p ps=66.48u pd=61.88u l=0.5u
xpc2 sp pb s3 vdd sg13_lv_pmos w=52u ng=8 as=11.83p ad=9.88p ps=68.64u pd=55.04u l=0.3u
* down sink, 13 nmos fingers against the unit's 10
xn2 s4 bn vss vss sg13_lv_nmos w=26u ng=13 as=5.24p ad=5.24p ps=33.24u pd=33.24u l=2u
xnc2 sn ibias s4 vss sg13_lv_nmos w=52u ng=8 as=11.83p ad=9.88p ps=68.64u pd=55.04u l=0.5u

* steering switches, minimum length and wide enough to drop under 30 mV
xsp1 out gpo sp vdd sg13_lv_pmos w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u l=0.13u
xsp2 dump gpd sp vdd sg13_lv_pmos w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u l=0.13u
xsn1 out gno sn vss sg13_lv_nmos w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u l=0.13u
xsn2 dump gdump sn vss sg13_lv_nmos w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u l=0.13u

* switch drivers, one gate each so both polarities keep their alignment
* nand pull-downs and nor pull-ups are doubled to match the single devices
xpe1 enb en vdd vdd sg13_lv_pmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xne1 enb en vss vss sg13_lv_nmos w=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u l=0.13u
* gpo = nand(up, en)
xpa1 gpo up vdd vdd sg13_lv_pmos w=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u l=0.13u
xpa2 gpo en vdd vdd sg13_lv_pmos w=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u l=0.13u
xna1 gpo up na1 vss sg13_lv_nmos w=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u
xna2 na1 en vss vss sg13_lv_nmos w=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u
* gpd = nor(upb, enb)
xpb1 pb1 enb vdd vdd sg13_lv_pmos w=3u as=1.02p ad=1.02p ps=6.68u pd=6.68u l=0.13u
xpb2 gpd upb pb1 vdd sg13_lv_pmos w=3u as=1.02p ad=1.02p ps=6.68u pd=6.68u l=0.13u
xnb1 gpd upb vss vss sg13_lv_nmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xnb2 gpd enb vss vss sg13_lv_nmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
* gno = nor(dnb, enb)
xpc3 pc1 enb vdd vdd sg13_lv_pmos w=3u as=1.02p ad=1.02p ps=6.68u pd=6.68u l=0.13u
xpc4 gno dnb pc1 vdd sg13_lv_pmos w=3u as=1.02p ad=1.02p ps=6.68u pd=6.68u l=0.13u
xnc3 gno dnb vss vss sg13_lv_nmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xnc4 gno enb vss vss sg13_lv_nmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
* gdump = nand(dn, en)
xpd1 gdump dn vdd vdd sg13_lv_pmos w=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u l=0.13u
xpd2 gdump en vdd vdd sg13_lv_pmos w=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u l=0.13u
xnd1 gdump dn nd1 vss sg13_lv_nmos w=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u
xnd2 nd1 en vss vss sg13_lv_nmos w=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u

* dump node held at out
xbuf out dump bn bp vdd vss cp_buffer
* 1 pF: against the buffer's 1 mS it sets a 1 ns recovery constant after a long
* one-sided pulse, and the buffer alone keeps the swing near 100 mV
xcd dump vss cap_cmim w=25.5u l=25.5u

* wire loads
xcsp sp vss cparasitic c=15f
xcsn sn vss cparasitic c=10f
xcout out vss cparasitic c=20f
xcdump dump vss cparasitic c=15f
xcbn bn vss cparasitic c=10f
xcbp bp vss cparasitic c=10f
.ends cp
