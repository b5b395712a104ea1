* sscg_top: the analog part of the clock generator, every block as transistors

.subckt sscg_top ref div_clk mon_clk d0 d1 d2 d3 b0 b1 b2 b3 b4 f0 f1 f2 f3 f4
+ bias_en ring_en cp_en preset hi lo clk_outp clk_outn vcc vdd vss

xbias bias_en i_ring i_div i_mod i_psc i_buf i_cnvd i_cnvm i_cp i_win vcc vdd vss bias

* phase detector, pump, filter, window
xpfd ref div_clk up upb dn dnb vdd vss pfd
xcp up upb dn dnb cp_en vctrl i_cp vdd vss cp
xlpf vctrl vtune preset vmid vdd vss lpf
xwin vtune hi lo vmid i_win vdd vss vwin

* oscillator and its three loads
xring vtune vmid b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 ring_en tap1p tap1n tap2p tap2n tap3p tap3n i_ring vcc vdd vss ring
xbuf tap1p tap1n clk_outp clk_outn i_buf vcc vss outbuf
xdiv tap2p tap2n mp0 mn0 mp1 mn1 mp2 mn2 mp3 mn3 divp divn i_div vcc vss divchain
xpsc tap3p tap3n pscp pscn i_psc vcc vss prescaler

* modulus retiming and CMOS clocks
xmod d0 d1 d2 d3 div_clk mp0 mn0 mp1 mn1 mp2 mn2 mp3 mn3 i_mod vdd vcc vss modreg
xcnvd divp divn div_clk i_cnvd vcc vdd vss c2cmos
xcnvm pscp pscn mon_clk i_cnvm vcc vdd vss c2cmos

.ends sscg_top
