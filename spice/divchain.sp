* divchain: four div23 cells, modulus 16 + P (16 to 31)

.subckt divchain ckp ckn p0p p0n p1p p1n p2p p2n p3p p3n outp outn ibias vcc vss

* bias: diode-connected unit tail device, 50 uA
xmbias ibias ibias vss vss sg13_hv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcbias ibias vss cparasitic c=20f

* input followers, the ring tap's only load (one Nx=1 base per side, as the ring's dummy)
* 400 uA each, to slew the limiter's inputs (an estimated 40 fF with its Miller
* capacitance) at the sine's steepest slope of the fast corner's 7.5 GHz top.
* The followers carry a thousandth of the kit's thermal resistance (selft=0.001).
* With the full value the operating point search of chain, converter and register
* together runs away to NaN, and with selft=0 the transient's operating point is
* singular. Each follower dissipates about 0.35 mW and would warm by about 4 K.
xqinp vcc ckp lip vss npn13G2 Nx=1 selft=0.001
xqinn vcc ckn e1n vss npn13G2 Nx=1 selft=0.001
* Built-in offset: 75 ohm at 400 uA puts lin 30 mV under lip, so with the
* ring stopped the limiter, and with it the chain, holds a state instead of
* sitting balanced
xroff e1n lin vss rppd w=4u l=0.9u
xminp lip ibias vss vss sg13_hv_nmos w=10u l=0.5u m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xminn lin ibias vss vss sg13_hv_nmos w=10u l=0.5u m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xclip lip vss cparasitic c=5f
xclin lin vss cparasitic c=5f

* Limiter: the tap is a near sine, and its slow crossing let cell 1's l3 open
* while l4 still had to hold the swallow bit (odd moduli one short at fast)
xlim lip lin ck1p ck1n ibias vcc vss limiter

* cells, currents tapered with the clock rate (400, 200, 100, 100 uA a latch)
x1 ck1p ck1n outn outp p0p p0n ck2p ck2n mo1p mo1n ibias vcc vss div23 tail=8 load=3.5u follow=3
x2 ck2p ck2n mo3p mo3n p1p p1n ck3p ck3n outn outp ibias vcc vss div23 tail=4 load=7u follow=2
x3 ck3p ck3n mo4p mo4n p2p p2n ck4p ck4n mo3p mo3n ibias vcc vss div23 tail=2 load=14u follow=1
x4 ck4p ck4n vcc milow p3p p3n o4p o4n mo4p mo4n ibias vcc vss div23 tail=2 load=14u follow=1

* the last cell's mi held at logic one: mip at vcc, min a load drop below
xrlow vcc milow vss rppd w=1u l=14u
xmlow milow ibias vss vss sg13_hv_nmos w=10u l=0.5u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* The output is mo2 inverted, so outp rises half an input period after mo1.
* The cells sample P from about 7 input periods before that edge to one after
* it, and a P retimed on outp's rising edge arrives after the last window.
xcoutp outp vss cparasitic c=10f
xcoutn outn vss cparasitic c=10f
.ends divchain
