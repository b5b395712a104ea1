* Window comparators on vtune for drift tracking

* Comparator with an nmos input pair, output high when inp > inn
.subckt vwin_compn inp inn o bn vdd vss
xn1 d1 inp t vss sg13_lv_nmos w=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u l=0.5u
xn2 o1 inn t vss sg13_lv_nmos w=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u l=0.5u
xp1 d1 d1 vdd vdd sg13_lv_pmos w=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u l=0.5u
xp2 o1 d1 vdd vdd sg13_lv_pmos w=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u l=0.5u
* 10 uA tail, a copy of the reference
xn3 t bn vss vss sg13_lv_nmos w=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u l=2u
* gain stage, twice the load diode against a 10 uA sink
xp3 o2 o1 vdd vdd sg13_lv_pmos w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u l=0.5u
xn4 o2 bn vss vss sg13_lv_nmos w=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u l=2u
xp4 o o2 vdd vdd sg13_lv_pmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xn5 o o2 vss vss sg13_lv_nmos w=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u l=0.13u
xco1 o1 vss cparasitic c=2f
xco2 o2 vss cparasitic c=2f
.ends vwin_compn

* Comparator with a pmos input pair, output high when inp > inn
.subckt vwin_compp inp inn o bn bp vdd vss
xp1 d1 inp t vdd sg13_lv_pmos w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u l=0.5u
xp2 o1 inn t vdd sg13_lv_pmos w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u l=0.5u
xn1 d1 d1 vss vss sg13_lv_nmos w=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u l=1u
xn2 o1 d1 vss vss sg13_lv_nmos w=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u l=1u
* 10 uA tail
xp3 t bp vdd vdd sg13_lv_pmos w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u l=0.5u
* gain stage, twice the load diode against a 10 uA source
xn3 o2 o1 vss vss sg13_lv_nmos w=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u l=1u
xp4 o2 bp vdd vdd sg13_lv_pmos w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u l=0.5u
xp5 o o2 vdd vdd sg13_lv_pmos w=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xn4 o o2 vss vss sg13_lv_nmos w=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u l=0.13u
xco1 o1 vss cparasitic c=2f
xco2 o2 vss cparasitic c=2f
.ends vwin_compp

.subckt vwin vtune hi lo vmid ibias vdd vss

* Ladder: the bias block's 50 uA HBT reference straight into rppd to vss, so
* the levels follow neither vdd nor the rppd spread (the reference is set by
* rppd too). vmid drives the ring's vref and the filter preset.
* vl 0.475 V, vmid 0.575 V, vh 0.625 V; lengths include the 35 Ohm of the heads.
* The window sits low on vmid: above 0.625 V the varactor flattens and Kvco
* falls below 500 MHz/V, and at fast the supply push grows as vtune falls.
xr1 vss vl vss rppd w=2u l=73.06u b=0
xr2 vl vmid vss rppd w=2u l=15.17u b=0
xr3 vmid ibias vss rppd w=2u l=7.45u b=0
* 5 pF against coupling into vmid's 11.5 kOhm, a 28 MHz pole
xcm vmid vss cap_cmim w=58u l=58u

* Comparator bias, 10 uA from vdd through rppd. Its spread and supply
* dependence move only the comparators' speed.
xrb vdd bn vss rppd w=0.5u l=135u
xn0 bn bn vss vss sg13_lv_nmos w=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u l=2u
xn1 bp bn vss vss sg13_lv_nmos w=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u l=2u
xp1 bp bp vdd vdd sg13_lv_pmos w=8u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u l=0.5u

* hi above vh, nmos pair for the upper threshold
xhi vtune ibias hi bn vdd vss vwin_compn
* lo below vl, pmos pair for the lower threshold
xlo vl vtune lo bn bp vdd vss vwin_compp

* wire loads
xcvl vl vss cparasitic c=5f
xcvm vmid vss cparasitic c=10f
xcvt vtune vss cparasitic c=5f
xcib ibias vss cparasitic c=10f
xcbn bn vss cparasitic c=5f
.ends vwin
