# Noise budget

The random-jitter row asks for at most 20 ps rms over 100 kHz to 62.5 MHz with spread off and the modulator's noise included (stretch 15 ps). ngspice has no periodic noise analysis and its devices are silent in a transient, so the figure is an estimate from simulated sensitivities and device noise. `model/budget.py` makes it: each source's noise comes from `.noise` at its operating point, the ring's conversion from an impulse sensitivity function (ISF) measured by charge kicks, and the loop's shaping from the model's fit at the same corner.

## Sources

| Source | Deck | What reaches the output |
|---|---|---|
| Charge pump | `pump`: cp with both sides on into a held output at the lock level, bias block included | current noise times the duty of the reset pulses, times (2π N / Icp)² and the loop's low-pass |
| Loop filter | `filter`: lpf with the pump parked and the preset gate off, vwin on vtune | voltage noise on vtune (R1, R3 and the parked pump), times (Kvco / f)² and the high-pass |
| Varactor bias and vref | `varactor`: ring with vtune held, noise of the varactors' bias node referred to vtune | the same path as the filter's noise |
| Ring devices | `kicks` and `node0` to `node9` | Hajimiri's conversion of the node currents' noise, times the high-pass |
| MASH 1-1-1 | none | (2π)²/(6 fref) (2 sin(π f / fref))⁴, times the low-pass |

The pump conducts only while the detector's reset pulse lasts, so its on-state noise is gated by a duty d = reset width × fref (the fit's `reset_s`). White noise folds from every harmonic of that window and scales by d, flicker stays at baseband and scales by d². The divider's 1/N and the loop's N cancel for the modulator, whose quantization error (variance 1/12 of a VCO cycle) is shaped by (1 − z⁻¹)² in phase.

The varactors' bias node moves the frequency only through their capacitance, which a small-signal analysis at fixed node voltages cannot show. We therefore refer its noise to vtune (ngspice's input noise of `v(xring.vb)` against the vtune source) and treat it as tuning noise with the measured Kvco. This path carries the V-to-I pair, its mirrors, R_b and the reference. The ring takes vref from vwin's vmid, so the ladder's noise is counted too.

## The ring

We kick node p2 with 24 triangular current pulses of 1 fC and 8 ps, 3.5 cycles apart on average, in one transient at 200 time steps a cycle. The kick times step by the golden ratio of a cycle, so their phases spread evenly whatever the exact period. The kicked crossings of p2 − n2 (rising and falling) before and after each kick are fitted by one line with a step at the kick, which gives the phase shift per coulomb h(θ). Because the line is local, the slow drift of the ring after its start drops out. One cycle after a kick the ring has settled: in a first run at tt with 32 kicks, windows starting 0.7, 1 and 2 cycles after the kick gave the same sensitivity within 0.2 %.

The noise sources are taken at ten bias points of the last cycle before the first kick. At each point every tap (p1 to n3) and the last stage's outputs are held by sources at the transient's voltages, which breaks the loop, and `.noise` gives the density of h_p i_p + h_n i_n, the currents into the held p2 and n2 weighted by their sensitivities at that phase (h_n is h_p half a cycle later). White noise near the k-th harmonic of the carrier is converted by the ISF's k-th harmonic, so the white term is the cycle mean of that density at k f0, weighted by the ISF's power in each harmonic. Flicker converts through the cycle mean of the effective sensitivity. The density loses the sign, so the n side is passed through a 300 MHz high-pass in the deck: at baseband the output is h_p i_p alone, whose root flicker coefficient takes the sign of h_p. The n side is taken as fully correlated with the p side, which bounds the flicker term from above. The four stages add as independent sources.

## Loop

The closed-loop shaping uses `model.analysis.open_loop` on the fit of the same corner: the filter of `spice/lpf.sp` (C1 80 pF, R1 6.3 kΩ, C2 4 pF, R3 2.5 kΩ, C3 1 pF), N = 24, fref = 125 MHz, Kvco of the band nearest 3.0 GHz and Icp, both measured by the fit, and the divider's delay. Each source's one-sided phase noise is integrated from 100 kHz to 62.5 MHz, and the sources add in power.

## Results

The slow corner (ss, 125 °C, vdd 1.14 V, vcc 2.375 V) is taken as the worst: thermal and shot noise grow with temperature, and the fit there gives the lowest pump current (58 µA against 64 µA at tt) and so the narrowest loop. The runs agree: slow gives the higher figure. The fast corner has not been run yet.

Both figures come from the `budget` bench (model estimate on schematic blocks), `signoff sim signoff/sscg.toml budget --corner CORNER`, with a fit read through `BUDGET_FIT`, because the model's fit (`model.fit.measure`) stopped in its ring runs on the day of these runs. At slow the fit is the one that the model's block benches measured at slow in an earlier run of the same bench, read back from that run's outputs. At tt the ring's band table and Kvco are the typed-in figures of `model.fit.typical` (the `loop` run at tt: 586 MHz/V in band 17), and the pump currents and reset pulse are those the model's pump bench measured at tt. At slow one of the ten bias points (node9) failed its plain operating point and was run with `rshunt=1e10`, which the decks now do by themselves.

| Quantity | tt | slow |
|---|---|---|
| Band, f0 of the kick run | 17, 2.960 GHz | 8, 2.964 GHz |
| Kvco, Icp | 586 MHz/V, 63.9 µA | 553 MHz/V, 58.2 µA |
| Bandwidth, phase margin | 1.45 MHz, 61.0° | 1.27 MHz, 61.1° |
| ISF rms, cycle mean (rad/fC) | 0.0142, −0.0001 | 0.0148, −0.00007 |
| Free ring's white phase noise at 1 MHz (dBc/Hz) | −86.0 | −84.8 |
| Ring flicker corner (kHz, upper bound) | 56 | 563 |
| Pump duty (reset pulse × fref) | 5.3 % | 7.8 % |
| ngspice and Python CPU of the bench (s) | 324 | about 400, and 3 minutes for node9's failed operating point |

| Source | tt (ps rms) | tt share | slow (ps rms) | slow share |
|---|---|---|---|---|
| Ring devices | 4.66 | 48.3 % | 6.85 | 59.2 % |
| Varactor bias and vref | 4.61 | 47.1 % | 5.53 | 38.6 % |
| MASH 1-1-1 quantization | 1.32 | 3.9 % | 1.13 | 1.6 % |
| Charge pump | 0.41 | 0.4 % | 0.51 | 0.3 % |
| Loop filter | 0.39 | 0.3 % | 0.48 | 0.3 % |
| Total | 6.71 | | 8.90 | |

The estimate at slow, 8.9 ps rms, meets the row's 20 ps and the stretch goal's 15 ps. The ring's own noise peaks just inside the loop bandwidth, where the high-pass no longer suppresses it, and the varactor bias path (its V-to-I pair and mirrors, flicker-dominated up to several MHz) is close behind. Both would gain from a wider loop. `phase_noise.png` shows the closed-loop spectrum by source at slow, generated by `doc/plot_phase_noise.py` from that run's `phase_noise.csv`.

![Closed-loop phase noise by source at slow (model estimate)](../phase_noise.png)

## Limits

The held bias points are quasi-static: the stage's internal nodes sit at their DC values for the held taps, while in the running ring they lag by their own time constants. The reference clock, the detector, the dividers and the output buffer are not in the budget. The flicker term of the ring is an upper bound. The pump's duty takes the reset pulse from the fit and leaves out the static phase offset, which adds a few percent of it. `make budget` measures its own fit through `model.fit.measure` unless `BUDGET_FIT` names a saved one, and the bench fails when the fit does.

## Failures met

- The held-tap operating point did not converge at slow: gmin stepping, source stepping and the transient operating point all failed (singular matrix at a tap follower's base and its rppd's thermal node), and at tt source stepping took 21 s. The node decks now hold the last stage's outputs too (ngspice reaches `xring.p4` and `xring.n4` by their flattened names, and the kick run saves them) and leave out the taps' emitter followers, whose base current noise is about a thousandth of a stage's collector shot noise. With `rshunt=1e10` instead of the latter, two of ten points still failed. Each point now converges by gmin stepping in about 5 s at slow.
- A first version took the flicker term as the cycle mean of its magnitude. With an ISF whose cycle mean is 1 % of its rms, that put the ring's flicker corner at 22 MHz and the ring's share at 92 % (13.5 ps at tt with the typed-in fit). The sign is now kept as described above.
- In the CI run of 5b13d91 the budget at fast stopped on its own check of the kick phases: the narrowest gap between them was 0.11 of the mean gap, against at least 0.2. The kicks were placed by a period measured over the six cycles before them, 0.02 % off the period of the kick run, and over 128 cycles that moved the last kicks by 0.02 of a cycle, enough to close the golden sequence's narrowest gaps (0.5 of the mean for 32 kicks). The run without kicks now covers the kicks' whole span at the same time step, and each kick is placed inside its own cycle of that run.
