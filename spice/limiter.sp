* limiter: CML limiting stage between the chain's input followers and its first cell

.subckt limiter inp inn outp outn vb vcc vss

* Pair at the followers' level, one Vbe under the ring tap. 600 uA and 0.4 V
* of swing give a DC gain near 8, so the pair switches within +-0.1 V of the
* tap's crossing and its edges no longer follow the tap's near sine.
xqp ln inp tail vss npn13G2 Nx=1
xqn lp inn tail vss npn13G2 Nx=1
* tail, 12 units of the chain's 50 uA line
xmt tail vb vss vss sg13_hv_nmos w=10u l=0.5u m=12 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* loads: 670 ohm for 0.4 V at 600 uA; about 15 fF on each node keeps RC near 10 ps
xrp vcc lp vss rppd w=1u l=2.5u
xrn vcc ln vss rppd w=1u l=2.5u

* Output followers bring the clock one Vbe down to cell 1's clock pairs, whose
* eight bases and wire take about 60 fF: 400 uA slews that in a few ps. A
* thousandth of the thermal resistance, as in divchain.
xqfp vcc lp outp vss npn13G2 Nx=1 selft=0.001
xqfn vcc ln outn vss npn13G2 Nx=1 selft=0.001
xmfp outp vb vss vss sg13_hv_nmos w=10u l=0.5u m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmfn outn vb vss vss sg13_hv_nmos w=10u l=0.5u m=8 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* wire loads: pair to followers within the stage, outputs to cell 1
xclp lp vss cparasitic c=4f
xcln ln vss cparasitic c=4f
xctail tail vss cparasitic c=3f
xcop outp vss cparasitic c=15f
xcon outn vss cparasitic c=15f
.ends limiter
