# Phase-domain model

The model in `model/` is the loop of the top, one reference cycle at a time, with every parameter measured on the block schematics at the run's corner. It runs the control logic's own RTL (`rtl/sscg_ctrl.sv`) under Verilator through cocotb, so band search, drift tracking, the triangle, the modulator, lock detection and the monitor are the logic itself and not a copy of it.

## Equations

Time runs from one reference half cycle to the next (`model/core.py`, in numba). Inside a half cycle the events are the divider's output edge, the detector's reset, the ring's count reaching the divider's modulus or the prescaler's half period, and the end of the span. Between two events the pump current is constant, so every quantity below is exact over the segment.

| Part | Model |
|---|---|
| Detector | Two flops set by the reference and divider edges. When both are set they clear `reset_s` later, and an edge that comes while the reset is pending is lost, as in the pfd. |
| Pump | `icp_up` while up is set and `icp_down` while down is set, each cut off within 0.15 V of the rail it drives towards; nothing with `cp_en` low. A pump wired the wrong way round has negative gains and runs as such. |
| Filter | State x = (v_z, v_ctrl, v_tune) of C1 80 pF behind R1 6.3 kΩ, C2 4 pF and R3 2.5 kΩ into C3 1 pF. x(t) = e^{At} x(0) + Φ1(t) B i with Φ1(t) = ∫ e^{As} ds, both taken in A's eigenbasis (real eigenvalues, one of them zero). `preset` adds `preset_ohm` from v_ctrl to vmid, and vmid is at ground while the bias is off. |
| Ring | f = (f_band + K_band u(v_tune)) (1 + s_fine)^(fine − 16) (1 + a1 ΔT + a2 ΔT²). u is the measured tuning curve in volts about vmid, (f(v) − f(vmid)) / f′(vmid), of the band itself or of the nearest band with a measured curve, so K_band is the gain at vmid. Outside the measured range (0.35 to 0.80 V) the frequency is held. The model reads u from a 1 mV table, linear between points, and over a segment counts ring cycles as the exact integral of f linearised at the segment's start; each count boundary is found by Newton's method within a bracket. A typed-in fit is a line (u = v_tune − vmid) held outside 0.2 to 1.0 V. |
| Divider | A count of 16 + p ring cycles. The word is the one `modreg` captured at the last div_clk edge, and div_clk rises `divider_delay_s` after the count completes. The logic launches p on the falling reference edge. |
| Prescaler | mon_clk toggles every 16 ring cycles. |

Loss of lock is counted from the phase error itself (`model.loop.count_slips`): the n-th divider edge is paired with the n-th reference edge, and each time the error moves a whole reference period from where the count began, one slip is counted and the pairing moves by one. The logic's `lock_lost` is counted beside it.

`model.analysis.crossover(fit)` gives the loop's crossover and phase margin from L(s) = Icp Z(s) Kvco / (N s) e^{−s τ_div}, with Kvco the local gain at the lock point of 3.0 GHz in the band nearest it (`fit.kvco(band)`). `fit.gain_at(band, vtune)` gives the local gain anywhere, and is zero outside the measured range. `step_response(fit, step_s, cycles, band, fine, n)` starts the loop locked at N, with the filter at the lock point and the detector at its static error, moves the next divider edge late by `step_s`, and returns the phase error (divider edge minus reference edge) at each reference edge. A fractional N runs `model/mash.py`, which follows `rtl/mash111.sv` word for word.

`closure_response(fit, closure)` starts the model as a closed transistor run started, from its measured state (`model.analysis.Closure`): the divider counts the run's own moduli from the modulator's reset, the first divider edge comes at the run's first error, the pump is parked until 1 ns after the first reference edge, and the ring runs at the frequency the run measured before closure. The fit's curve in the kept band is anchored on the loaded ring's two measured points (its frequency at vmid and at the gain probe), because the loaded ring in the whole top runs 1.8 % off the block bench in the same band. Given the run's settled phase error, a constant current into the pump node (`model_leak_na`) moves the model's settled error onto the run's, so that both responses are taken from the same distance to their equilibrium. The errors come back with the moduli's own phase pattern taken out, as `sscg.phase` takes it out of the run.

## Fit

`model.measure(environment)` (`model/benches.py`) runs the block schematics at the corner, one ngspice at a time (`MODEL_JOBS=2` runs two side by side):

| Parameter | Bench |
|---|---|
| Band table | ring with bias, window block (its vmid is the ring's vref) and an emitter follower per tap side; every coarse code with fine at 16 and vtune at vmid, three periods after the kicked start |
| Tuning curve | vtune at 0.35, 0.40, 0.45, 0.50 V, vmid, 0.65, 0.70, 0.75 and 0.80 V in the band nearest 3.0 GHz and in the bands nearest it at −40 and 125 °C (by the band table and the temperature fit), as band search keeps them there; a cubic spline through the nine points. The other bands take the nearest measured band's shape, with their gain at vmid scaled from it as f², since the bands differ by capacitance. |
| Fine step | fine at 20 in the band nearest 3.0 GHz, against a run at fine 16 in the same deck |
| Temperature | the same band at −40, 27 and 125 °C (the corner's own from the band table), with vtune at that temperature's vmid, each against the run at fine 16 of its deck; a quadratic through the three |
| Pump gain and mismatch | the top's own `bias`, `pfd`, `cp`, `lpf` and `vwin` instances as `spice/sscg_top.sp` wires them (`sscg.settle.core_subckt`), at 125 MHz: the charge into the filter's capacitors in one cycle with the divider 200 ps late and one 200 ps early, against the cycles around them; the reset pulse is the median width of up and down at zero error |
| Divider delay | divchain and c2cmos at 3.0 GHz with modulus 24 held by static levels, from the chain's last clock crossing to div_clk at vdd/2 |

The pump's gain is taken from charge, not from its held-output currents, because the loop sees the charge. Because the deck takes the pump and detector from the top, a change of their wiring there reaches the model: with up and down swapped between pfd and cp, a late divider edge removes charge and both gains come out negative. The charge is the sum of the currents of the filter's kit capacitors (read from the netlist), so it also carries the small currents that the window comparators and preset gates draw from the filter. At tt it gave 63.28 µA against 63.46 µA from the earlier deck with an ammeter between its own pfd, cp and lpf (`signoff sim signoff/sscg.toml model_fit --corner tt`, 2026-12-22, schematic).

The fit prints the gain at the lock point and at the window's low level, vmid and its high level as the ladder gives them at the corner (`fit_kvco_window_low_mhz_per_v`, `fit_kvco_vmid_mhz_per_v` and `fit_kvco_window_high_mhz_per_v`), the measured range, and the frequency range above and below vmid.

`model.typical()` holds figures from the schematic runs at tt for tests. The preset path's 4.6 kΩ comes from `pump_check`'s preset time of 4.0 µs at tt.

## Harness

`model/harness.py` closes the loop around the logic. After each falling reference edge it reads the codes, the enables and p into the model, sets vtune_hi and vtune_lo from the model's vtune against the fit's window thresholds, and runs the model to the next falling edge. The rising edge, div_clk and mon_clk are then driven at the model's times. A code or enable that the logic changes on a rising edge therefore reaches the model half a cycle late. A `Case` adds a temperature profile, injected slips (one whole divider cycle), a frequency held off with vtune frozen, and a replacement band table through its fit. The harness's own tests run it around a small stand-in of the logic (`tests/cases/standin_ctrl.sv`).

## Runs

| Run | What it does |
|---|---|
| cold lock | ENABLE from reset at the corner's temperature, until `locked`: `cold_lock_us` |
| ramp | cold start at −40 °C, 16 µs settled with spread and drift tracking on, then 165 °C up in 200 µs, 165 °C down in 200 µs, and 8 µs held |
| hot-start ramp | at slow only: cold start at 125 °C, settled as above, then down to −40 °C in 200 µs and 8 µs held. Drift tracking needs most of the fine bank here, because the ring is slowest hot and its temperature coefficient is largest at slow. |
| monitor | cold start, MON_START at cycle 6000, until MON_DONE: the monitor's mean and depth against the model's over the same 64 periods. The model's depth is a least-squares triangle fit to its true frequency, (top − bottom)/top |

A ramp counts as many loss-of-lock events as the largest of its 2π slips from the phase error, its `lock_lost` flags and its window exits, and at least one if the loop was not locked when the ramp began. A window exit is a stay of vtune outside 0.45 to 0.70 V for longer than drift tracking takes to answer it (32 samples to step, then 512 cycles of wait), so a step that does not bring vtune back, or a fine bank at its end, fails the ramp even while the ring still reaches the frequency. Each ramp prints its slips, flags, exits, fine-code range and vtune range as figures (`ramp_*` and `hot_ramp_*`), and `ramp_unlocks` takes the worse ramp. A cold start that never locks prints `cold_locked = 0` and no `cold_lock_us`, and a pump with negative gain gets no jitter estimate, so the model runs through a miswired pump and its rows fail on their figures.

`make model-fit`, `make temp-ramp` and `make bist` run the benches `model_fit`, `temp_ramp` and `bist`, which fit at `CORNER` and run one part. `make bist` runs the monitor from `PHASES` starting phases of the prescaler (eight by default).

## Planted fault

With `tests/faults/updn_swap.patch` applied to a copy (`signoff sim signoff/sscg.toml model --corner tt`, 2026-12-22, schematic, 902 s of CPU with one ngspice at a time) the fit measured −63.25 µA of pump gain, the model ran with it, and the loop never locked: `cold_locked` 0, 2373 slips over the ramps (`ramp_unlocks` 2373 against 0 for `drift_lock`), `depth_pct` 0.0626, and no `rj_ps` or `cold_lock_us`. The fault entry in `signoff/sscg.toml` was first aimed at `drift_lock`, so each of its reruns took the whole `model` bench (fit, noise budget and three model runs, about 25 minutes a corner in CI). It is now aimed at `drift_lock_ramp`, a project row on the `temp_ramp` bench at tt, which fits and runs the two ramps alone. With the patch applied to a copy of 6bc035d and its new row (`signoff sim signoff/sscg.toml temp_ramp --corner tt`, extracted ring, 544 s of CPU on a loaded machine) the fit measured −63.25 µA and the ramp counted 2159 events against 0 on the clean tree (560 s of CPU). `drift_lock` still holds the same ramp at every corner in the `model` bench.

## Design failures

### Ring as a line

The first fit took the ring's gain from two levels, vmid − 0.1 V and vmid, and extended that line over 0.2 to 1.0 V. The ring bends: at tt its local gain is about 620 MHz/V near 0.53 V and 350 MHz/V at 0.70 V, and it has only about 84 MHz of range above vmid up to 0.80 V, where the line gave 264 MHz. The line's 621 / 556 / 590 MHz/V (tt / slow / fast) stood against 618 / 452 / 500 MHz/V at the lock point in `pump_spur`, the crossover came out too high at slow and fast, and a ramp could not run out of range. The fit now measures the curve at nine levels in each band used, holds the frequency outside them, takes the local gain at the lock point for the loop's bandwidth and the noise budget, gives the settling run's behavioural ring the same curve, and fails a ramp whose vtune stays outside the window.

### Step size of the ring runs

The first fit with curves (`model_fit` at tt, 2026-12-22) put a kink of 662 MHz/V at vmid and read 0.628 V 6 MHz above a dense sweep of the same band. Each ring run takes its step from the period of the run before it, at 50 steps a cycle, and trap there reads the frequency about 0.2 % lower than at three times as many steps. The first run of each deck started from a 9 GHz guess, so it ran at about 150 steps a cycle and read high, and the vmid level came from the band table, whose step came from a code two bands away. Every curve deck now includes its own vmid run and starts from the band's measured period, and the fine step and temperatures are taken against a fine-16 run in their own deck. The lowest level at tt then read 2898.4 MHz where the first run of a deck had read 2903.6 MHz, and the apparent flattening of the curve below 0.38 V went away.

### Step response against the whole loop

The whole typical loop (`signoff sim signoff/sscg.toml loop --corner tt`, 2026-12-22, schematic, closed run retried once at 6.483 ps) gave `step_error_pct` 23.52 % against the model's `step_response`, which starts locked at N with the pump on and the ring exactly on frequency. Compared cycle by cycle, the run's corrected error first grows from −359.7 to −375.7 ps over four cycles and then decays without overshoot. Three things that the model left out account for most of it:

| Start of the model | step_error_pct |
|---|---|
| `step_response`, the run's step (the comparison as it was) | 14.27 |
| the run's measured start, no leak | 12.47 |
| measured start and leak, ring not anchored (the fit's own band 17) | 12.70 |
| measured start and leak, no frequency offset before closure | 10.17 |
| measured start and leak, pump on from the start | 7.13 |
| measured start and leak (`closure_response`) | 7.06 |

Each row runs the model offline against the run's waves, with the fit of `signoff sim signoff/sscg.toml model_fit --corner tt` (2026-12-22, schematic, the fit as committed).

The 23.52 % of the run itself came from the fit's line, with 621 MHz/V scaled into band 17; with the curve the same comparison gives 14.27 %. The ring ran 0.027 % fast before closure (2.16 ps a cycle), which is the growth of the first four cycles. The run settles 35 ps later than the model, which in the model's own start would make its step 10 % smaller; a leak of −0.24 µA from the pump node takes that up. Its source lies outside the blocks that the fit measures (`pump_spur` at tt finds −0.18 fC a cycle at zero error, 2.65 ps) and has not been found. What remains is a model that recovers up to 25 ps faster than the run over cycles 5 to 20, as if its loop gain were about 10 % high: with the pump current scaled by 0.9 the difference falls to 4.6 %. The anchored ring's gain at the run's vtune of 0.563 V is 577 MHz/V, against 596 MHz/V for the run's own secant from 0.508 to 0.578 V. The loop bench now runs `closure_response` and prints the leak beside `step_error_pct`.

### Pump fitted outside the top

The pump fit wired its own pfd, cp and lpf, so a wiring fault in `spice/sscg_top.sp` (up and down swapped between pfd and cp) left every model figure unchanged. The deck now takes those instances from the top, and the swap gives negative gains, which the model runs with (see Fit).

### Word applied on the wrong side of a span

The first harness ended each model span at k T + T/2, while the model placed its own edges at (2k + 1) T/2. The two products differ in the last bit for some k, so now and then the falling edge fell inside the earlier span and the modulator's word of the previous cycle was taken twice. That broke the MASH's noise cancellation: at tt the phase error swung ±2.4 ns and vtune 0.41 to 0.66 V, and the logic flagged a lost lock. The harness now forms every edge time as the same product as the model, and the phase error stays within ±0.67 ns with the modulator at N = 24, as in the model run alone.

### Divider deck

With the bias block the divider's transient stopped at 2 ns on the bias's start-up transistor, and with a clock that starts balanced it stopped at 1.7 ns on the chain's input follower (both "timestep too small", tt). Kit resistors now give the 50 µA bias currents, the clock starts a quarter period in, and the deck takes the divider bench's trtol=1 and rshunt at 4 ps steps.

## Results

### Ring curve

The fit's gain at the lock point of the band nearest 3.0 GHz against `pump_spur`'s, which measures the ring at ±30 mV about its own lock point in the same run (both on the schematic, `signoff sim signoff/sscg.toml model_fit --corner CORNER` and `signoff sim signoff/sscg.toml pump_spur --corner CORNER --samples 0`, 2026-12-22):

| Figure | tt | slow | fast |
|---|---|---|---|
| Band, lock point (V) | 16, 0.5412 | 8, 0.6725 | 27, 0.5803 |
| Gain at the lock point (MHz/V) | 616.9 | 463.4 | 489.4 |
| `pump_spur` at its lock point (MHz/V) | 617.8 at 0.5385 V | 452.4 at 0.6715 V | 499.9 at 0.5771 V |
| Difference (%) | −0.1 | +2.4 | −2.1 |
| Gain at 0.45, 0.575 and 0.70 V (MHz/V) | 560.8, 567.9, 356.7 | 468.8, 568.2, 413.2 | 604.5, 502.7, 293.1 |
| Range above and below vmid (MHz) | 83.1, 124.2 | 86.9, 115.8 | 75.0, 120.9 |
| Bands with a measured curve | 14, 16, 18 | 8, 10, 11 | 23, 25, 27 |
| Pump gain (µA), crossover (MHz), margin (°) | 63.28, 1.508, 60.7 | 58.19, 1.082, 61.0 | 68.80, 1.320, 61.3 |
| CPU of the bench (s), its ngspice one at a time | 589 | 606 | 693 |

| vmid (V) | 0.5784 | 0.5928 | 0.5684 |

The ramps at slow on that fit (`model.bench.model_stage` from the `model_fit` run's fit.json, 2026-12-22, 126 s): the cold-start ramp has no slip, no flag and no window exit, with fine codes 6 to 16 and vtune 0.445 to 0.706 V; the hot-start ramp from 125 °C has none either, with fine codes 16 to 29 of 31 and vtune 0.445 to 0.505 V, so `ramp_unlocks` is 0. Two codes remain at the cold end. In the same run `cold_lock_us` is 15.66, `depth_pct` 0.5017, and the monitor reads 0.00009 % and 0.00063 points off.

The table further below predates the curve and the pump fit on the top's instances.

### Model runs before the curve

Every figure below comes from the model, fitted to the block schematics at its corner. At slow and fast each is one whole `signoff sim signoff/sscg.toml model --corner CORNER` run. At tt the bench's fit and noise budget ran in `signoff sim ... model --corner tt`, whose model part then stopped on a harness fault (since mended), so the model part was run again from that run's fit with the same code (`model.bench.model_stage`). Random jitter is the noise budget's estimate from simulated sensitivities and device noise (`model/budget.py`).

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Band nearest 3.0 GHz at vmid (code, GHz) | | 16, 3.0211 | 8, 2.9598 | 27, 2.9940 |
| Kvco there (MHz/V) | | 621.0 | 556.0 | 590.0 |
| Pump gain (µA), up/down mismatch (%) | | 63.46, 0.43 | 58.75, 1.53 | 69.59, 0.13 |
| Reset pulse, divider delay (ps) | | 426, 786 | 623, 1033 | 297, 608 |
| Fine step (% a code), temperature coefficient (ppm/K) | | −0.625, −534 | −0.719, −716 | −0.490, −402 |
| Crossover (MHz), phase margin (°) | about 1.5, ≥ 50 | 1.521, 60.7 | 1.285, 61.1 | 1.577, 60.6 |
| Random jitter (ps rms) | ≤ 20 | 7.03 | 8.30 | 5.71 |
| Spread depth (%) | 0.45 to 0.55 | 0.5013 | 0.5016 | 0.5013 |
| Loss-of-lock events over both ramps (slips, flags) | 0 | 0, 0 | 0, 0 | 0, 0 |
| Fine codes over the ramps | | 5 to 16 | 6 to 16 | 5 to 16 |
| Monitor's mean frequency error (%) | ±0.05 | 0.00009 | 0.00009 | 0.00009 |
| Monitor's depth error (points) | ±0.05 | 0.00076 | 0.00150 | 0.00070 |
| Lock from cold start (µs) | ≤ 15 (stretch) | 15.66 | 14.63 | 14.63 |
| CPU: fit's ngspice, noise budget, model part, whole bench (s) | | 394, 333, 200, not recorded | 488, 358, about 220, 1065 | 597, 333, about 215, 1145 |

The cold lock misses the 15 µs stretch row at tt by 0.66 µs and meets it at slow and fast. It is set mostly by the sequencer's own cycle counts (128 bias and 64 preset cycles, 32 settling and 128 counting cycles a search step, and two 128-cycle lock windows), which the model runs as the RTL has them. Which part to shorten has not been studied.

## Open items

A whole run at tt (`signoff sim signoff/sscg.toml model --corner tt`, started after the bias block's change of 14:41 on 2026-12-21) stopped in its first ring deck: the transient's operating point failed on the bias block's core transistor (xbias.xq1, "timestep too small"). Its cause was not found. Every later run of the bench at tt has run through with the blocks as they now stand, the CI runs of 5b13d91 and d7e9082 among them, so the case is kept here only as a record.
