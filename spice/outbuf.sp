* outbuf: CML clock buffer to the post-dividers

.subckt outbuf inp inn outp outn ibias vcc vss

* bias line: 50 uA into two units of 25 uA
xmref ibias ibias vss vss sg13_hv_nmos w=2u l=0.5u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcb ibias vss cparasitic c=20f

* tap load, 0.4 mA a side to drive the Nx=2 pair at 3.2 GHz
xqfp vcc inp fp vss npn13G2 Nx=1
xqfn vcc inn fn vss npn13G2 Nx=1
xmfp fp ibias vss vss sg13_hv_nmos w=2u l=0.5u m=16 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmfn fn ibias vss vss sg13_hv_nmos w=2u l=0.5u m=16 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* output pair, Nx=2 because 2.4 mA is close to the 3 mA rating of Nx=1
xqop outn fp tail vss npn13G2 Nx=2
xqon outp fn tail vss npn13G2 Nx=2
xmt tail ibias vss vss sg13_hv_nmos w=2u l=0.5u m=96 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* loads: 170 ohm for 400 mV at 2.4 mA and a 22 ps time constant into 130 fF;
* 4u wide to keep the current density in the poly low
xrp vcc outp vss rppd w=4u l=2.36u
xrn vcc outn vss rppd w=4u l=2.36u

* wire loads
xcfp fp vss cparasitic c=5f
xcfn fn vss cparasitic c=5f
xcta tail vss cparasitic c=5f
xcop outp vss cparasitic c=10f
xcon outn vss cparasitic c=10f
.ends outbuf
