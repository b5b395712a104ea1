* c2cmos: CML (vcc levels) to 1.2 V CMOS, out follows inp

.subckt c2cmos inp inn out ibias vcc vdd vss

* bias: diode-connected unit, 50 uA; long L keeps the pin above 0.4 V at fast
xmbias ibias ibias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcbias ibias vss cparasitic c=10f

* level shift: follower, then 0.6 V across an rppd at 100 uA
* 6 kohm against about 12 fF of gate and wire keeps the shift near 70 ps
* followers with a thousandth of the thermal resistance, as in divchain
xqfp vcc inp fp vss npn13G2 Nx=1 selft=0.001
xqfn vcc inn fn vss npn13G2 Nx=1 selft=0.001
xrsp fp gp vss rppd w=0.5u l=11.5u
xrsn fn gn vss rppd w=0.5u l=11.5u
xmsp gp ibias vss vss sg13_lv_nmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsn gn ibias vss vss sg13_lv_nmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcgp gp vss cparasitic c=5f
xcgn gn vss cparasitic c=5f

* comparator: nmos pair, pmos mirror, 100 uA tail
xm1 mir gp tail vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2 amp gn tail vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm3 mir mir vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4 amp mir vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt tail ibias vss vss sg13_lv_nmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcamp amp vss cparasitic c=3f

* output inverters, the second sized for the pfd input and 20 fF
xmi1n mid amp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi1p mid amp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmi2n out mid vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmi2p out mid vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xcmid mid vss cparasitic c=2f
xcout out vss cparasitic c=5f
.ends c2cmos
