# sas-txclock

A 3.0 GHz spread-spectrum clock generator for IHP SG13G2. A 125 MHz reference is multiplied by a fractional-N charge-pump PLL with a four-stage differential npn13G2 ring, CML dividers and a MASH 1-1-1 modulator, and the CML output feeds the chip's post-dividers. The ring, dividers, prescaler and bias run from 2.5 V (vcc), and the phase detector, pump, comparators and logic from 1.2 V (vdd). The design is built for supply rejection: the ring is designed and checked by the time-domain method for supply-induced jitter (`doc/supply_rejection.md`).

```
 ref_clk 125 MHz ──► pfd ──► cp ──► lpf ──┬─► ring ──┬─► outbuf ──► clk_out_p/n (3.0 GHz CML)
                      ▲                   │   ▲  ▲   ├─► prescaler ÷32 ─► c2cmos ─► mon_clk
                      │                  vwin │  │   └─► div23 ×4 (16..31) ─► c2cmos ─┐
                      │                   │  band fine         ▲ P[3:0]                  │
                      │                   ▼   │  │       modreg (retime on div_clk) ◄─┐  │
                      └──────── div_clk ◄─┼───┼──┼──────────────────────────────────┼──┘
                                         logic (SystemVerilog, ref_clk 125 MHz) ────┘
                                bias (HBT reference) feeds every 2.5 V block and the pump
```

Every analog block is a hand-written SPICE subcircuit in `spice/`, one block a file, with junction areas, and with estimated wire loads except in the ring, whose wiring comes from its extraction. `spice/sscg_top.sp` wires them together. The control logic is synthesisable SystemVerilog in `rtl/` with `sscg_ctrl` as its top (`doc/registers.md` has the register map); its modulator runs inside ngspice through d_cosim and Icarus in the transistor loop runs. `model/` is the phase-domain model in numba, fitted at each corner to short block benches, which runs the RTL itself under Verilator and cocotb and carries the noise budget. The ring is drawn by `layout/ring.py` (`make layout`, `doc/notes/layout.md`) as a column of four alike slices, with every device in its cell's own orientation: zero DRC markers in the kit's KLayout deck, an LVS match in `signoff` and in the kit's KLayout deck, and every bench of both configurations simulates its extracted netlist.

## Results

The ring's figures come from its extracted layout (`signoff extract`, C only), and every other block's from its schematic, on the kit's models, except where the Bench column names the model. The column "Run" names the run that printed each figure:

- **CI**: `.ci/run` in a fresh clone of commit e3e5aa7 on 2026-12-24 with `../shared` beside it and an empty HOME, the ring extracted from its column layout with the filtered varactor-bias tail. It ran `signoff run signoff/sscg.toml -j 8` beside `signoff run signoff/ring.toml -j 1`; both ended SIGNOFF PASS, and CI passed. `doc/datasheet.md` is built from this run.
- **ext**: `signoff run signoff/sscg.toml -j 8` in a fresh clone of commit 291d418 on 2026-12-22, the same design before the bench repairs of 11c6909. It printed the same figures as CI to within 0.1 %, except the divider's (its bench then took its starting band codes from the schematic ring and missed 3.0 and 3.2 GHz at fast) and the overlap at fast (5.43 %).
- **sch**: `signoff sim` of the bench on the schematic ring on 2026-12-21 or 2026-12-22, before the layout; the figure was not rerun on the extracted ring.
- **loop3**: `signoff sim signoff/sscg.toml loop --corner tt` at commit 2aa855c on 2026-12-23, the ring extracted, with the 128-cycle closed run.
- **loop4**: `signoff sim signoff/sscg.toml loop --corner tt` at commit 5ee9220 on 2026-12-23, the ring extracted, after the restarted runs were made to solve the extracted ring's varactor-bias and code-line nodes anew.
- **loop6**: `signoff sim signoff/sscg.toml loop --corner tt --out build/loop6` at commit 82f9a6f on 2026-12-23, the ring extracted from its column layout, with the restarts that solve every ring net joining only re-solved nets anew and the 72-cycle closed run, beside four to eight other simulations. Run **loop5** was the same bench on the square layout of 965b662 with 96 closed cycles.
- **psr3**: `signoff sim signoff/sscg.toml ring_psr --corner slow` and `--corner fast` with their five mismatch samples, at the ring of 7e9740e (unchanged since) on 2026-12-23, outside CI.
- **sim**: `signoff sim signoff/sscg.toml BENCH --corner CORNER` on 2026-12-21 or 2026-12-22, one run a corner, on blocks that hold no ring and are unchanged since.
- **d2**: `signoff sim signoff/sscg.toml BENCH --corner CORNER --samples 0` on 2026-12-23 and 2026-12-24, outside CI, on the extracted column ring with the filtered varactor-bias tail and the 0.475 to 0.625 V window: `ring_psr` and `ring_push` on the design of 4053b61, `ring_bands` and `temp_ramp` at 53d930d (`doc/notes/supply_window.md`).
- **e_mmfast**: `signoff sim signoff/sscg.toml ring_psr --corner fast --samples 5 -j 3 --out build/runs/e_mmfast` at commit e3e5aa7 on 2026-12-24, outside CI, at the lowest priority beside the CI run.
- **flow2**: `signoff sim signoff/sscg.toml flow --out build/flow2` at commit 60f6d7d on 2026-12-23, the logic through the kit's stock OpenROAD flow, timed on its own extraction of the routed layout.

CI took 88.6 minutes in all, of which sign-off 87.8 minutes: `signoff/sscg.toml` 5,269 s, its three faults' reruns 590 s of that, and `signoff/ring.toml` 2,186 s beside it. The typical loop's bench took 3,611 s of wall time (3,746 s of CPU) in it. `doc/notes/ci.md` gives each bench's share. `signoff/pending` lists each row and part that is not met or not built yet, with its reason.

| Figure | Limit | tt | slow | fast | Bench | Run |
|---|---|---|---|---|---|---|
| Whole transistor loop locked from its preset with a 645 ps phase error, 72 closed cycles | 1 | 1 | | | `loop` | CI |
| Power of both rails in the locked window (mW) | ≤ 70 | 47.13 | | | `loop` | CI |
| Static phase error over the last 32 cycles (ps), settling within 50 ps (µs) | | 29.0, 0.200 | | | `loop` | CI |
| Largest difference of the model's and the loop's phase-step responses (%) | ≤ 20 | 3.80 | | | `loop` against `model` | CI |
| Ten cycles on transistors: divider count errors | 0 | 0 | 0 | 0 | `cycles` | CI |
| Ten cycles on transistors: correction of the right sign | 1 | 1 | 1 | 1 | `cycles` | CI |
| Settling run locked (behavioural ring and dividers fitted at the corner, the rest transistors) | 1 | 1 | 1 | 1 | `settle` | CI |
| Largest difference of the model's and the settling run's phase-step responses (%) | ≤ 20 | 13.90 | 12.59 | 17.37 | `settle` | CI |
| Lowest band frequency (GHz) | ≤ 2.8 | 2.084 | 1.723 | 2.515 | `ring_bands` | CI |
| Highest band frequency (GHz) | ≥ 3.2 | 4.410 | 3.636 | 5.267 | `ring_bands` | CI |
| Band overlap (%) | ≥ 3.0 | 5.16 | 3.85 | 5.50 | `ring_bands` | CI |
| Sign of df/dvtune in every band, Kvco near 3 GHz (MHz/V) | positive | +1, 506 | +1, 500 | +1, 515 | `ring_bands` | CI |
| Supply deviation, 10 mV at 10 MHz on vcc, worst of the lock point and both window levels (ps pk-pk) | ≤ 6 | 3.50 | 4.47 | 5.19 | `ring_psr` | CI |
| The same predicted from one held vcc step (ps pk-pk) | ≤ 6 | 3.08 | 5.19 | 5.11 | `ring_push` | CI |
| The same, five mismatch samples at tt (ps pk-pk) | ≤ 6 | 3.27 to 4.21 | | | `ring_psr` | CI |
| The same, five mismatch samples at fast, outside CI (ps pk-pk) | ≤ 6 | | | 4.99 to 5.79 | `ring_psr` | e_mmfast (`doc/notes/supply_window.md`) |
| The same on vdd alone, code bits on vdd (ps pk-pk) | ≤ 6 | 0.47 | 0.56 | 0.40 | `ring_psr` | CI |
| Reference spur, Kvco and lock point measured in the run (dBc) | ≤ −32 | −90.3 | −87.5 | −92.4 | `pump_spur` | CI |
| Kvco at the lock point of the band nearest 3.0 GHz (MHz/V) | | 627 | 626 | 528 | `pump_spur` | CI |
| The spur at tt, five mismatch samples (dBc) | ≤ −32 | −97.0 to −85.4 | | | `pump_spur` | CI |
| Spur with 10 mV at 125 MHz on vdd (dBc) | ≤ −32 | −71.9 | −72.7 | −72.5 | `pump_spur` | CI |
| Crossover (MHz) and phase margin (°) from measured Kvco and pump current | ≥ 50° | 1.58, 60.9 | 1.48, 61.2 | 1.54, 61.1 | `pump_spur` | CI |
| Pump current (µA) and up/down mismatch over 0.35 to 0.80 V (%) | < 3 % | 65.7, 1.16 | 60.0, 1.47 | 72.4, 1.32 | `pump_check` | sim |
| Dump recovery after a 5 ns one-sided pulse (ns) | | 3.4 | 5.0 | 2.1 | `pump_check` | sim |
| Output swing at 3.2 GHz, smaller side (mV) | ≥ 250 | 406 | 402 | 416 | `outbuf` | CI |
| Prescaler count errors at 3.0, 3.2 GHz and the ring's top | 0 | 0 | 0 | 0 | `prescaler` | CI |
| Ring top, clocking the divider chain through its limiter (GHz) | | 5.09 | 4.19 | 6.05 | `divider` | CI |
| Divider count errors at 3.0, 3.2 GHz and the top, modulus sequence through modreg, odd moduli included | 0 | 0 | 0 | 0 | `divider` | CI |
| Smallest P window margin (ps) | ≥ 0 | 711 | 1010 | 511 | `divider` | CI |
| Divider chain, limiter, modreg and one c2cmos at 3.0 GHz (mW) | | 18.8 | 16.1 | 22.2 | `divider` | CI |
| Bias start-up after a 2 ns ramp, worst supply order (ns) | ≤ 150 | 76 | 134 | 95 | `bias_check` | sim |
| Bias started on every one of five mismatch samples and three supply orders | 1 | 1 | | | `bias_check` | CI |
| Random jitter, 100 kHz to 62.5 MHz, spread off (ps rms, estimate) | ≤ 20 | 5.87 | 7.48 | 4.93 | `model` (model) | CI |
| Spread depth (%) | 0.45 to 0.55 | 0.5013 | 0.5014 | 0.5013 | `model` (model) | CI |
| Loss-of-lock events over 165 °C in 200 µs, both ways, and from a hot start | 0 | 0 | 0 (hot start: 0, fine codes 16 to 31) | 0 | `model` (model) | CI |
| Monitor: mean frequency error (%), depth error (points) | ±0.05 | 0.00009, 0.0007 | 0.00009, 0.0007 | 0.00009, 0.0015 | `model` (model) | CI |
| Cold lock, band search included (µs) | ≤ 15 stretch | 14.63 | 15.66 | 15.66 | `model` (model) | CI |
| The fit's Kvco at the lock point (MHz/V), crossover (MHz) and phase margin (°) | | 623, 1.52, 60.7 | 627, 1.42, 60.9 | 518, 1.39, 61.2 | `model` (model) | CI |
| Crossover over the temperature ramp with the fixed pump (MHz) | | 1.14 to 1.68 (CI) | 1.08 to 1.32 | 1.16 to 2.02 | `temp_ramp` (model) | d2 |
| Output bits unknown after reset (Icarus) | 0 | 0 | | | `logic` | CI |
| Failed checks of the logic bench around the model | 0 | 0 | | | `logic` | CI |
| Routing violations of the logic after the stock OpenROAD flow | 0 | 0 | | | `flow` | CI |
| Worst setup and hold slack of the routed logic with a 5 % derate (ns) | ≥ 0 | | 0.495, 0.300 | 1.270, 0.098 | `flow` | CI |

### Before and after extraction

The schematic column is the fresh-clone CI run of commit d7e9082 on 2026-12-22, on the ring's schematic with its estimated wire loads (12 fF a tap node) and its fixed 2.95 um MIM on every node. The extracted column is the fresh-clone CI of bfbe76e on 2026-12-23 (whose ring, band, supply, spur, settling and ten-cycle figures are those of the CI of 11c6909) on the square layout, after the band plan was mended for the drawn ring: the fixed MIM out and the varactor grown from 18 to 21 um (`doc/notes/layout.md`). Its loop rows are run loop6 on the column layout. The **CI** run of the table above is on the column layout with the filtered varactor-bias tail.

| Figure | Limit | Schematic tt, slow, fast | Extracted tt, slow, fast |
|---|---|---|---|
| `ring_bands` lowest frequency (GHz) | ≤ 2.8 | 2.161, 1.750, 2.675 | 2.063, 1.706, 2.487 |
| `ring_bands` highest frequency (GHz) | ≥ 3.2 | 4.909, 3.897, 6.124 | 4.320, 3.566, 5.153 |
| `ring_bands` overlap (%) | ≥ 3.0 | 4.33, 3.90, 4.66 | 5.09, 3.78, 5.44 |
| `ring_bands` Kvco near 3.0 GHz (MHz/V) | | 459, 472, 445 | 513, 506, 518 |
| `ring_psr` deviation, 10 mV at 10 MHz on vcc (ps) | ≤ 6 | 1.43, 4.95, 3.68 | 4.12, 4.69, 4.54 |
| `ring_psr` the same, five samples at tt (ps) | ≤ 6 | 1.33 to 2.31 | 3.97 to 5.52 |
| `ring_psr` the same on vdd alone (ps) | ≤ 6 | 0.33, 0.38, 0.30 | 0.40, 0.37, 0.32 |
| `pump_spur` spur (dBc) | ≤ −32 | −90.9, −88.7, −94.0 | −89.2, −87.4, −87.9 |
| `pump_spur` Kvco at the lock point (MHz/V) | | 618, 452, 500 | 709, 534, 591 |
| `pump_spur` crossover (MHz), margin (°) | ≥ 50° | 1.57, 60.9; 1.12, 61.5; 1.46, 61.3 | 1.78, 60.1; 1.30, 61.6; 1.68, 60.5 |
| `settle` locked, step agreement (%) | 1, ≤ 20 | 1, 11.74; 1, 12.33; 1, 14.82 | 1, 14.87; 1, 12.73; 1, 17.39 |
| `cycles` count errors, correction of the right sign | 0, 1 | 0, 1 at every corner | 0, 1 at every corner |
| typical `loop` locked, static phase error (ps) | 1 | 1, 24.2 | 1, 26.0 (loop6) |
| typical `loop` settling within 50 ps (µs), power (mW) | ≤ 70 mW | 0.208, 47.22 | 0.200, 47.13 (loop6) |
| typical `loop` step agreement with the model (%) | ≤ 20 | 3.43 | 3.60 (loop6) |

Extraction gave each tap node 35 to 36 fF of wiring against the 12 fF estimated, which took 21 to 24 % off the highest band while the fixed MIM was still in place (3.07 GHz at slow, under its 3.2 GHz); the mended band plan holds every band row again. The supply deviation at tt rose from 1.43 to 4.12 ps, inside the 6 ps, mostly through 50.7 fF of wiring from the ibias loop, the gate line of every tail, to the vcc loop beside it. With vss drawn between them, and on the column floorplan that replaced the square, `ring_psr` with vtune at vmid gives 2.89, 2.53 and 4.83 ps at tt, slow and fast (extracted, commit 7d74948, outside CI; `doc/notes/layout.md`). Drift tracking lets vtune run over the whole window, though, and at the window's low level (0.445 V) the column ring gave 6.81 ps at fast. The varactor-bias tail now takes its gate through a 0.4 MHz low-pass to vcc, and the window is narrowed to 0.475 to 0.625 V, which gives 5.19 ps at fast at the new low level and holds Kvco between 451 and 697 MHz/V over a temperature ramp at tt (run d2, `doc/notes/supply_window.md`). On the extracted ring the typical loop keeps band 13, whose lock point at 0.634 V lies above vmid where the varactor's gain has fallen, and its error's tail decays with about 29 reference cycles, against 12 on the schematic. In 64 closed cycles it did not settle (CI of 11c6909). The closed run now lasts 128 cycles, and the loop locked with a static phase error of 154 ps (loop3). That offset came from the bench: its restarts held the extracted ring's varactor-bias and code-line nodes, whose names differ from the schematic's, so the quiet rail vq gave up 71 mV to the bank gates at the closed run's start and the ring drifted by 9 MHz as vq recovered. With those nodes solved anew the loop kept band 12 and locked with −1.8 ps (loop4), but the step agreement with the model was 40.99 %, because the restarts still held the joints between the segments of the resistors that the extraction splits. Now every ring net that joins only re-solved nets is solved anew, found from the netlist, and on the column layout the loop keeps band 13, settles within 50 ps in 0.200 µs and follows the model within 3.60 % of its step (loop6, `doc/notes/loop.md`). A varactor bias centred on vmid settled the loop with 14 cycles but put the supply deviation at fast to 6.82 ps, so it was not kept.

The random jitter is an estimate from simulated sensitivities and device noise (`.noise` at the pump's, the filter's and the ring's bias points, one frequency-noise source for the bias devices that every ring stage shares, an impulse sensitivity function from 32 charge kicks in one transient, and the modulator's shaped quantization noise), each shaped by the loop. `doc/notes/noise.md` gives the method and each source's share, and `doc/phase_noise.png` the spectra by source. The ring stages' own devices make up two thirds to four fifths of it and the shared bias 13 to 34 %.

The settling runs take their length from the model's own settling at the corner (225, 257 and 225 reference cycles at tt, slow and fast), because the loop's zero leaves a slow tail after a 1 ns step (`doc/notes/settle.md`). The ten-cycle runs start from the bias's operating point, as the whole loop does, and every divider cycle counts its modulus at every corner, the first cell clocked through the limiter that the divider chain now has ahead of it (`doc/notes/divider.md`).

Each block's shortest bench was run once outside CI at four crossings of the corners (ss at −40 °C, ff at 125 °C with low supplies, and each process with the other corner's passives), on the schematic, in `doc/notes/crossings.md`. Every row held there except two, which the pending list holds: at ss with −40 °C the divider chain miscounts at the ring's top (5.40 GHz), though it counts right at 3.0 and 3.2 GHz, and the bias starts in 157 to 167 ns, over its 150 ns, at ff with slow passives and −40 °C.

The logic goes through the kit's stock OpenROAD flow by one script (`flow/run.py`, the `flow` bench), with its own SDC at 125 MHz for ref_clk beside the div_clk and mon_clk domains. The routed block has 6,087 cells with 736 flip-flops, 94,403 µm² of cells in a die of 202,343 µm² at 50 % utilisation, and no route violation. With a 5 % derate on its own extraction it leaves 0.495 ns of setup and 0.300 ns of hold slack at slow and 1.270 and 0.098 ns at fast. The run took 1,028 s of CPU and 644 s of wall time with NUM_CORES = 2, beside one other job (flow2). The APB write check of `NDIV` and `DEPTH` now takes two wait states, the spread offset is kept by addition, and the Gray counts are decoded into registers, which together turned a 3.80 ns miss at slow into these figures (`doc/notes/logic.md`). `SEARCH` holds the result of the last search that finished while a new search runs (`doc/registers.md`).

The review's findings and how each is covered are in `doc/design_review.rst`.

## The whole loop on transistors

The `loop` bench runs every analog block on transistors, with the modulator in co-simulation at N = 23.94, at the typical corner, as a chain of short ngspice runs that restart from saved states (`doc/notes/loop.md`). The supplies ramp with the bias disabled, the bias, window ladder, preset filter and ring take their operating point in a deck of their own, and a 30 ns wake run starts the ring and the other blocks. The bench then measures the loaded ring in the preset band and its neighbour, presets the filter at the lock point of the nearer band, and closes the loop with the first reference edge placed for a phase error of 250 ps against the modulator's own pattern. A restart solves anew every net that the next run changes, and in the ring every net whose devices reach only such nets or the supplies, as read from the ring's netlist. The closed run lasts 72 reference cycles, sized from the run's own settling (22 to 25 cycles) and the 32-cycle window with room to spare. `locked` is 1 when the phase error, with the modulator's pattern removed, has settled within 50 ps over the last 32 reference cycles with no drift, and every divider cycle of that window counted its commanded modulus. A run that stops on "timestep too small" is retried from the same saved state with a 3 % shorter step, at most twice, and the bench prints `retries`.

On the schematic ring, in the CI run of d7e9082, the loop kept band 16 (3.0155 GHz at vmid against 2.9491 GHz in band 17), measured 598 MHz/V, and ran 0.028 % fast before closure. From 642 ps at the first reference edge it settled within 50 ps in 0.208 µs, held a static phase error of 24.2 ps with every divider cycle counted right, and drew 47.22 mW from both rails. The model, fitted at tt beside the closed run and started from the run's measured state, follows the run's phase error within 3.43 % of the step. No run needed a retry.

On the extracted ring (the CI of 11c6909) the loop kept band 13 (2.9682 GHz at vmid against 3.0399 GHz in band 12), measured 436.5 MHz/V between vmid and 0.648 V, preset vtune to 0.634 V and ran 0.017 % off before closure. Every divider cycle counted its modulus, but the phase error with the modulator's pattern removed still drifted 3.7 ps a cycle when that 65-cycle run ended, so `locked` was 0. The closed run took 1,685 s of CPU for 81,548 time points and the whole bench 2,374 s for 103,126, with one retry of the `band12` probe at a 3 % shorter step. With 128 closed cycles (**loop3** run) the same band and preset lock: settled within 50 ps in 0.56 µs, static phase error 154.1 ps, 46.92 mW, every count right. That closed run took 3,023 s of CPU for 159,154 time points, and the whole bench 4,163 s for 180,730. After the restart was mended (**loop4** run) the loop kept band 12 (3.0215 GHz at vmid against 2.9541 GHz in band 13), measured 601.2 MHz/V between 0.508 V and vmid, preset vtune to 0.530 V and ran 0.038 % off before closure. It settled within 50 ps in 0.44 µs with a static phase error of −1.8 ps, every count right, and 47.22 mW. Its closed run took 3,355 s of CPU for 159,151 time points, and the whole bench 3,822 s for 180,680, with no retry. Its restarts still held the joints of the extracted ring's split resistors, so vb settled for some 5 ns after each restart, the gain probe read 601 MHz/V where the ring has about 670, and the model started 0.14 % away from the ring: the step agreement was 40.99 %. With those joints solved anew (**loop6** run, column layout) every probe holds vb within 0.03 mV of its operating point. The loop kept band 13 (2.9968 GHz at vmid against 3.0662 GHz in band 12 and 2.9394 GHz in band 14), measured 662.3 MHz/V between 0.508 V and vmid, preset vtune to 0.572 V and ran 0.016 % fast before closure. From 645 ps at the first reference edge it settled within 50 ps in 0.200 µs, overshot by 11 ps, held a static phase error of 26.0 ps with every count right and no window flag, and drew 47.13 mW. The model follows it within 3.60 % of the step. The closed run took 2,452 s of CPU for 91,244 time points, and the whole bench 3,099 s (3,749 s with the model's fit beside it) and 3,025 s of wall time, with no retry. In the **CI** run, on the ring with the filtered varactor-bias tail and the narrowed window, the loop kept band 13 (662.5 MHz/V), settled within 50 ps in 0.200 µs, held a static phase error of 29.0 ps with every count right, drew 47.13 mW and followed the model within 3.80 % of the step. Its bench took 3,746 s of CPU and 3,611 s of wall time beside the other rows. `doc/lock_transient.png` shows that run's phase error and vtune, from the `lock_transient.csv` that the bench writes in its folder (`doc/plot_lock_transient.py`).

### At the slow and fast corners

`make loop CORNER=slow` and `make loop CORNER=fast` were each run once outside CI on 2026-12-23, on the column layout of the ring before the varactor-bias filter and the narrowed window (the typical corner is CI's). The bench starts from band 12 at every corner and walks to the band nearest the target, so these runs take several more probe runs than the typical one.

| Figure | slow (59028d8) | fast, first run (a171c0e) | fast (7edb3e9) | slow, filtered tail (187e16c) |
|---|---|---|---|---|
| Band kept, at vmid (GHz) | 5, 3.0114 | 23, 2.9880 | 23, 2.9880 | 5 |
| Kvco measured (MHz/V), preset vtune (V) | 612.1, 0.562 | | 476.3, 0.578 | 612.2, 0.562 |
| Locked, count errors | 1, 0 | no figure | 1, 0 | 1, 0 |
| Settling within 50 ps (µs), static phase error (ps) | 0.192, −2.5 | | 0.240, 24.6 | 0.192, 4.2 |
| Step agreement with the model (%) | 15.03 | | 5.63 | 14.95 |
| Power of both rails (mW) | 40.41 | | 55.62 | 40.41 |
| Bench CPU, wall time (s) | 3,442, 3,386 | | 4,958, 4,926 | 3,404, 3,356 |

`make loop CORNER=slow` was run once more on 2026-12-24 at 187e16c, on the ring with the filtered varactor-bias tail and the narrowed window, and locked with the same band and preset (last column). The same bench at fast on that commit (`signoff sim signoff/sscg.toml loop --corner fast --out build/loopd2_fast`) was still in its closed run when these lines were written, so it has no column. The first fast run failed in its analysis: its closed run ended 128 ps after the last divider edge, before the next VCO crossing, and the phase analysis needed a crossing on each side of every divider edge it counted. The analysis now leaves out a last pair whose divider edge falls in the run's final VCO period (7edb3e9, with a test in `tests/test_phase.py`), and the rerun locked. No run needed a retry.

The schematic run's chain:

| Run of the chain | Time points | CPU (s), `signoff sim` | CPU (s), CI |
|---|---|---|---|
| `power_on` (250 ns), `wake` (30 ns), `start` (20 ns) | 8,728 | 143 | 153 |
| `band16`, `gain17`, `gain16`, 12 ns each | 5,491 | 88 | 123 |
| `closed`, 540 ns | 81,557 | 1,642 | 1,836 |
| whole bench (`timepoints`, `cpu_s`) | 95,776 | 1,874 | 2,111 |

The `sim` column is `signoff sim signoff/sscg.toml loop --corner tt` on 2026-12-22, which shared the machine with CI for its last 25 minutes. The closed run costs about 20 ms of CPU a time point, and the model's fit runs beside it.

## Tools

The project needs these on the machine: ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`, Icarus Verilog 13, Verilator 5, Yosys (with read_slang built in), the OpenROAD flow scripts with the ihp-sg13g2 platform under `$FLOW_HOME`, Python 3.11 with the packages of `requirements.txt` (cocotb and numba among them), and `signoff`, the project's sign-off tool. `signoff run` judges every configuration in `signoff/` against the locked limits, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Getting started

The targets need `PDK_ROOT` set to the folder that holds ihp-sg13g2, and `PYTHON_EXE` set to a Python that imports klayout. A fresh machine installs the Python packages and passes the tests with

    python3 -m pip install -r requirements.txt && make test

and then runs the main job, the whole transistor loop at the typical corner, with

    make loop CORNER=tt

`make loop` prints every figure of the bench, with `step_error_pct` against the model fitted in the same run. Every target checks its arguments and environment before it starts a simulation, and stops with a message that names what is valid: an unknown corner, a `RIPPLE` or `FM` that is not a number in its range, a `PHASES` that is not a count, or a missing kit or Python. The bench targets draw the ring's GDS first when it is missing or older than `layout/ring.py` or `spice/ring.sp`, because every bench that holds the ring simulates its extraction.

`bash .ci/run` does everything CI does: it installs what is missing, builds the modulator's images, checks that Yosys synthesises the logic, runs the tests and the logic's reset test, draws the ring's GDS, and then `signoff run` on every configuration side by side (`signoff/ring.toml`, the ring alone with its own locked limits, and `signoff/sscg.toml`, the whole IP), prints each run's log whole with how long it took, and prints `signoff/pending`. Beside each configuration's report it leaves a record of the run's commit and times (`build/signoff/NAME/run.txt`), from which `make datasheet` builds `doc/datasheet.md`.

| Target | What it does | CPU time of one run |
|---|---|---|
| `make loop CORNER=tt` | whole transistor loop on the extracted ring, prints lock, static phase error, settling time, power and the step agreement with the model (`CORNER` is tt, slow or fast) | 3,099 s at tt (loop6), 3,442 s at slow, 4,958 s at fast |
| `make ring-psr RIPPLE=10m FM=10e6` | phase deviation of the ring and bias for `RIPPLE` volts at `FM` hertz on vcc with vtune held at the lock point and both window levels, the time-domain prediction beside it with the supply gain of each source group (which CI leaves out), the same ripple on vdd, and at tt the ripple at f0, f0/2 and 50 MHz (`RIPPLE` above 0 and up to 125 mV, `FM` from 1 MHz to 3.2 GHz) | 3,577 s at tt |
| `make ring-bands` | band table of the ring at `CORNER` | 9 to 13 min a corner (not rerun here) |
| `make model-fit CORNER=fast` | fits the phase-domain model to the block benches at `CORNER` and prints its parameters, crossover and phase margin | 725 s at fast |
| `make budget` | random-jitter estimate (model) at the slow corner, or at `CORNER` when given, each source's share, and `doc/phase_noise.png` | 1,515 s at slow |
| `make temp-ramp` | the model with the logic over 165 °C up and down in 200 µs each, spread on, loss-of-lock events, fine steps and vtune's range | 529 s at tt |
| `make bist` | the logic's monitor against the model's true mean frequency and depth over `PHASES` prescaler phases (8) | 829 s at tt |
| `make logic` | the logic's reset test in Icarus and its cocotb bench around the model, under Verilator | 140 to 150 s (not rerun here) |
| `make test` | unit tests of the measurement code, the argument checks and the datasheet generator, the modulator's testbench and the logic's reset test | 48 s |
| `make layout CORNER=tt` | draws the ring (`build/layout/ring.gds`, `doc/ring_layout.png`), runs the kit's KLayout DRC and LVS decks and fails on a marker or a mismatch, extracts it with `signoff extract`, prints the wiring capacitance from ibias, nbc and vb to vcc, and prints `ring_bands` at `CORNER` for the extracted ring beside the schematic's | not run here |
| `make layout-gds` | draws `build/layout/ring.gds` only, as CI does before sign-off | under 1 s |
| `make datasheet` | builds `doc/datasheet.md` from the last sign-off of every configuration by `.ci/run`, draws `doc/ring_tuning.png` and `doc/phase_noise.png` again from that run, and stops on a report, spec table, value file or run record that is missing or garbled | a few seconds |

The CPU times are user and system time of the whole target, one run each at commit 965b662 on 2026-12-23, on a machine shared with other runs, with the ring extracted from that commit's layout (before ee19b2b put vss between the bias loops and vcc). They printed:

- `make model-fit CORNER=fast`: Kvco 570.8 MHz/V at the lock point (0.568 V in band 22), pump 68.8 µA, crossover 1.516 MHz and 60.8° of phase margin (model fitted to the schematics and the extracted ring).
- `make temp-ramp`: no loss of lock over both ramps at tt, with 20 fine steps between codes 4 and 16 and vtune from 0.445 to 0.708 V (model).
- `make ring-psr RIPPLE=10m FM=10e6`: 4.123 ps peak-to-peak at tt against a prediction of 4.067 ps, and 0.404 ps for the same ripple on vdd (extracted ring, other blocks schematic). The bench counted 1,061 s of CPU in its 17 ngspice runs, and the rest of the target's 3,577 s (in 1,975 s of wall time) was not traced.
- `make budget`: 6.881 ps rms at slow, an estimate from simulated sensitivities and device noise, with the ring's devices 67.2 % and the shared bias 29.2 % of it (model).
- `make bist`: over eight prescaler phases at tt the monitor's worst errors were 0.00009 % in mean frequency and 0.00316 points in depth (model).

## Release

A release is cut from a commit whose CI ended green, by running the release bars on every configuration after the same build as CI (`make build`, `make layout-gds`):

    signoff run --release signoff/ring.toml
    signoff run --release signoff/sscg.toml

With `--release`, signoff no longer takes the pending list as leave to fail. An item under a pending row fails, `tool:` rows included, so each run must end SIGNOFF PASS. The one exception is a row of the locked limits that carries `out_of_reach` with the records of three different attempts: signoff still measures it and prints it unmet with its figure, marks it as allowed to stand, and ends SIGNOFF OPEN rather than FAIL. A `[[fault]]` with `release = true` runs only in this mode (the project has none). Rows whose key holds no configuration's name are the project's own, and signoff does not read them, so they are cleared by hand before a release.

At commit e3e5aa7, `signoff run --release signoff/ring.toml -j 3` ended SIGNOFF PASS (2026-12-24, after the CI run of that commit; an earlier attempt at the lowest priority beside CI timed out in `ring_bands` after 45 minutes and ended FAIL). `signoff run --release signoff/sscg.toml` was not run, because a whole run takes about 90 minutes, so its release verdict is not known; CI's ordinary run of it ended SIGNOFF PASS with no failed item, and no row of `signoff/pending` names that configuration. The project's own rows on the pending list, which signoff does not read, still stand, so no release is cut yet (table below).

| Rows of `signoff/pending` | At a release | Why |
|---|---|---|
| a row whose locked limit carries `out_of_reach` (none so far) | may stand, printed unmet with its best figure | the specification lets a row that analysis and three recorded attempts show out of reach stay open; the records are added to the locked file, never to the project's copy alone |
| `cold_lock`, on the stretch row `cold_lock_stretch` | may stand | stretch rows (`random_jitter_stretch`, `cold_lock_stretch`) are printed and gate nothing |
| `crossing_divider_top`, `crossing_bias_startup` | may stand | they are cases outside the corners, which the specification asks to be mended and kept as a row, or listed |
| every other row, the project's own included | must be gone | signoff fails them at a release, and the specification cuts no release while a binding row, a figure not yet met or a part not yet built stands |

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, `divchain.sp` and `sscg_top.sp` above them, `logic_drivers.sp` and `behavioural.sp` for benches |
| `rtl/` | the control logic, its modulator, testbenches and co-simulation wrappers |
| `flow/` | the logic's run through the stock OpenROAD flow: its script, configuration, SDC and checks |
| `model/` | the phase-domain model, its fit, its cocotb harness and the noise budget |
| `benches/` | command benches, one script each, run by `signoff` |
| `sscg/` | measurement code of the benches, the supply-rejection tool and the make targets' argument checks |
| `layout/` | the ring's layout script, the DRC marker count, the CDL writer for the kit's LVS deck, the bias lines' coupling to vcc and the schematic-against-extracted band table |
| `tests/` | unit tests, the logic bench's cases in `tests/logic/`, test inputs in `tests/cases/`, fault patches in `tests/faults/` |
| `doc/` | design notes, the design review table, the register map, the supply-rejection note, plots, and the datasheet's generator (`make_datasheet.py`) |
| `signoff/` | the two configurations, their locked limits and the pending list |
