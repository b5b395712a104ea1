* prescaler: divide by 32 for the frequency monitor

* CML latch, transparent while ckp is high
* npn13G2 Nx=1 throughout: at 0.1 to 0.3 mA the smallest device is the fastest
.subckt prescaler_latch dp dn ckp ckn qp qn vb vcc vss rlen=1u units=4 cwire=3f
xrp vcc qp vss rppd w=0.5u l={rlen}
xrn vcc qn vss rppd w=0.5u l={rlen}
xqtp qn dp track vss npn13G2 Nx=1
xqtn qp dn track vss npn13G2 Nx=1
xqhp qn qp hold vss npn13G2 Nx=1
xqhn qp qn hold vss npn13G2 Nx=1
xqct track ckp tail vss npn13G2 Nx=1
xqch hold ckn tail vss npn13G2 Nx=1
* tail in 25 uA units, L = 0.5u for output resistance at 0.5 V of headroom
xmt tail vb vss vss sg13_hv_nmos w=2u l=0.5u m={units} ad=0.68p as=0.68p pd=4.68u ps=4.68u

* wire loads
xcqp qp vss cparasitic c={cwire}
xcqn qn vss cparasitic c={cwire}
xctr track vss cparasitic c=1f
xcho hold vss cparasitic c=1f
xcta tail vss cparasitic c=2f
.ends prescaler_latch

* master-slave divide by 2, output from the slave
.subckt prescaler_div2 ckp ckn qp qn vb vcc vss rlen=1u units=4 cwire=3f
xmaster qn qp ckp ckn mp mn vb vcc vss prescaler_latch rlen={rlen} units={units} cwire={cwire}
xslave mp mn ckn ckp qp qn vb vcc vss prescaler_latch rlen={rlen} units={units} cwire={cwire}
.ends prescaler_div2

* follower pair: shifts a CML pair down one Vbe to clock a lower tier
.subckt prescaler_follower inp inn outp outn vb vcc vss units=2 cwire=5f
xqp vcc inp outp vss npn13G2 Nx=1
xqn vcc inn outn vss npn13G2 Nx=1
xmp outp vb vss vss sg13_hv_nmos w=2u l=0.5u m={units} ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn outn vb vss vss sg13_hv_nmos w=2u l=0.5u m={units} ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcp outp vss cparasitic c={cwire}
xcn outn vss cparasitic c={cwire}
.ends prescaler_follower

.subckt prescaler ckp ckn op on ibias vcc vss

* bias line: 50 uA into two units
xmref ibias ibias vss vss sg13_hv_nmos w=2u l=0.5u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcb ibias vss cparasitic c=20f

* tap load, 0.2 mA a side: 5.5 GHz edges into four clock bases and 8 fF of wire
* Built-in offset: 150 ohm at 200 uA puts c1n 30 mV under c1p, so the first
* stage holds a state with the ring stopped instead of free-running
xqinp vcc ckp c1p vss npn13G2 Nx=1
xqinn vcc ckn e1n vss npn13G2 Nx=1
xroff e1n c1n vss rppd w=2u l=0.9u
xminp c1p ibias vss vss sg13_hv_nmos w=2u l=0.5u m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xminn c1n ibias vss vss sg13_hv_nmos w=2u l=0.5u m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcc1p c1p vss cparasitic c=8f
xcc1n c1n vss cparasitic c=8f

* stage 1, 5.5 GHz in: 0.3 mA a latch into 1 kohm (300 mV)
xd1 c1p c1n q1p q1n ibias vcc vss prescaler_div2 rlen=1.69u units=12 cwire=3f
xf2 q1p q1n c2p c2n ibias vcc vss prescaler_follower units=4 cwire=6f

* stage 2, 2.75 GHz in: 0.25 mA into 1.2 kohm
xd2 c2p c2n q2p q2n ibias vcc vss prescaler_div2 rlen=2.08u units=10 cwire=3f
xf3 q2p q2n c3p c3n ibias vcc vss prescaler_follower units=2 cwire=6f

* stage 3, 1.4 GHz in: 0.15 mA into 2 kohm
xd3 c3p c3n q3p q3n ibias vcc vss prescaler_div2 rlen=3.66u units=6 cwire=3f
xf4 q3p q3n c4p c4n ibias vcc vss prescaler_follower units=2 cwire=6f

* stages 4 and 5, 0.7 and 0.35 GHz in: 0.1 mA into 3 kohm
xd4 c4p c4n q4p q4n ibias vcc vss prescaler_div2 rlen=5.63u units=4 cwire=3f
xf5 q4p q4n c5p c5n ibias vcc vss prescaler_follower units=2 cwire=6f
xd5 c5p c5n op on ibias vcc vss prescaler_div2 rlen=5.63u units=4 cwire=3f

* route to the converter
xcop op vss cparasitic c=15f
xcon on vss cparasitic c=15f
.ends prescaler
