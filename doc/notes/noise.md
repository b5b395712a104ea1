# Noise budget

The random-jitter row asks for at most 20 ps rms over 100 kHz to 62.5 MHz with spread off and the modulator's noise included (stretch 15 ps). ngspice has no periodic noise analysis and its devices are silent in a transient, so the figure is an estimate from simulated sensitivities and device noise. `model/budget.py` makes it: each source's noise comes from `.noise` at its operating point, the ring's conversion from an impulse sensitivity function (ISF) measured by charge kicks, and the loop's shaping from the model's fit at the same corner.

## Sources

| Source | Deck | What reaches the output |
|---|---|---|
| Charge pump | `pump`: cp with both sides on into a held output at the lock level, bias block included | current noise times the duty of the reset pulses, times (2π N / Icp)² and the loop's low-pass |
| Loop filter | `filter`: lpf with the pump parked and the preset gate off, vwin on vtune | voltage noise on vtune (R1, R3 and the parked pump), times (Kvco / f)² and the high-pass |
| Shared bias | `steps`: the ring's frequency against small current steps into the tail mirror's gate (`i_ring`), its cascode gate (`xring.nbc`) and the varactor bias (`xring.vb`); `shared`: `.noise` of those three nodes' voltages weighted by the measured gains | one frequency-noise source through the tails and the varactors together, times (1 / f)² and the high-pass |
| Ring stages' own devices | `period`, `kicks` and `node0` to `node9` | Hajimiri's conversion of the node currents' noise, times the high-pass |
| MASH 1-1-1 | none | (2π)²/(6 fref) (2 sin(π f / fref))⁴, times the low-pass |

The pump conducts only while the detector's reset pulse lasts, so its on-state noise is gated by a duty d = reset width × fref (the fit's `reset_s`). White noise folds from every harmonic of that window and scales by d, flicker stays at baseband and scales by d². The divider's 1/N and the loop's N cancel for the modulator, whose quantization error (variance 1/12 of a VCO cycle) is shaped by (1 − z⁻¹)² in phase.

The bias block's amplifier and outputs, the ring's tail mirror and its cascode gate, and the varactor bias are shared by all four stages, so their noise moves every stage at once. It reaches the frequency by two paths, the tail currents and the varactors' bias, whose gains have opposite signs. At slow the tail path alone gives 8.2 ps and the varactor path 5.0 ps, their correlation at 10 kHz is −0.94, and together they give 4.5 ps. We therefore treat them as one source. The stepped run measures the frequency's gain from each shared node (a few percent of the node's own current, both signs, 16 ns a step because the ring's self-heating follows a tail step for about 5 ns), and one `.noise` deck gives the spectrum of the sum of the three nodes' voltages weighted by those gains, over its whole range rather than a 1/f line through one point. The taps are held at their means there, since their noise is the stages' own.

## The ring

We kick node p2 with 32 triangular current pulses of 1 fC and 8 ps, four cycles apart, in one transient at 200 time steps a cycle. Kick k sits at phase k × 0.618 (mod 1) of its own cycle of a run of the same ring without kicks, at the same time step, so the phases spread evenly and a small error of the period cannot build up over the 128 cycles. The budget fails if the narrowest gap between phases is under 0.2 or the widest over 2.5 of the mean gap. The kicked crossings of p2 − n2 (rising and falling) before and after each kick are fitted by one line with a step at the kick, which gives the phase shift per coulomb h(θ). Because the line is local, the slow drift of the ring after its start drops out. One cycle after a kick the ring has settled: in a first run at tt with 32 kicks, windows starting 0.7, 1 and 2 cycles after the kick gave the same sensitivity within 0.2 %.

The noise sources are taken at ten bias points of the last cycle before the first kick. At each point every tap (p1 to n3) and the last stage's outputs are held by sources at the transient's voltages, which breaks the loop, and `.noise` gives the density of h_p i_p + h_n i_n, the currents into the held p2 and n2 weighted by their sensitivities at that phase (h_n is h_p half a cycle later). White noise near the k-th harmonic of the carrier is converted by the ISF's k-th harmonic, so the white term is the cycle mean of that density at k f0, weighted by the ISF's power in each harmonic. Flicker converts through the cycle mean of the effective sensitivity. The density loses the sign, so the n side is passed through a 300 MHz high-pass in the deck: at baseband the output is h_p i_p alone, whose root flicker coefficient takes the sign of h_p. The n side is taken as fully correlated with the p side, which bounds the flicker term from above. Each stage's own devices add in power over the four stages. The shared devices are left to the shared-bias source.

## Loop

The closed-loop shaping uses `model.analysis.open_loop` on the fit of the same corner: the filter of `spice/lpf.sp` (C1 80 pF, R1 6.3 kΩ, C2 4 pF, R3 2.5 kΩ, C3 1 pF), N = 24, fref = 125 MHz, Kvco of the band nearest 3.0 GHz and Icp, both measured by the fit, and the divider's delay. Each source's one-sided phase noise is integrated from 100 kHz to 62.5 MHz, and the sources add in power.

## Results

Every figure below is the `model` bench's estimate (model on the extracted ring and the other blocks' schematics, from simulated sensitivities and device noise) in the fresh-clone CI run of e3e5aa7 on 2026-12-24, one run a corner, each with the fit it measured at its corner. The ring is the column layout with the filtered varactor-bias tail.

| Quantity | tt | slow | fast |
|---|---|---|---|
| Band, f0 of the kick run (GHz) | 13, 2.999 | 5, 2.998 | 23, 3.000 |
| Kvco at the lock point (MHz/V), Icp (µA) | 623, 63.3 | 627, 58.2 | 518, 68.8 |
| Crossover (MHz), phase margin (°) | 1.52, 60.7 | 1.42, 60.9 | 1.39, 61.2 |
| ISF rms, cycle mean (rad/fC) | 0.0139, -0.00012 | 0.0150, -0.00014 | 0.0131, -0.00009 |
| Kick gaps, narrowest and widest (of the mean) | 0.68, 1.85 | 0.68, 1.84 | 0.68, 1.85 |
| Free ring's white phase noise at 1 MHz (dBc/Hz) | -85.8 | -84.8 | -87.0 |
| Ring flicker corner (kHz, upper bound) | 0.9 | 0.0 | 2.3 |
| Shared bias: tail and varactor paths alone, added in power, correlation at 10 kHz | 4.36, 3.68, 5.70 ps, -0.93 | 6.50, 4.38, 7.84 ps, -0.94 | 3.11, 3.17, 4.44 ps, -0.92 |
| Pump duty (reset pulse × fref, %) | 5.3 | 7.8 | 3.7 |
| Closed-loop L at 100 kHz, 1 MHz, 10 MHz (dBc/Hz) | -95.5, -86.5, -103.3 | -92.9, -83.8, -102.3 | -96.5, -87.9, -104.8 |
| CPU of the budget's decks on CI's loaded machine (s) | 1,082 | 1,252 | 1,115 |

| Source | tt (ps rms) | share | slow (ps rms) | share | fast (ps rms) | share |
|---|---|---|---|---|---|---|
| Ring stages' own devices | 4.58 | 60.8 % | 5.32 | 50.6 % | 4.15 | 70.7 % |
| Shared bias, one source through tails and varactors | 3.35 | 32.5 % | 5.05 | 45.5 % | 2.31 | 22.0 % |
| MASH 1-1-1 quantization | 1.39 | 5.6 % | 1.29 | 3.0 % | 1.25 | 6.5 % |
| Charge pump | 0.43 | 0.5 % | 0.54 | 0.5 % | 0.31 | 0.4 % |
| Loop filter | 0.41 | 0.5 % | 0.51 | 0.5 % | 0.30 | 0.4 % |
| Total | 5.87 |  | 7.48 |  | 4.93 |  |

The estimate meets the row's 20 ps and the stretch goal's 15 ps at every corner, with 7.48 ps at slow the worst. Slow is worst because its shared bias path is the strongest there, with the tail path alone at 6.50 ps, and its loop is narrower than at tt. The ring stages' own devices make up half to seven tenths of the total, with their noise peaking just inside the loop bandwidth, where the high-pass no longer suppresses it. Against the schematic ring (CI run of d7e9082: 5.58, 7.72 and 4.95 ps), the extracted ring's shared bias weighs more at every corner, while at slow the ring's own devices weigh less, because the narrowed window keeps the gain up and widens the loop from 1.08 to 1.42 MHz. A pump current that follows the gain, which the pending row `loop_bandwidth_trim` asks for, is the main lever left. `phase_noise.png` shows the closed-loop spectrum by source at slow, drawn by `doc/plot_phase_noise.py` (called from `make datasheet`) from the `phase_noise.csv` that the `model` bench wrote at slow in that CI run.

![Closed-loop phase noise by source at slow (model estimate)](../phase_noise.png)

## Limits

The held bias points are quasi-static: the stage's internal nodes sit at their DC values for the held taps, while in the running ring they lag by their own time constants. The reference clock, the detector, the dividers and the output buffer are not in the budget. The flicker term of the ring is an upper bound. The pump's duty takes the reset pulse from the fit and leaves out the static phase offset, which adds a few percent of it. `make budget` measures its own fit through `model.fit.measure` unless `BUDGET_FIT` names a saved one, and the bench fails when the fit does.

## Failures met

- The held-tap operating point did not converge at slow: gmin stepping, source stepping and the transient operating point all failed (singular matrix at a tap follower's base and its rppd's thermal node), and at tt source stepping took 21 s. The node decks now hold the last stage's outputs too (ngspice reaches `xring.p4` and `xring.n4` by their flattened names, and the kick run saves them) and leave out the taps' emitter followers, whose base current noise is about a thousandth of a stage's collector shot noise. With `rshunt=1e10` instead of the latter, two of ten points still failed. Each point now converges by gmin stepping in about 5 s at slow.
- A first version took the flicker term as the cycle mean of its magnitude. With an ISF whose cycle mean is 1 % of its rms, that put the ring's flicker corner at 22 MHz and the ring's share at 92 % (13.5 ps at tt with the typed-in fit). The sign is now kept as described above.
- In the CI run of 5b13d91 the budget at fast stopped on its own check of the kick phases: the narrowest gap between them was 0.11 of the mean gap, against at least 0.2. The kicks were placed by a period measured over the six cycles before them, 0.02 % off the period of the kick run, and over 128 cycles that moved the last kicks by 0.02 of a cycle, enough to close the golden sequence's narrowest gaps (0.5 of the mean for 32 kicks). The run without kicks now covers the kicks' whole span at the same time step, and each kick is placed inside its own cycle of that run.
