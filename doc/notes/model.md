# Phase-domain model

The model in `model/` is the loop of the top, one reference cycle at a time, with every parameter measured on the block schematics at the run's corner. It runs the control logic's own RTL (`rtl/sscg_ctrl.sv`) under Verilator through cocotb, so band search, drift tracking, the triangle, the modulator, lock detection and the monitor are the logic itself and not a copy of it.

## Equations

Time runs from one reference half cycle to the next (`model/core.py`, in numba). Inside a half cycle the events are the divider's output edge, the detector's reset, the ring's count reaching the divider's modulus or the prescaler's half period, and the end of the span. Between two events the pump current is constant, so every quantity below is exact over the segment.

| Part | Model |
|---|---|
| Detector | Two flops set by the reference and divider edges. When both are set they clear `reset_s` later, and an edge that comes while the reset is pending is lost, as in the pfd. |
| Pump | `icp_up` while up is set and `icp_down` while down is set, each cut off within 0.15 V of its rail; nothing with `cp_en` low. |
| Filter | State x = (v_z, v_ctrl, v_tune) of C1 80 pF behind R1 6.3 kΩ, C2 4 pF and R3 2.5 kΩ into C3 1 pF. x(t) = e^{At} x(0) + Φ1(t) B i with Φ1(t) = ∫ e^{As} ds, both taken in A's eigenbasis (real eigenvalues, one of them zero). `preset` adds `preset_ohm` from v_ctrl to vmid, and vmid is at ground while the bias is off. |
| Ring | f = (f_band + K_band (v_tune − vmid)) (1 + s_fine)^(fine − 16) (1 + a1 ΔT + a2 ΔT²), with v_tune clamped to 0.2 to 1.0 V. The ring's cycle count over a segment is the exact integral of f along v_tune(t), and each count boundary is found by Newton's method within a bracket. |
| Divider | A count of 16 + p ring cycles. The word is the one `modreg` captured at the last div_clk edge, and div_clk rises `divider_delay_s` after the count completes. The logic launches p on the falling reference edge. |
| Prescaler | mon_clk toggles every 16 ring cycles. |

Loss of lock is counted from the phase error itself (`model.loop.count_slips`): the n-th divider edge is paired with the n-th reference edge, and each time the error moves a whole reference period from where the count began, one slip is counted and the pairing moves by one. The logic's `lock_lost` is counted beside it.

`model.analysis.crossover(fit)` gives the loop's crossover and phase margin from L(s) = Icp Z(s) Kvco / (N s) e^{−s τ_div}, with Kvco of the band nearest 3.0 GHz. `step_response(fit, step_s, cycles, band, fine, n)` starts the loop locked at N, with the filter at the lock point and the detector at its static error, moves the next divider edge late by `step_s`, and returns the phase error (divider edge minus reference edge) at each reference edge. A fractional N runs `model/mash.py`, which follows `rtl/mash111.sv` word for word.

## Fit

`model.measure(environment)` (`model/benches.py`) runs the block schematics at the corner, with two ngspice at most:

| Parameter | Bench |
|---|---|
| Band table | ring with bias, window block (its vmid is the ring's vref) and an emitter follower per tap side; every coarse code with fine at 16 and vtune at vmid, three periods after the kicked start |
| Gain | the four codes nearest 3.0 GHz again with vtune 0.1 V lower; other codes are scaled from the nearest of them as f², since the bands differ by capacitance |
| Fine step | fine at 20 in the band nearest 3.0 GHz |
| Temperature | the same band at −40, 27 and 125 °C (the corner's own from the band table), with vtune at that temperature's vmid; a quadratic through the three |
| Pump gain and mismatch | pfd, cp and lpf with bias and window block at 125 MHz: the charge of one cycle with the divider 200 ps late and one 200 ps early, against the cycles around them; the reset pulse is the median width of up and down at zero error |
| Divider delay | divchain and c2cmos at 3.0 GHz with modulus 24 held by static levels, from the chain's last clock crossing to div_clk at vdd/2 |

The pump's gain is taken from charge, not from its held-output currents, because the loop sees the charge. At tt the two agree within 3 % (63.5 µA from charge against 65.4 and 65.0 µA held, the latter from the noise budget's operating point in the same `model` run).

The divider's bias currents come from kit resistors (50 µA into each diode) because with the bias block the transient stopped at 2 ns with "timestep too small" on the bias's start-up transistor. The chain's clock starts a quarter period in, so its pair is never balanced at the operating point, and the deck uses the divider bench's trtol=1 and rshunt.

`model.typical()` holds figures from the schematic runs at tt for tests. The preset path's 4.6 kΩ comes from `pump_check`'s preset time of 4.0 µs at tt.

## Harness

`model/harness.py` closes the loop around the logic. After each falling reference edge it reads the codes, the enables and p into the model, sets vtune_hi and vtune_lo from the model's vtune against 0.70 and 0.45 V, and runs the model to the next falling edge. The rising edge, div_clk and mon_clk are then driven at the model's times. A code or enable that the logic changes on a rising edge therefore reaches the model half a cycle late. A `Case` adds a temperature profile, injected slips (one whole divider cycle), a frequency held off with vtune frozen, and a replacement band table through its fit. The harness's own tests run it around a small stand-in of the logic (`tests/cases/standin_ctrl.sv`).

## Runs

| Run | What it does |
|---|---|
| cold lock | ENABLE from reset at the corner's temperature, until `locked`: `cold_lock_us` |
| ramp | cold start at −40 °C, 16 µs settled with spread and drift tracking on, then 165 °C up in 200 µs, 165 °C down in 200 µs, and 8 µs held: slips from the phase error and `lock_lost` events, `ramp_unlocks` the larger |
| monitor | cold start, MON_START at cycle 6000, until MON_DONE: the monitor's mean and depth against the model's over the same 64 periods. The model's depth is a least-squares triangle fit to its true frequency, (top − bottom)/top |

`make model-fit`, `make temp-ramp` and `make bist` run the benches `model_fit`, `temp_ramp` and `bist`, which fit at `CORNER` and run one part. `make bist` runs the monitor from `PHASES` starting phases of the prescaler (eight by default).

## Design failures

### Word applied on the wrong side of a span

The first harness ended each model span at k T + T/2, while the model placed its own edges at (2k + 1) T/2. The two products differ in the last bit for some k, so now and then the falling edge fell inside the earlier span and the modulator's word of the previous cycle was taken twice. That broke the MASH's noise cancellation: at tt the phase error swung ±2.4 ns and vtune 0.41 to 0.66 V, and the logic flagged a lost lock. The harness now forms every edge time as the same product as the model, and the phase error stays within ±0.67 ns with the modulator at N = 24, as in the model run alone.

### Divider deck

With the bias block the divider's transient stopped at 2 ns on the bias's start-up transistor, and with a clock that starts balanced it stopped at 1.7 ns on the chain's input follower (both "timestep too small", tt). Kit resistors now give the 50 µA bias currents, the clock starts a quarter period in, and the deck takes the divider bench's trtol=1 and rshunt at 4 ps steps.

## Results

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

A second whole run at tt (`signoff sim signoff/sscg.toml model --corner tt`, started after the bias block's change of 14:41) stopped in its first ring deck: the transient's operating point failed on the bias block's core transistor (xbias.xq1, "timestep too small"). The runs at slow and fast, made with the same bias block, passed. The cause has not been found yet, so at tt the bench does not run through with the blocks as they stand.
