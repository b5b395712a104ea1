* Phase-frequency detector: two TSPC flip-flops with D tied high and a delayed AND reset

* Precharge flip-flop, D tied high
* node a precharges while ck is low and is discharged by rst, qb falls on the rising edge of ck
.subckt pfd_flop ck rst q vdd vss
* precharge stack, minimum size for speed at 250 MHz
xp1 n1 rst vdd vdd sg13_lv_pmos w=1.0u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xp2 a ck n1 vdd sg13_lv_pmos w=1.0u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xn1 a rst vss vss sg13_lv_nmos w=0.6u as=0.204p ad=0.204p ps=1.88u pd=1.88u l=0.13u
* evaluate stage
xp3 qb a vdd vdd sg13_lv_pmos w=1.0u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xn2 qb ck m vss sg13_lv_nmos w=0.8u as=0.272p ad=0.272p ps=2.28u pd=2.28u l=0.13u
xn3 m a vss vss sg13_lv_nmos w=0.8u as=0.272p ad=0.272p ps=2.28u pd=2.28u l=0.13u
* output inverter
xp4 q qb vdd vdd sg13_lv_pmos w=1.0u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xn4 q qb vss vss sg13_lv_nmos w=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u l=0.13u
* weak keeper on qb, which floats while ck is low
xp5 qb q vdd vdd sg13_lv_pmos w=0.15u as=0.051p ad=0.051p ps=0.98u pd=0.98u l=1u
xn5 qb q vss vss sg13_lv_nmos w=0.15u as=0.051p ad=0.051p ps=0.98u pd=0.98u l=1u
xca a vss cparasitic c=1f
xcq qb vss cparasitic c=1.5f
.ends pfd_flop

* Complementary output pair
* o is two inverters from q, ob one inverter and a transmission gate, so their edges line up
.subckt pfd_drive q o ob vdd vss
xp1 x q vdd vdd sg13_lv_pmos w=1.0u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xn1 x q vss vss sg13_lv_nmos w=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u l=0.13u
xp2 o x vdd vdd sg13_lv_pmos w=2.0u as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u
xn2 o x vss vss sg13_lv_nmos w=1.0u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xp3 y q vdd vdd sg13_lv_pmos w=1.0u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xn3 y q vss vss sg13_lv_nmos w=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u l=0.13u
* always-on gate, sized to match the second inverter's delay
xp4 ob vss y vdd sg13_lv_pmos w=1.0u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xn4 ob vdd y vss sg13_lv_nmos w=1.0u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u
xcx x vss cparasitic c=1f
xcy y vss cparasitic c=1f
.ends pfd_drive

.subckt pfd ref fb up upb dn dnb vdd vss
xup ref rst qu vdd vss pfd_flop
xdn fb rst qd vdd vss pfd_flop

* reset: nand and three inverters, loaded for about 200 ps
xp1 nr qu vdd vdd sg13_lv_pmos w=0.6u as=0.204p ad=0.204p ps=1.88u pd=1.88u l=0.13u
xp2 nr qd vdd vdd sg13_lv_pmos w=0.6u as=0.204p ad=0.204p ps=1.88u pd=1.88u l=0.13u
xn1 nr qu s1 vss sg13_lv_nmos w=0.6u as=0.204p ad=0.204p ps=1.88u pd=1.88u l=0.13u
xn2 s1 qd vss vss sg13_lv_nmos w=0.6u as=0.204p ad=0.204p ps=1.88u pd=1.88u l=0.13u
* delay inverters, half-width nmos and 4 fF MIM loads set the reset width
xp3 d1 nr vdd vdd sg13_lv_pmos w=0.6u as=0.204p ad=0.204p ps=1.88u pd=1.88u l=0.13u
xn3 d1 nr vss vss sg13_lv_nmos w=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u l=0.13u
xc1 d1 vss cap_cmim w=1.6u l=1.6u
xp4 d2 d1 vdd vdd sg13_lv_pmos w=0.6u as=0.204p ad=0.204p ps=1.88u pd=1.88u l=0.13u
xn4 d2 d1 vss vss sg13_lv_nmos w=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u l=0.13u
xc2 d2 vss cap_cmim w=1.6u l=1.6u
* last stage drives both flops' reset gates
xp5 rst d2 vdd vdd sg13_lv_pmos w=2.0u as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u
xn5 rst d2 vss vss sg13_lv_nmos w=1.0u as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u

xou qu up upb vdd vss pfd_drive
xod qd dn dnb vdd vss pfd_drive

* wire loads
xcqu qu vss cparasitic c=2f
xcqd qd vss cparasitic c=2f
xcnr nr vss cparasitic c=1f
xcrs rst vss cparasitic c=3f
.ends pfd
