* Passive third-order loop filter with the band-search preset

.subckt lpf vctrl vtune preset vmid vdd vss

* zero: C1 = 80 pF as ten 73 um squares, R1 = 6.3 kOhm
xr1 vctrl z vss rppd w=2u l=48.5u b=0
xc1a z vss cap_cmim w=73u l=73u
xc1b z vss cap_cmim w=73u l=73u
xc1c z vss cap_cmim w=73u l=73u
xc1d z vss cap_cmim w=73u l=73u
xc1e z vss cap_cmim w=73u l=73u
xc1f z vss cap_cmim w=73u l=73u
xc1g z vss cap_cmim w=73u l=73u
xc1h z vss cap_cmim w=73u l=73u
xc1i z vss cap_cmim w=73u l=73u
xc1j z vss cap_cmim w=73u l=73u

* C2 = 4 pF
xc2 vctrl vss cap_cmim w=51.6u l=51.6u

* third pole: R3 = 2.5 kOhm, C3 = 1 pF
xr3 vctrl vtune vss rppd w=2u l=19.08u b=0
xc3 vtune vss cap_cmim w=25.8u l=25.8u

* preset gate to vmid, about 1 kOhm at 0.575 V beside the ladder's 11.5 kOhm
xpi presetb preset vdd vdd sg13_lv_pmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xni presetb preset vss vss sg13_lv_nmos w=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u l=0.13u
xnt vctrl preset vmid vss sg13_lv_nmos w=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u l=0.13u
xpt vctrl presetb vmid vdd sg13_lv_pmos w=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u l=0.13u
* A second gate shorts R1 during preset. vmid now comes from the 50 uA
* reference ladder, and without it R1 would add 6.3 kOhm to C1's charging path.
xnb vctrl preset z vss sg13_lv_nmos w=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u l=0.13u
xpb vctrl presetb z vdd sg13_lv_pmos w=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u l=0.13u

* wire loads
xcw1 vctrl vss cparasitic c=30f
xcw2 vtune vss cparasitic c=15f
xcw3 vmid vss cparasitic c=5f
.ends lpf
