# Supply rejection of the ring

The ring runs from vcc, and a ripple on vcc moves its period. We design and check the ring for this by the time-domain method of *Analysis of Timing Jitter in Ring Oscillators Due to Power Supply Noise* (T. Pialis and K. Phang, Sections 1 and 3). Each of the 2N transitions of a period (N = 4 stages) is delayed by the supply's deviation of the stage's differential output at its crossing divided by the output slope there, so the period sensitivity is

    dT/dV = 2N (dVo/dV) / S

For a sinusoidal ripple A sin(2π fm t), period k sees the ripple averaged over its own 2N transitions, which gives the period deviations dT_k. Their running sum is the excess phase of the edges, and the cycle-to-cycle jitter is sqrt(2 C_TT(0) − 2 C_TT(1/f0)), where C_TT is the autocorrelation of dT_k. When fm = f0 every period sees the same ripple and the jitter vanishes. The tool is `sscg/psr.py`, with edge timing in `sscg/timing.py`, and the `ring_psr` testbench applies it to the schematic.

## The testbench

`benches/ring_psr.py` simulates the ring, the bias and the loop filter, schematic, with the taps loaded by one npn13G2 emitter follower per side (the input stage of the outbuf, divider and prescaler). The filter's preset gate ties vctrl to a kit-resistor divider on vdd, so vtune (0.574 V at tt) is held through the filter's own impedance. The coarse band is chosen by a short binary search for the code nearest 3.0 GHz, and the fine bank sits at mid code. The ring is started by a 100 ps current kick into p1, after which that source carries no current.

The run has three parts:

1. **Supply gain.** A 10 mV vcc step with a 10 ps edge is applied so that it ends one transition (T0/2N) before a rising crossing of p1−n1, and it is then held for 10 ns. The same step is repeated on each group of vcc connections alone (see below). A run without the step, with the same time limit and span, is the reference.
2. **Ripple.** vcc carries A sin(2π fm t) from t = 0 (RIPPLE and FM, default 10 mV and 10 MHz). After 5 ns of start-up, the rising zero crossings of p1−n1 over two ripple periods are paired with those of a run without ripple, and the peak-to-peak of their difference, against a straight line, is `deviation_pp_ps`. The run without ripple is needed because the bias block's output filter (about 200 ns) is still settling from the ring's start, which moves the edges by about 1 ps over the window. Both runs see that drift equally, so it drops out. The edges of the ripple run alone against an ideal clock at their mean frequency are printed as `deviation_pp_ps_raw`, and those of the reference run as `reference_pp_ps`. The same is done at 50 MHz over two ripple periods, and with the ripple at f0 and at f0/2 over 30 periods (unpaired, for the cycle-to-cycle jitter).
3. **Prediction.** The tool builds dT_k for each run's ripple from the measured dT/dV, on the run's own edge times, and prints the predicted deviation and cycle-to-cycle jitter beside the measured ones. `phase_correlation` is the correlation of the measured and predicted excess phase, which is near +1 only when the sign is right.

Edges are found by a cubic through the four samples around each crossing, because 50 time steps a cycle leave a linear interpolation error of about 0.05 ps on the period. The ripple runs at fm use 50 steps a cycle, and those at f0 and f0/2 use 100. The trapezoidal rule's small frequency error (0.2 % at 50 steps a cycle) is a constant offset, which the ideal clock at the mean frequency removes.

## Edge gain, drift and delay

Taken literally, dVo/dV is the deviation that the step leaves at the first crossing after it. We print this as `supply_gain_edge`, but it does not predict a slow ripple. The step's 10 ps edge pushes the output common mode through the load resistors while the node capacitance holds it back, and the two sides of a switching stage answer differently, so the first crossing moves early by 0.1 to 0.2 ps. A 10 MHz ripple has no such edge. The later edges then drift the other way at a steady rate as the varactor bias and the collector junctions settle to the new supply.

We therefore read the step response from the later edges. From 5 ns after the step to the end of the hold, the difference between the stepped and reference edge times is close to a straight line. Its slope gives dT for every period, and the printed `supply_gain` is the per-transition dVo/dV that gives this dT through the formula above. Where the line stands at the step is a delay term (`delay_ps_per_v`), which moves each edge in proportion to the supply itself. It is what the slower settling and the first transitions leave behind, and it adds c (v(t_k+1) − v(t_k)) to each period deviation. The delay term matters when the drift terms of the sources cancel, because it is in quadrature with the integrated drift. At f0 it vanishes with the rest.

On the first version of the ring, the edge gain predicted 125 ps with the wrong sign for 10 mV at 10 MHz at tt, while the drift predicted 9.98 ps against 9.96 ps measured (ring_psr at tt, schematic). The ring was changed afterwards, and the results below are for the ring as it stands.

## Sources

The bench splits the ring's vcc by device before the step runs, so each group can be stepped alone:

| Group | Devices |
|---|---|
| tail | every other vcc connection: tail and cascode bias mirrors, the varactor V-to-I, and the bias block |
| load | resistors and capacitors from vcc to a bipolar collector (the rppd loads) |
| varactor | resistors and capacitors from vcc to the varactors' bias node V_b (R_b top and C_b) |
| follower | bipolar collectors on vcc (the tap followers and the stage-4 dummy) |

A share is the magnitude of a group's settled gain over the sum of the magnitudes, so groups that oppose each other are both counted. The sum of the group gains is printed next to the gain of the whole step, and the two agree within 5 % at every corner, so the groups add up.

## Results

RESULTS

## Limits of the method

The settled gain is a low-frequency gain, which holds well at 10 MHz. At 50 MHz the measured deviation is larger than predicted, because the varactor bias V_b no longer follows vcc above its pole and the cancellation between the load and varactor paths weakens. Near f0 the step's fast response is what matters. The prediction there is zero by construction, and the measured cycle-to-cycle jitter at f0 stays about 15 times below the predicted peak near f0/2, so the null is seen in the transient too.

The testbench takes about 8 minutes of ngspice CPU time a corner, most of it the 200 ns run at 10 MHz (about 30,000 time points of some 330 devices).
