* loop_behavioural: first closed loop on behavioural ring, divider, pfd and pump, modulator in d_cosim
* Runs in a folder holding .spiceinit and mash_cosim.vvp (from make -C rtl cosim),
* with SIGNOFF_HEADER naming the corner header. The figures come from
*   python3 -m sscg.phase loop_behavioural.txt --modulus 23.94 --vdd VDD

.include $SIGNOFF_HEADER
.include ../spice/behavioural.sp
.include ../spice/logic_drivers.sp
.include ../spice/lpf.sp

.param fref=125e6 cycles=300
.param icp=100u kvco=400e6 f0=3e9 v0=0.575
.param vpreset=0.575
* VCO phase at t = 0 in cycles: with the reference delay it puts the first divider edge
* 1 ns after the first reference edge
.param phase0=0.15

* supplies
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}

* reference: starts high, so its first falling edge launches the reset word
vrefsrc refsrc 0 pulse({vdd} 0 0.3n 30p 30p {0.5/fref - 30p} {1/fref})
xrref refsrc ref 0 rppd w=0.5u l=1u
xcref ref 0 cparasitic c=5f

* modulator reset, held over the first rising reference edge
vrstsrc rstsrc 0 pulse(0 {vdd} 6n 30p 30p 1 2)

* modulator, N = 23.94
.model bench_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model bench_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p
.model bench_mash d_cosim simulation="ivlng" sim_args=["mash_cosim.vvp"] delay=10p
aclocks [ref rstsrc] [ref_d rst_d] bench_logic_in
amash [ref_d rst_d] [p3 p2 p1 p0] bench_mash
aword [p3 p2 p1 p0] [q3 q2 q1 q0] bench_logic_out

* output drivers to the divider's modulus inputs
xdrv0 q0 d0 vdd 0 logic_out
xdrv1 q1 d1 vdd 0 logic_out
xdrv2 q2 d2 vdd 0 logic_out
xdrv3 q3 d3 vdd 0 logic_out

* ring and divider
xring vtune ckp ckn vcc 0 beh_ring f0={f0} v0={v0} kvco={kvco} phase={phase0}
xdiv ckp ckn d0 d1 d2 d3 div_clk vdd 0 beh_divider vhigh={vdd}
xcdiv div_clk 0 cparasitic c=5f

* pfd and pump
vpumpen en 0 {vdd}
xpfd ref div_clk up upb dn dnb vdd 0 beh_pfd vhigh={vdd}
xcp up upb dn dnb en vctrl 0 vdd 0 beh_cp icp={icp}

* loop filter, preset to vmid until just before the first reference edge
* vmid stands in for the window comparator's ladder output.
vmidsrc midsrc 0 {vpreset}
xrmid midsrc vmid 0 rppd w=0.5u l=20u
vpresetsrc preset 0 pulse({vdd} 0 0.2n 30p 30p 1 2)
xlpf vctrl vtune preset vmid vdd 0 lpf

.csparam tstop={cycles/fref}
.csparam tmax={1/(50*f0)}

.control
set num_threads=1
set numdgt=12
save ref div_clk ckp ckn d0 d1 d2 d3 vtune vctrl vdd
tran 1p $&tstop 0 $&tmax
let vco = v(ckp) - v(ckn)
let word = (v(d0) + 2 * v(d1) + 4 * v(d2) + 8 * v(d3)) / v(vdd)
wrdata loop_behavioural.txt v(ref) v(div_clk) vco word v(vtune)
rusage all
.endc
.end
