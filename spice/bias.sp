* bias: HBT current reference, 50 uA sourced from vcc into each output pin

.subckt bias en i_ring i_div i_mod i_psc i_buf i_cnvd i_cnvm i_cp i_win vcc vdd vss
* vdd is not used inside: en drives thick-oxide gates directly.

* core branches, each carrying dVbe/R1 + Vbe/R2
xmp1 sp1 g vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ long and wide: matching, 0.25 V on the pair
xmc1 x gc sp1 vcc sg13_hv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ small, its drain capacitance reaches the pins
xmp2 sp2 g vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmc2 y gc sp2 vcc sg13_hv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* one unit against eight, dVbe = VT ln 8
* Every npn here carries a thousandth of the kit's thermal resistance (none
* dissipates 10 uW). With the full value the thermal node turns NaN above
* about 90 C in the transient op, and with none the operating point search
* at -40 C hits a singular matrix and lands on a wrong state.
xq1 x x vss vss npn13G2 Nx=1 selft=0.001
xq2a y2 y2 vss vss npn13G2 Nx=1 selft=0.001
xq2b y2 y2 vss vss npn13G2 Nx=1 selft=0.001
xq2c y2 y2 vss vss npn13G2 Nx=1 selft=0.001
xq2d y2 y2 vss vss npn13G2 Nx=1 selft=0.001
xq2e y2 y2 vss vss npn13G2 Nx=1 selft=0.001
xq2f y2 y2 vss vss npn13G2 Nx=1 selft=0.001
xq2g y2 y2 vss vss npn13G2 Nx=1 selft=0.001
xq2h y2 y2 vss vss npn13G2 Nx=1 selft=0.001
xr1 y y2 vss rppd w=1u l=24.3u  $ 6.4 kOhm, PTAT share about 35 %
xr2a x vss vss rppd w=1u l=172u  $ 45 kOhm, Vbe/R2 cancels the PTAT slope
xr2b y vss vss rppd w=1u l=172u
xwx x vss cparasitic c=5f
xwy y vss cparasitic c=5f

* error amplifier, pmos pair because its inputs sit at Vbe
xmt tail g vcc vcc sg13_hv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u  $ 20 uA: amp comes down from the kick in time at slow
xma1 da x tail vcc sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xma2 amp y tail vcc sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmn1 da da vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2 amp da vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcc amp vss cap_cmim w=10u l=10u  $ 0.15 pF, with 0.5 pF of driver gates the dominant pole

* gate driver; the diode keeps g referred to vcc
xmd g amp vss vss sg13_hv_nmos w=12u l=3u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u  $ long: its copy xmdr must match it
xmg g g vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xwg g vss cparasitic c=10f

* cascode gate
* The sink copies g, not x. Fed from x it latched with the cascodes starved.
xmqc nq g vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  $ 12 uA
xmnq nq nq vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcnq nq vss cap_cmim w=26u l=26u  $ keeps core ripple off the sink
xmcs gc nq vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 24 uA, twice the copy: 5 pF settles in 150 ns
xmcb gc gc vcc vcc sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ sets 0.25 V across the mirrors
xccb gc vcc cap_cmim w=58u l=58u  $ 5 pF against the cascodes' Cgd to the pins

* output gate line filter, referred to vcc
* The resistor sits over an n-well tied to vcc; over the substrate its own
* capacitance to vss tripled the supply gain at 10 MHz.
xrf g go vcc rppd w=0.5u l=95u  $ 50 kOhm, 0.4 us with the line
xcf go vcc cap_cmim w=58u l=58u  $ 5 pF
xwgo go vcc cparasitic c=60f  $ line to nine outputs, routed over vcc
xwgc gc vcc cparasitic c=60f

* start-up
* While x carries no current, su holds g and gc low and pushes amp up, so the
* loop starts from above its point instead of creeping out of the region
* where both npn branches are off.
xqsu su x vss vss npn13G2 Nx=2 selft=0.001  $ twice Q1, off threshold near a tenth of the current
xmpu su dis vcc vcc sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ about 1 uA
xmsd su dis vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsu g su vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ short and strong: the kick lasts 20 to 40 ns
xmsc gc su vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ gc from vcc to about 1 V in 20 ns
xcsu enh su cap_cmim w=8u l=8u  $ 0.1 pF kick from enh, so su is up within the 2 ns power-on ramp
xmsa vcc su amp vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ twice as wide overshot amp at slow

* enable level shift, dis at vcc while en is low
xme1 dis en vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ beats xme2 at en = 1.14 V
xme2 dis vss vcc vcc sg13_hv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak pull-up
xme3 enh dis vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xme4 enh dis vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* filter bypass
* A copy of the gate driver at three times the current drives go through xmfb
* while sfb is low, so go follows g instead of waiting on 50 kOhm and 7 pF. sfb
* is held low by su (and by dis while disabled) and then ramps up on 1 uA.
* The outputs carry the copy's mismatch against xmd and xmg until the filter
* catches up, which takes a few hundred ns after sfb latches, so the drivers
* are long. The latch trips near 1.4 V, after xmfb is already off, so its
* channel charge goes back to gr and not onto go.
* Its inverter latches it at vcc: go gains about 0.2 %/V of supply gain per fF
* to a node that does not follow vcc, so the switch gate must.
xmgr gr gr vcc vcc sg13_hv_pmos w=120u l=1u ng=12 as=25.8p ad=22.8p ps=145.16u pd=124.56u  $ three times xmg: go settles in time at ss, -40 C
xmdr gr amp vss vss sg13_hv_nmos w=36u l=3u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u  $ at 1 um it left the outputs up to 3 % off
xwgr gr vss cparasitic c=10f
xmfb gr sfb go gr sg13_hv_pmos w=18u l=0.5u ng=3 as=4.32p ad=4.32p ps=25.44u pd=25.44u  $ own well on gr: at ss, -40 C the body effect kept it off
xmfp sfb dis vcc vcc sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ about 1 uA
xmfs sfb su vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfd sfb dis vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcfb sfb vss cap_cmim w=16u l=16u  $ 0.4 pF, latches 0.4 to 1 us after power-on
xmip sfn sfb vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ strong pull-up, weak pull-down: trips near 1.4 V
xmin sfn sfb vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmfl sfb sfn vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* off switches
xmo1 g enh vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo2 go enh vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo3 amp dis vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* outputs, two core units each
xpo1 so1 go vcc vcc sg13_hv_pmos w=40u l=1u ng=4 m=2 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xco1 i_ring gc so1 vcc sg13_hv_pmos w=6u l=0.5u ng=2 m=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xpo2 so2 go vcc vcc sg13_hv_pmos w=40u l=1u ng=4 m=2 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xco2 i_div gc so2 vcc sg13_hv_pmos w=6u l=0.5u ng=2 m=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xpo3 so3 go vcc vcc sg13_hv_pmos w=40u l=1u ng=4 m=2 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xco3 i_mod gc so3 vcc sg13_hv_pmos w=6u l=0.5u ng=2 m=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xpo4 so4 go vcc vcc sg13_hv_pmos w=40u l=1u ng=4 m=2 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xco4 i_psc gc so4 vcc sg13_hv_pmos w=6u l=0.5u ng=2 m=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xpo5 so5 go vcc vcc sg13_hv_pmos w=40u l=1u ng=4 m=2 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xco5 i_buf gc so5 vcc sg13_hv_pmos w=6u l=0.5u ng=2 m=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xpo6 so6 go vcc vcc sg13_hv_pmos w=40u l=1u ng=4 m=2 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xco6 i_cnvd gc so6 vcc sg13_hv_pmos w=6u l=0.5u ng=2 m=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xpo7 so7 go vcc vcc sg13_hv_pmos w=40u l=1u ng=4 m=2 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xco7 i_cnvm gc so7 vcc sg13_hv_pmos w=6u l=0.5u ng=2 m=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xpo8 so8 go vcc vcc sg13_hv_pmos w=40u l=1u ng=4 m=2 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xco8 i_cp gc so8 vcc sg13_hv_pmos w=6u l=0.5u ng=2 m=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xpo9 so9 go vcc vcc sg13_hv_pmos w=40u l=1u ng=4 m=2 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xco9 i_win gc so9 vcc sg13_hv_pmos w=6u l=0.5u ng=2 m=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* output wiring
xw1 i_ring vss cparasitic c=20f
xw2 i_div vss cparasitic c=20f
xw3 i_mod vss cparasitic c=20f
xw4 i_psc vss cparasitic c=20f
xw5 i_buf vss cparasitic c=20f
xw6 i_cnvd vss cparasitic c=20f
xw7 i_cnvm vss cparasitic c=20f
xw8 i_cp vss cparasitic c=20f
xw9 i_win vss cparasitic c=20f

.ends bias
