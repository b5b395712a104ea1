* div23: Vaucher 2/3 cell in CML, npn13G2 with rppd loads on vcc

* plain D latch, transparent while ckt is high
.subckt div23_latch dp dn qp qn ckt ckh vb vcc vss tail=2 load=7u
xrp vcc qp vss rppd w=1u l={load}
xrn vcc qn vss rppd w=1u l={load}
xqdp qn dp track vss npn13G2 Nx=1
xqdn qp dn track vss npn13G2 Nx=1
xqhp qn qp hold vss npn13G2 Nx=1
xqhn qp qn hold vss npn13G2 Nx=1
xqct track ckt tail vss npn13G2 Nx=1
xqch hold ckh tail vss npn13G2 Nx=1
* unit tail, W/L set for 0.2 V of saturation margin at 50 uA
xmt tail vb vss vss sg13_hv_nmos w=10u l=0.5u m={tail} as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcqp qp vss cparasitic c=6f
xcqn qn vss cparasitic c=6f
xctail tail vss cparasitic c=4f
.ends div23_latch

* latch with a NOR on its input: q = not (a or b) while ckt is high
* a and b are single-ended CML against vref, the middle of the swing
.subckt div23_norlatch a b vref qp qn ckt ckh vb vcc vss tail=2 load=7u
xrp vcc qp vss rppd w=1u l={load}
xrn vcc qn vss rppd w=1u l={load}
xqa qp a track vss npn13G2 Nx=1
xqb qp b track vss npn13G2 Nx=1
xqr qn vref track vss npn13G2 Nx=1
xqhp qn qp hold vss npn13G2 Nx=1
xqhn qp qn hold vss npn13G2 Nx=1
xqct track ckt tail vss npn13G2 Nx=1
xqch hold ckh tail vss npn13G2 Nx=1
xmt tail vb vss vss sg13_hv_nmos w=10u l=0.5u m={tail} as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcqp qp vss cparasitic c=6f
xcqn qn vss cparasitic c=6f
xctail tail vss cparasitic c=4f
.ends div23_norlatch

* ck and o sit one Vbe below the CML levels, so the clock pairs fit under the
* data pairs. tail and follow count 50 uA units of the vb line, and load is
* the rppd length for a 0.37 V swing at that tail. mip and pp are not used:
* the gates compare the other leg against vref.
.subckt div23 ckp ckn mip min pp pn op on mop mon vb vcc vss tail=2 load=7u follow=1

* prescaler loop: q1 = not (q2 or q4) on ck low, q2 = q1 on ck high
xl1 q2p q4p vref q1p q1n ckn ckp vb vcc vss div23_norlatch tail={tail} load={load}
xl2 q1p q1n q2p q2n ckp ckn vb vcc vss div23_latch tail={tail} load={load}

* end-of-cycle logic: mo = mi and q2 on ck low, q4 = mo and p on ck high
xl3 min q2n vref mop mon ckn ckp vb vcc vss div23_norlatch tail={tail} load={load}
xl4 mon pn vref q4p q4n ckp ckn vb vcc vss div23_norlatch tail={tail} load={load}

* reference at mid swing: a load resistor carrying half the tail current,
* so vref tracks the loads over process and temperature
xrref vcc vref vss rppd w=1u l={load}
xmref vref vb vss vss sg13_hv_nmos w=10u l=0.5u m={tail/2} as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcref vref vss cparasitic c=10f

* output followers, one Vbe down, to the next cell's clock pairs
* followers with a thousandth of the thermal resistance, as in divchain
xqop vcc q2p op vss npn13G2 Nx=1 selft=0.001
xqon vcc q2n on vss npn13G2 Nx=1 selft=0.001
xmop op vb vss vss sg13_hv_nmos w=10u l=0.5u m={follow} as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmon on vb vss vss sg13_hv_nmos w=10u l=0.5u m={follow} as=3.4p ad=3.4p ps=20.68u pd=20.68u

* wire loads: q2 and q4 run across the cell, o and mo to the neighbours
xcq2p q2p vss cparasitic c=4f
xcq2n q2n vss cparasitic c=4f
xcq4p q4p vss cparasitic c=3f
xcop op vss cparasitic c=8f
xcon on vss cparasitic c=8f
xcmop mop vss cparasitic c=5f
xcmon mon vss cparasitic c=5f
.ends div23
