* logic_drivers: output drivers between the logic's bridges and the transistor blocks

* non-inverting CMOS driver behind a resistive source
* The rppd stands for the digital output's source impedance, so the bridge
* never drives a transistor gate directly.
.subckt logic_out in out vdd vss cwire=10f
xrs in a vss rppd w=0.5u l=7u
xca a vss cparasitic c=2f

* first inverter, minimum load on the resistor
xmn1 b a vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp1 b a vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcb b vss cparasitic c=1f

* second inverter, drives the route to the flop inputs in about 30 ps
xmn2 out b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp2 out b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcout out vss cparasitic c={cwire}
.ends logic_out
