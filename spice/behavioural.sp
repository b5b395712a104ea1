* behavioural: stand-ins for ring, modreg with divider chain, pfd and cp, for development and settling runs

* Ring oscillator as a phase integrator
* The integrator holds only the excess phase (in cycles), because a node that
* carried the whole phase would reach 1e4 V and make the tolerances meaningless.
.subckt beh_ring vtune outp outn vcc vss f0=3e9 v0=0.575 kvco=400e6 swing=0.4 phase=0
.model beh_ring_integrator int(in_offset={-v0} gain={kvco} out_lower_limit=-1e6 out_upper_limit=1e6 limit_range=1 out_ic={phase})
aphase vtune excess beh_ring_integrator
bp outp vss v = v(vcc, vss) - {swing}/2 + {swing}/2 * tanh(2 * sin(2 * pi * ({f0} * time + v(excess)))) / tanh(2)
bn outn vss v = v(vcc, vss) - {swing}/2 - {swing}/2 * tanh(2 * sin(2 * pi * ({f0} * time + v(excess)))) / tanh(2)
.ends beh_ring

* Ring oscillator on a tuning curve: the node dfreq carries the frequency offset from
* f0 in units of `scale` (GHz by default), from a table of the fitted curve in the deck
.subckt beh_ring_curve dfreq outp outn vcc vss f0=3e9 scale=1e9 swing=0.4 phase=0
.model beh_ring_curve_integrator int(in_offset=0 gain={scale} out_lower_limit=-1e6 out_upper_limit=1e6 limit_range=1 out_ic={phase})
aphase dfreq excess beh_ring_curve_integrator
bp outp vss v = v(vcc, vss) - {swing}/2 + {swing}/2 * tanh(2 * sin(2 * pi * ({f0} * time + v(excess)))) / tanh(2)
bn outn vss v = v(vcc, vss) - {swing}/2 - {swing}/2 * tanh(2 * sin(2 * pi * ({f0} * time + v(excess)))) / tanh(2)
.ends beh_ring_curve

* modreg, divider chain and c2cmos: modulus 16 + P
* P is retimed on the rising edge of div_clk and sets the length of the cycle that
* edge starts. A 5-bit counter loads 15 - P after state 30 and counts up, and its
* MSB is div_clk, which rises at the 15 to 16 step.
.subckt beh_divider ckp ckn d0 d1 d2 d3 div_clk vdd vss vhigh=1.2 delay=10p
.model beh_divider_in adc_bridge in_low={vhigh/2} in_high={vhigh/2} rise_delay=5p fall_delay=5p
.model beh_divider_clock adc_bridge in_low=0 in_high=0 rise_delay=5p fall_delay=5p
.model beh_divider_ff d_dff clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p ic=0
.model beh_divider_and d_and rise_delay=2p fall_delay=2p
.model beh_divider_or d_or rise_delay=2p fall_delay=2p
.model beh_divider_xor d_xor rise_delay=2p fall_delay=2p
.model beh_divider_not d_inverter rise_delay=2p fall_delay=2p
.model beh_divider_delay d_buffer rise_delay={delay} fall_delay={delay}
.model beh_divider_out dac_bridge out_low=0 out_high={vhigh} out_undef={vhigh/2} t_rise=30p t_fall=30p

* inputs
aclock [%vd(ckp ckn)] [ck] beh_divider_clock
adata [d0 d1 d2 d3] [w0 w1 w2 w3] beh_divider_in

* modulus register
ap0 w0 s4 null null p0 pb0 beh_divider_ff
ap1 w1 s4 null null p1 pb1 beh_divider_ff
ap2 w2 s4 null null p2 pb2 beh_divider_ff
ap3 w3 s4 null null p3 pb3 beh_divider_ff

* counter state
as0 n0 ck null null s0 sb0 beh_divider_ff
as1 n1 ck null null s1 sb1 beh_divider_ff
as2 n2 ck null null s2 sb2 beh_divider_ff
as3 n3 ck null null s3 sb3 beh_divider_ff
as4 n4 ck null null s4 sb4 beh_divider_ff

* increment
acarry2 [s0 s1] c2 beh_divider_and
acarry3 [s0 s1 s2] c3 beh_divider_and
acarry4 [s0 s1 s2 s3] c4 beh_divider_and
ainc1 [s1 s0] i1 beh_divider_xor
ainc2 [s2 c2] i2 beh_divider_xor
ainc3 [s3 c3] i3 beh_divider_xor
ainc4 [s4 c4] i4 beh_divider_xor

* terminal state 30 loads 15 - P
aterminal [s4 s3 s2 s1 sb0] tc beh_divider_and
anotterminal tc tcb beh_divider_not
aload0 [tc pb0] l0 beh_divider_and
aload1 [tc pb1] l1 beh_divider_and
aload2 [tc pb2] l2 beh_divider_and
aload3 [tc pb3] l3 beh_divider_and
acount0 [tcb sb0] k0 beh_divider_and
acount1 [tcb i1] k1 beh_divider_and
acount2 [tcb i2] k2 beh_divider_and
acount3 [tcb i3] k3 beh_divider_and
anext0 [l0 k0] n0 beh_divider_or
anext1 [l1 k1] n1 beh_divider_or
anext2 [l2 k2] n2 beh_divider_or
anext3 [l3 k3] n3 beh_divider_or
anext4 [tcb i4] n4 beh_divider_and

* output after the chain's delay, through a kit resistor as from a CMOS gate
adelay s4 late beh_divider_delay
aout [late] [drive] beh_divider_out
xrout drive div_clk vss rppd w=0.5u l=1u
.ends beh_divider

* modreg ahead of the divider chain: the word captured on one rising edge of
* div_clk sets the length of the cycle that the next rising edge starts, as on
* the transistors. beh_divider alone applies it one cycle sooner.
.subckt beh_divchain ckp ckn d0 d1 d2 d3 div_clk vdd vss vhigh=1.2 delay=10p
.model beh_divchain_in adc_bridge in_low={vhigh/2} in_high={vhigh/2} rise_delay=5p fall_delay=5p
.model beh_divchain_ff d_dff clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p ic=0
.model beh_divchain_out dac_bridge out_low=0 out_high={vhigh} out_undef={vhigh/2} t_rise=30p t_fall=30p
adata [d0 d1 d2 d3 div_clk] [w0 w1 w2 w3 ck] beh_divchain_in
ar0 w0 ck null null r0 rb0 beh_divchain_ff
ar1 w1 ck null null r1 rb1 beh_divchain_ff
ar2 w2 ck null null r2 rb2 beh_divchain_ff
ar3 w3 ck null null r3 rb3 beh_divchain_ff
aword [r0 r1 r2 r3] [e0 e1 e2 e3] beh_divchain_out
xdiv ckp ckn e0 e1 e2 e3 div_clk vdd vss beh_divider vhigh={vhigh} delay={delay}
.ends beh_divchain

* Phase-frequency detector: two flops with an AND reset, delayed 200 ps so that
* both pump halves turn fully on at zero phase error
.subckt beh_pfd ref fb up upb dn dnb vdd vss vhigh=1.2
.model beh_pfd_in adc_bridge in_low={vhigh/2} in_high={vhigh/2} rise_delay=5p fall_delay=5p
.model beh_pfd_ff d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0
.model beh_pfd_and d_and rise_delay=200p fall_delay=20p
.model beh_pfd_one d_pullup
.model beh_pfd_out dac_bridge out_low=0 out_high={vhigh} out_undef={vhigh/2} t_rise=30p t_fall=30p
ainputs [ref fb] [refd fbd] beh_pfd_in
aone one beh_pfd_one
aup one refd null clear upd upbd beh_pfd_ff
adn one fbd null clear dnd dnbd beh_pfd_ff
aclear [upd dnd] clear beh_pfd_and
aout [upd upbd dnd dnbd] [up upb dn dnb] beh_pfd_out
.ends beh_pfd

* Charge pump: icp each way, parked while en is low
.subckt beh_cp up upb dn dnb en out ibias vdd vss icp=100u
bpump vss out i = {icp} * (v(up, vss) - v(dn, vss)) / v(vdd, vss) * (v(en, vss) > v(vdd, vss) / 2)
.ends beh_cp
