* ring: four-stage differential CML ring oscillator, 2.5 V, capacitance tuned

* one ring node: varactor, coarse and fine banks. Its wiring (35.5 to 36.7 fF
* a tap) comes from the extraction of layout/ring.py, not from an estimate here.
.subckt ring_node node b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 vb vss

* No fixed MIM: the drawn node's wiring (about 24 fF over the 12 fF first
* estimated) takes the place of the 2.95 um MIM the band plan held for it.

* Varactor in its own n-well, gate on the node and channel and well on vb,
* so supply ripple moves both sides together. Fingers of 0.4 um keep its Q
* at 3 GHz between 7 (full accumulation) and 17. 21 um (18 before the
* extracted wiring diluted it) holds the band overlap above 3 % at slow and
* Kvco near the 460 MHz/V that the pump current was set for.
xvar vb node vb vb sg13_hv_pmos w=21u l=0.4u ng=3 as=5.04p ad=5.04p ps=29.44u pd=29.44u

* coarse bank, binary; LSB sized so all bits on reach 2.7 GHz at fast
xc0 node c0 cap_cmim w=1.45u l=1.45u
xc1 node c1 cap_cmim w=1.45u l=2.9u
xc2 node c2 cap_cmim w=2.9u l=2.9u
xc3 node c3 cap_cmim w=2.9u l=5.8u
xc4 node c4 cap_cmim w=5.8u l=5.8u
* switch Q above 10 at 3 GHz; wider only adds off capacitance
xs0 c0 b0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs1 c1 b1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xs2 c2 b2 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
xs3 c3 b3 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=4 as=1.272p ad=0.912p ps=9.32u pd=6.32u
xs4 c4 b4 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8 as=2.184p ad=1.824p ps=15.64u pd=12.64u

* fine bank: each unit two equal MIMs in series, LSB two minimum MIMs
* (1.15 um a side: 1.14 falls under MIM.f's 1.30 um2), about 0.9 fF or
* 0.65 % of f near 3 GHz
xf0a node m0 cap_cmim w=1.15u l=1.15u
xf0b m0 d0 cap_cmim w=1.15u l=1.15u
xf1a node m1 cap_cmim w=1.14u l=2.28u
xf1b m1 d1 cap_cmim w=1.14u l=2.28u
xf2a node m2 cap_cmim w=2.28u l=2.28u
xf2b m2 d2 cap_cmim w=2.28u l=2.28u
xf3a node m3 cap_cmim w=2.28u l=4.56u
xf3b m3 d3 cap_cmim w=2.28u l=4.56u
xf4a node m4 cap_cmim w=4.56u l=4.56u
xf4b m4 d4 cap_cmim w=4.56u l=4.56u
xt0 d0 f0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xt1 d1 f1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt2 d2 f2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xt3 d3 f3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xt4 d4 f4 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
* The middle plates have no DC path of their own, so the drain junction of a
* minimum off nmos holds each one. A dantenna diode did the same but stalled
* ngspice's time step while the supplies ramp from zero.
xk0 m0 vss vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk1 m1 vss vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk2 m2 vss vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk3 m3 vss vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xk4 m4 vss vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends ring_node

* one CML stage; outp follows inp
* npn13G2 at one emitter: 0.8 mA is well below its peak-fT current
.subckt ring_stage inp inn outp outn nb nbc vcc vss
xq1 outn inp e vss npn13G2 Nx=1
xq2 outp inn e vss npn13G2 Nx=1
* 500 ohm loads, 0.8 mA gives 400 mV
xr1 vcc outp vss rppd w=1u l=1.8u
xr2 vcc outn vss rppd w=1u l=1.8u
* cascoded tail, 16x the reference
xmc e nbc t vss sg13_hv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmt t nb vss vss sg13_hv_nmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
.ends ring_stage

* tap load equal to the next block's emitter-follower input
.subckt ring_dummy p n vcc vss
xqp vcc p ep vss npn13G2 Nx=1
xqn vcc n en vss npn13G2 Nx=1
xrp ep vss vss rppd w=0.5u l=13.5u
xrn en vss vss rppd w=0.5u l=13.5u
.ends ring_dummy

* code driver: two inverters on the quiet rail vq
.subckt ring_code d q vq vss
xpa a d vq vq sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xna a d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* sized for the b4 line, eight 9.6 um gates: a few ns a step
xpb q a vq vq sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnb q a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ring_code

.subckt ring vtune vref b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 en p1 n1 p2 n2 p3 n3 ibias vcc vdd vss
* stages; the crossed feedback is the one inversion. Stage 4 drives a
* dummy tap so every stage sees the same load.
x1 n4 p4 p1 n1 ibias nbc vcc vss ring_stage
x2 p1 n1 p2 n2 ibias nbc vcc vss ring_stage
x3 p2 n2 p3 n3 ibias nbc vcc vss ring_stage
x4 p3 n3 p4 n4 ibias nbc vcc vss ring_stage
xdummy p4 n4 vcc vss ring_dummy

xl1p p1 qb0 qb1 qb2 qb3 qb4 qf0 qf1 qf2 qf3 qf4 vb vss ring_node
xl1n n1 qb0 qb1 qb2 qb3 qb4 qf0 qf1 qf2 qf3 qf4 vb vss ring_node
xl2p p2 qb0 qb1 qb2 qb3 qb4 qf0 qf1 qf2 qf3 qf4 vb vss ring_node
xl2n n2 qb0 qb1 qb2 qb3 qb4 qf0 qf1 qf2 qf3 qf4 vb vss ring_node
xl3p p3 qb0 qb1 qb2 qb3 qb4 qf0 qf1 qf2 qf3 qf4 vb vss ring_node
xl3n n3 qb0 qb1 qb2 qb3 qb4 qf0 qf1 qf2 qf3 qf4 vb vss ring_node
xl4p p4 qb0 qb1 qb2 qb3 qb4 qf0 qf1 qf2 qf3 qf4 vb vss ring_node
xl4n n4 qb0 qb1 qb2 qb3 qb4 qf0 qf1 qf2 qf3 qf4 vb vss ring_node

* Code drivers. The switch gates take their high level from vq, an RC copy
* of vdd at 0.16 MHz, because their gate drive alone pushed the ring by
* about -177 MHz/V of vdd. The codes are static between drift steps, so
* vq carries only leakage; a step draws up to 0.15 pF of gate charge from it.
xrq vdd vq vss rppd w=0.5u l=386u
xcq vq vss cap_cmim w=58u l=58u
xqb0 b0 qb0 vq vss ring_code
xqb1 b1 qb1 vq vss ring_code
xqb2 b2 qb2 vq vss ring_code
xqb3 b3 qb3 vq vss ring_code
xqb4 b4 qb4 vq vss ring_code
xqf0 f0 qf0 vq vss ring_code
xqf1 f1 qf1 vq vss ring_code
xqf2 f2 qf2 vq vss ring_code
xqf3 f3 qf3 vq vss ring_code
xqf4 f4 qf4 vq vss ring_code

* reference: ibias into a diode; the cascode gate comes from a diode stack
* on a pmos mirror, so it is referred to ground and not to vcc
xm0 ibias ibias vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmm pd ibias vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmpd pd pd vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmpc nbc pd vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmcg2 nbc nbc cg vss sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmcg1 cg cg vss vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* enable: en low pulls the mirror gate down
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff ibias enb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Varactor bias: vb = vcc - ib*rb from a ground-referenced pair. The output
* is the side driven by vtune, so ib falls as vtune rises and Kvco is
* positive. 100 uA tail, mirror ratio 8, 1.96 kohm from vb to ac ground.
* The tail's gate is pd through a 0.4 MHz low-pass to vcc. On pd itself the
* tail followed vcc's ripple, and the output side carries most of it into vb
* at low vtune, which pushed the ring by up to 3 ps/V more there. A short rppd
* and a large MIM: a 200 kohm rppd's own capacitance to the substrate let pt
* lag vcc and made the push worse.
xrpt pd pt vss rppd w=0.5u l=96.5u
xcpt pt vcc cap_cmim w=74u l=74u
xmpt vt pt vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xrsa vt sa vss rppd w=1u l=1.9u
xrsb vt sb vss rppd w=1u l=1.9u
xma nd vtune sa sa sg13_hv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmb vss vref sb sb sg13_hv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmnd nd nd vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmns ns nd vss vss sg13_lv_nmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xmnc vb nbc ns vss sg13_hv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* rb against the well capacitance puts the filter pole near 40 MHz
* and cb holds vb to vcc above it
xrb vcc vb vss rppd w=4u l=32.6u
xcb vb vcc cap_cmim w=36u l=36u
* vb tracks vcc by 0.92 rather than 1. The varactor's supply push then
* sits between the loads' at slow and at fast, so their difference stays
* small at both. rbl sets the ratio and the source mirror puts vb's DC
* level back (1.96 kohm times 102 uA is 8 % of vcc), so the tuning curve
* does not move.
xrbl vb vss vss rppd w=1u l=95u
xmpi vb pd vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* The varactors' n-wells to substrate (about 250 um2, 80 fF) sit beside
* xcb's 1.9 pF on vb; the extraction gives the wiring only.
.ends ring
