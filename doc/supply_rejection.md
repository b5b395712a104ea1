# Supply rejection of the ring

The ring runs from vcc, and a ripple on vcc moves its period. A ripple on vdd reaches it only through its reference `vref` and the drive of its bank switches, and both are kept quiet (see the last section). We design and check the ring for this by the time-domain method of *Analysis of Timing Jitter in Ring Oscillators Due to Power Supply Noise* (T. Pialis and K. Phang, Sections 1 and 3). Each of the 2N transitions of a period (N = 4 stages) is delayed by the supply's deviation of the stage's differential output at its crossing divided by the output slope there, so the period sensitivity is

    dT/dV = 2N (dVo/dV) / S

For a sinusoidal ripple A sin(2π fm t), period k sees the ripple averaged over its own 2N transitions, which gives the period deviations dT_k. Their running sum is the excess phase of the edges, and the cycle-to-cycle jitter is sqrt(2 C_TT(0) − 2 C_TT(1/f0)), where C_TT is the autocorrelation of dT_k. When fm = f0 every period sees the same ripple and the jitter vanishes. The tool is `sscg/psr.py`, with edge timing in `sscg/timing.py`, and the `ring_psr` testbench applies it to the schematic.

## The testbench

`benches/ring_psr.py` simulates the ring, the bias, the window block and the loop filter, schematic, with the taps loaded by one npn13G2 emitter follower per side (the input stage of the outbuf, divider and prescaler). As in the top, `vmid` of the window block feeds both the ring's `vref` and the filter's preset gate, which ties vctrl to it, so vtune (0.574 V at tt) is held through the filter's own impedance. The code bits, the enable and the preset are tied to the vdd node itself, as the logic would drive them. The coarse band is chosen by a short binary search for the code nearest 3.0 GHz at vmid, with the fine bank at mid code, as band search does it. The ring is started by a 100 ps current kick into p1, after which that source carries no current.

Drift tracking lets vtune sit anywhere between the window comparators' thresholds, the levels `vl` and `vh` of the window ladder, so the deviation is measured at three levels of vtune and the worst of them is `deviation_pp_ps`. The kept band's frequency is also taken at `vl` and `vh`, and its lock point is where the parabola through the three points reaches 3.0 GHz. At each window level the fine code is the one that drift tracking would have stepped to, estimated from a nominal step of −0.55 %, so the ring runs within about one LSB of 3.0 GHz there too. A lock point outside the window is one that drift tracking brings back to the window's edge, so it takes that level's runs. At the lock point and the window levels the filter's preset gate is fed from a DC source at the level, while the ring's `vref` stays on `vmid`. At every level the deviation is first predicted from one held 10 mV step on vcc (`predicted_pp_ps_lock`, `_low`, `_high`, the method of step 3 below with the whole rail stepped). The ripple runs of step 2 are then made only at the levels whose prediction comes within 90 % of the largest, because a pair of them costs about five times the three predictions. At the other levels the prediction is judged, raised by the largest ratio of measured to predicted deviation among the measured levels when that ratio is above one (`prediction_scale`). In run d2_fast, which measured all three levels at fast, the prediction agreed with the ripple runs within 1.6 % (3.60, 5.11 and 3.25 ps predicted against 3.56, 5.19 and 3.27 ps measured). At tt the measured deviation stood at 1.14 times the prediction and at slow at 0.80 times on both measured levels (runs e_tt and e_slow), so the prediction's scale moves with the corner, while its order of the levels held wherever two or three were measured. Each level prints its vtune, fine code, f0, prediction, measured deviation where it ran and judged deviation (`deviation_pp_ps_lock`, `deviation_pp_ps_low` and `deviation_pp_ps_high`), and the worst judged level gives `deviation_pp_ps`. The ripple on vdd then runs at the worst measured level alone, and the figures without a level suffix belong to it. The supply steps by source group and the other ripple frequencies run there too with `PSR_DETAIL=1`, which `make ring-psr` sets and CI does not, since no row judges them.

The run has four parts:

1. **Supply gain.** A 10 mV vcc step with a 10 ps edge is applied so that it ends one transition (T0/2N) before a rising crossing of p1−n1, and it is then held for 10 ns. The same step is repeated on each group of vcc connections alone (see below). A run without the step, with the same time limit and span, is the reference.
2. **Ripple.** vcc carries A sin(2π fm t) from t = 0 (RIPPLE and FM, default 10 mV and 10 MHz). After 5 ns of start-up, the rising zero crossings of p1−n1 over one ripple period are paired with those of a run without ripple, and the peak-to-peak of their difference, against a straight line, is `deviation_pp_ps`. The run without ripple is needed because the circuit is still settling slowly from the ring's start, which alone moves the edges by 1.5 to 1.7 ps over the window. Both runs see that drift equally, so it drops out. The edges of the ripple run alone against an ideal clock at their mean frequency are printed as `deviation_pp_ps_raw`, and those of the reference run as `reference_pp_ps`. At tt the same is done at 50 MHz over two ripple periods, and with the ripple at f0 and at f0/2 over 30 periods (unpaired, for the cycle-to-cycle jitter). The straight line through one period of a settled sinusoid's excess phase, starting 5 ns in, reads its peak-to-peak about 11 % high, and over two periods 8 % high, so one period errs on the safe side by about 3 % more. At slow it gave 4.95 ps where two periods had given 4.73 ps.
3. **Ripple on vdd.** The same sinusoid on vdd alone, with vcc steady, is paired with the same run without ripple and printed as `vdd_deviation_pp_ps`. The swing in frequency that gives this deviation is printed as `vdd_pushing_mhz_per_v`, in magnitude.
4. **Prediction.** The tool builds dT_k for each run's ripple from the measured dT/dV, on the run's own edge times, and prints the predicted deviation and cycle-to-cycle jitter beside the measured ones. `phase_correlation` is the correlation of the measured and predicted excess phase, which is near +1 only when the sign is right.

Edges are found by a cubic through the four samples around each crossing, because 50 time steps a cycle leave a linear interpolation error of about 0.05 ps on the period. The ripple runs at fm use 50 steps a cycle, and those at f0 and f0/2 use 100. The trapezoidal rule's small frequency error (0.2 % at 50 steps a cycle) is a constant offset, which the ideal clock at the mean frequency removes.

## Across the window

The varactor is steepest at low vtune, and there the V-to-I steers most of the tail current to the side that sets vb, so the net sensitivity grows as vtune falls. On the extracted column ring the low level of the old window (0.445 V) gave 6.81 ps at fast against 4.38 ps at the lock point. Two changes hold the row now. The varactor-bias tail takes its gate from `pd` through a 0.4 MHz low-pass to vcc, because `pd` followed vcc by only about 0.985 and the tail carried that error into vb. The window is narrowed to 0.475 to 0.625 V, which also keeps Kvco off the varactor's flat top. On the extracted ring (run d2):

| Corner | Bench | Lock point (ps) | Low level (ps) | High level (ps) |
|---|---|---|---|---|
| fast | `ring_psr` | 3.56 | 5.19 | 3.27 |
| tt | `ring_push` | 2.38 | 3.08 | 1.98 |
| slow | `ring_push` | 4.68 | 4.47 | 5.19 |
| fast | `ring_push` | 3.60 | 5.11 | 3.25 |

`ring_push` prints the time-domain prediction alone from one held vcc step at each level, which at fast reads within 0.1 ps of the measurement. `doc/notes/supply_window.md` has the attempts, the runs and the figures at tt and slow as they are measured.

## Edge gain, drift and delay

Taken literally, dVo/dV is the deviation that the step leaves at the first crossing after it. We print this as `supply_gain_edge`, but it does not predict a slow ripple. The step's 10 ps edge pushes the output common mode through the load resistors while the node capacitance holds it back, and the two sides of a switching stage answer differently, so the first crossing moves early by 0.1 to 0.2 ps. A 10 MHz ripple has no such edge. The later edges then drift at a steady rate, often the other way, and that drift is what a slow ripple sees.

We therefore read the step response from the later edges. From 5 ns after the step to the end of the hold, the difference between the stepped and reference edge times is close to a straight line. Its slope gives dT for every period, and the printed `supply_gain` is the per-transition dVo/dV that gives this dT through the formula above. Where the line stands at the step is a delay term (`delay_ps_per_v`), which moves each edge in proportion to the supply itself. It is what the first transitions and the settling leave behind, and it adds the delay times the ripple's change over the period to each period deviation. The delay term matters when the drift terms of the sources cancel, because it is in quadrature with the integrated drift. At f0 it vanishes with the rest.

On the first version of the ring, the edge gain predicted 125 ps with the wrong sign for 10 mV at 10 MHz at tt, while the drift predicted 9.98 ps against 9.96 ps measured (ring_psr at tt, schematic). The ring was changed afterwards, and the results below are for the ring as it stands.

## Sources

The bench splits the ring's vcc by device before the step runs, so each group can be stepped alone:

| Group | Devices |
|---|---|
| tail | every other vcc connection: tail and cascode bias mirrors, the varactor V-to-I, and the bias block |
| load | resistors and capacitors from vcc to a bipolar collector (the rppd loads) |
| varactor | resistors and capacitors from vcc to the varactors' bias node V_b (R_b top and C_b), directly or through the segments of a resistor that the extraction splits |
| follower | bipolar collectors on vcc (the tap followers and the stage-4 dummy) |

A share is the magnitude of a group's settled gain over the sum of the magnitudes, so groups that oppose each other are both counted. The sum of the group gains is printed next to the gain of the whole step. They agree within 0.5 ps/V, against about 25 ps/V for each of the two main groups, so the groups add up.

The extraction draws R_b as two segments with a joint between them. Until the split followed such joints, the upper segment stayed on vcc as part of the tail group, and a step on the varactor group moved only C_b, whose kick then decayed through R_b. The shares printed on the extracted ring were therefore wrong, for example load 56 %, tail 37 % and varactor 6 % at vtune 0.45 V at fast. With the joints followed, the same case gives load 51.6 %, varactor 44.0 % and tail 4.1 % (`ring_psr` at fast on the extracted ring of 965b662). The gain of the whole step, and so the prediction, did not depend on the split.

## Results

The varactor bias now follows vcc by 0.92 rather than 1 (a 24.5 kΩ rppd from V_b to vss, with a source mirror that restores V_b's DC level), because with full tracking the varactor path outweighed the loads at slow and the row was missed there (6.71 ps). The ring as it stands gives, for 10 mV at 10 MHz on vcc (ring_psr, schematic):

| Corner | Varactor path (ps/V) | Load path (ps/V) | Net dT/dV (ps/V) | Delay (ps/V) | Deviation at 10 MHz (ps) |
|---|---|---|---|---|---|
| tt | -23.7 | +24.9 | +1.09 | -50.4 | 1.35 |
| slow | -27.3 | +23.7 | -4.49 | -75.1 | 5.01 |
| fast | -20.5 | +24.0 | +3.76 | -31.8 | 3.59 |

The specification's limit is 6 ps, met at every corner with about 1 ps to spare at slow. CI runs the five mismatch samples at tt. Five samples at slow and five at fast, run once outside CI on 2026-12-22, gave at most 5.39 ps at slow and 4.35 ps at fast, with each sample's prediction within 0.36 ps (`doc/notes/supply_mismatch.md`). These figures were taken before `vref` moved off vdd. On the ring as it stands the vcc ripple gives 1.43 ps at tt (predicted 1.77 ps, correlation 0.998) and 4.95 ps at slow (predicted 4.82 ps), over one ripple period (`signoff sim signoff/sscg.toml ring_psr` on 2026-12-21, schematic). The corner runs beside the mismatch samples of 2026-12-22 gave the same 4.95 ps at slow and 3.68 ps at fast (predicted 3.63 ps). Over two periods, on the same ring, the CI run of commit d15900b had given 1.41, 4.73 and 3.64 ps at tt, slow and fast.

On the ring as it stands, at tt, the prediction against the transient at the other ripple frequencies is (same run):

| Ripple | Deviation measured / predicted (ps) | Cycle-to-cycle measured / predicted (fs) |
|---|---|---|
| 10 MHz | 1.43 / 1.77 | 0.75 / 0.24 |
| 50 MHz | 0.96 / 1.10 | 3.61 / 3.91 |
| f0/2 (1.511 GHz) | 0.50 / 0.58 | 660 / 1042 |
| f0 (3.022 GHz) | 0.19 / 0.004 | 1.67 / 0.04 |

Figure `ring_psr.png` shows the prediction against ripple frequency with the transient's points, from that run, made by `python3 doc/plot_ring_psr.py doc/ring_psr.png LOG`, where LOG holds the bench's printed figures.

![Predicted and measured deviation and jitter against ripple frequency](ring_psr.png)

The tables below come from the previous revision of the ring, with full tracking, where the prediction was compared with the transient at several ripple frequencies over two ripple periods.

### Previous revision

All figures are schematic, for 10 mV on vcc, measured by `ring_psr` at the corner named. The ring's band capacitors changed between the fast run and the tt run, so the two rows are from slightly different ring revisions. The slow run came later, after a change in the bias block. The five mismatch samples at tt have not been run on these revisions. Deviations are peak-to-peak and the cycle-to-cycle jitter is rms, both deterministic (the runs are noiseless).

| Corner | Band code | f0 (GHz) | vtune (V) | dT/dV (ps/V) | Delay (ps/V) | Measured at 10 MHz (ps) | Predicted (ps) | Correlation |
|---|---|---|---|---|---|---|---|---|
| tt | 16 | 3.019 | 0.574 | -0.24 | -36.8 | 0.86 | 0.87 | 0.609 |
| fast | 31 | 2.990 | 0.603 | 3.05 | -19.4 | 2.73 | 3.09 | 0.997 |
| slow | 7 | 3.043 | 0.545 | -5.78 | -62.4 | 6.71 | 6.30 | 0.997 |

The specification's limit is 6 ps at 10 MHz. It is met at tt and fast and missed at slow (6.71 ps), where the varactor path outweighs the loads (varactor −29.4 ps/V, 53 %, against load +24.1 ps/V, 44 %). Without the reference run the same edges read 1.52 ps at tt, 3.98 ps at fast and 7.18 ps at slow, much of it the start-up drift that the reference run alone shows (1.68, 1.49 and 4.96 ps).

| Source group | dT/dV at tt (ps/V) | Share at tt | dT/dV at fast (ps/V) | Share at fast |
|---|---|---|---|---|
| load | +24.9 | 48 % | +24.2 | 51 % |
| varactor | -25.3 | 49 % | -21.5 | 46 % |
| tail | +1.2 | 2 % | +1.1 | 2 % |
| follower | -0.6 | 1 % | -0.4 | 1 % |

The load and varactor paths each move the period by over 20 ps/V, in opposite directions, and what reaches the output is their difference, which changes sign between tt and slow. A step on the load resistors alone lifts the output common mode, which raises the varactors' gate-to-well voltage and the HBT collector-base voltage, and a step on the varactor bias alone lowers the former. The tail and the followers are minor. The varactor's share of the supply gain is printed as `varactor_share_pct`.

| Ripple | Corner | Deviation measured / predicted (ps) | Cycle-to-cycle measured / predicted (fs) |
|---|---|---|---|
| 10 MHz | tt | 0.86 / 0.87 | 0.11 / 0.12 |
| 50 MHz | tt | 0.77 / 0.75 | 2.91 / 2.79 |
| f0/2 (1.510 GHz) | tt | 0.51 / 0.42 | 657 / 764 |
| f0 (3.019 GHz) | tt | 0.21 / 0.003 | 1.90 / 0.030 |
| 10 MHz | fast | 2.73 / 3.09 | 0.41 / 0.46 |
| 50 MHz | fast | 0.96 / 0.77 | 3.37 / 2.73 |
| f0/2 (1.495 GHz) | fast | 0.57 / 0.34 | 795 / 631 |
| f0 (2.990 GHz) | fast | 0.20 / 0.002 | 1.90 / 0.020 |

At f0 the predicted cycle-to-cycle jitter vanishes, and the transient's falls to a few femtoseconds, over 300 times below its value at f0/2.

## Ripple on vdd

The ring's stages, loads and varactor bias run from vcc, and vdd reaches the ring only through `vref` and through the gates of the bank switches. Before the change, `vref` was a divider of vdd inside the ring and the gates were driven at vdd, and 10 mV at 10 MHz on vdd moved the edges by 27.1 ps peak to peak at tt. `vref` is now the window block's `vmid`, made by the bias block's HBT reference current in an rppd ladder, and the switches' gates are driven from an RC copy of vdd inside the ring (`doc/notes/ring.md`). With the code bits, the enable and the preset tied to the rippled vdd node, the ring as it stands gives, for 10 mV at 10 MHz (ring_psr's reference and ripple runs, schematic; tt and slow over one ripple period from the runs of 2026-12-21 above, fast over one from the run of 2026-12-22):

| Corner | Band code | vdd deviation (ps) | Pushing (MHz/V) | vcc deviation (ps) |
|---|---|---|---|---|
| tt | 16 | 0.33 | 3.2 | 1.43 |
| slow | 8 | 0.38 | 3.5 | 4.95 |
| fast | 27 | 0.30 | 2.8 | 3.68 |

That is about 70 times less than before, and well under the vcc figure at every corner. The project's own row `vdd_deviation` holds the vdd figure to 6 ps at every corner, the same limit as on vcc. The pushing is the magnitude of the frequency swing that gives the deviation at 10 MHz.

## Limits of the method

The drift and delay are read over 10 ns after the step. Settling slower than that is not in the step response, and the prediction at 10 MHz is 1 % high at tt, 13 % high at fast and 6 % low at slow. The step's first transitions are folded into the delay term, so near f0/2 the predicted cycle-to-cycle jitter is within 25 % of the transient's, while the predicted peak-to-peak deviation there is up to 40 % low. An earlier ring with a large net sensitivity showed the same method predicting 9.98 ps against 9.96 ps measured at tt.

The testbench took 17 minutes of ngspice CPU time at tt, 21 minutes at fast and about 20 at slow before the ripple on vdd was added, most of it the two 205 ns runs at 10 MHz (with and without ripple, about 31,000 time points each of some 330 devices). The vdd ripple is a third such run, beside them. With the window block and the code drivers added, the vdd run took 448 s of CPU at tt, and the whole bench took 2232 s at tt and 1164 s on a mismatch sample (CI run of d15900b). The ripple runs now span one ripple period, and the runs at f0, f0/2 and 50 MHz are made at tt only, so the bench took 794 s of CPU at tt and 716 s at slow in the runs of 2026-12-21. The bench now makes its runs one at a time, because in CI signoff already keeps every core busy with one bench run each (`.ci/run`). Run that way on a shared machine on 2026-12-22, it took 880 s of CPU and 15 minutes at slow, 946 s at fast, and 619 to 985 s on a mismatch sample with the supply steps added (`doc/notes/supply_mismatch.md`).
