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

Every analog block is a hand-written SPICE subcircuit in `spice/`, one block a file, with estimated wire loads and junction areas. `spice/sscg_top.sp` wires them together. The control logic is synthesisable SystemVerilog in `rtl/` with `sscg_ctrl` as its top (`doc/registers.md` has the register map); its modulator runs inside ngspice through d_cosim and Icarus in the transistor loop runs. `model/` is the phase-domain model in numba, fitted at each corner to short block benches, which runs the RTL itself under Verilator and cocotb and carries the noise budget. The ring is drawn by `layout/ring.py` (`make layout`, `doc/notes/layout.md`). Its layout is not yet part of the sign-off, and no bench runs on its extraction yet (see `signoff/pending`).

## Results

Figures come from the schematic on the kit's models, except where the Bench column names the model: no layout is extracted yet. The column "Run" names the run that printed each figure:

- **CI**: `.ci/run` in a fresh clone of commit d7e9082 on 2026-12-22 with `../shared` beside it, which ran `signoff run signoff/sscg.toml -j 7` beside `signoff run signoff/ring.toml -j 1`. Both configurations ended SIGNOFF OPEN, with every failed item on the pending list, and CI passed.
- **sim**: `signoff sim signoff/sscg.toml BENCH --corner CORNER` on 2026-12-21 or 2026-12-22, one run a corner, on blocks unchanged since.

CI took 3339 s (55.7 minutes) in all, of which `signoff/sscg.toml` 3305 s (its faults' reruns included) and `signoff/ring.toml` 755 s, with at most 10 ngspice processes at a time on the 8 cores (for its first six minutes a settling run of `signoff sim` shared the machine). The typical loop takes about 40 minutes of that, and the faults' reruns start only once it has ended. `signoff/pending` lists each row and part that is not met or not built yet, with its reason.

| Figure | Limit | tt | slow | fast | Bench | Run |
|---|---|---|---|---|---|---|
| Whole transistor loop locked from its preset with a 642 ps phase error | 1 | 1 | | | `loop` | CI |
| Power of both rails in the locked window (mW) | ≤ 70 | 47.22 | | | `loop` | CI |
| Settling time within 50 ps (µs), static phase error (ps) | | 0.208, 24.2 | | | `loop` | CI |
| Largest difference of the model's and the loop's phase-step responses (%) | ≤ 20 | 3.43 | | | `loop` against `model` | CI |
| Ten cycles on transistors: divider count errors | 0 | 0 | 0 | 0 | `cycles` | CI |
| Ten cycles on transistors: correction of the right sign | 1 | 1 | 1 | 1 | `cycles` | CI |
| Settling run locked (behavioural ring and dividers fitted at the corner, the rest transistors) | 1 | 1 | 1 | 1 | `settle` | CI |
| Largest difference of the model's and the settling run's phase-step responses (%) | ≤ 20 | 11.74 | 12.33 | 14.82 | `settle` | CI |
| Lowest band frequency (GHz) | ≤ 2.8 | 2.161 | 1.750 | 2.675 | `ring_bands` | CI |
| Highest band frequency (GHz) | ≥ 3.2 | 4.909 | 3.897 | 6.124 | `ring_bands` | CI |
| Band overlap (%) | ≥ 3.0 | 4.33 | 3.90 | 4.66 | `ring_bands` | CI |
| Sign of df/dvtune in every band, Kvco near 3 GHz (MHz/V) | positive | +1, 459 | +1, 472 | +1, 445 | `ring_bands` | CI |
| Supply deviation, 10 mV at 10 MHz on vcc (ps pk-pk) | ≤ 6 | 1.43 | 4.95 | 3.68 | `ring_psr` | CI |
| The same, five mismatch samples at tt (ps pk-pk) | ≤ 6 | 1.33 to 2.31 | | | `ring_psr` | CI |
| The same, five mismatch samples at slow and fast (ps pk-pk) | ≤ 6 | | 4.22 to 5.39 | 3.42 to 4.35 | `ring_psr` | sim (`doc/notes/supply_mismatch.md`) |
| The same on vdd alone, code bits on vdd (ps pk-pk) | ≤ 6 | 0.33 | 0.38 | 0.30 | `ring_psr` | CI |
| Reference spur, Kvco and lock point measured in the run (dBc) | ≤ −32 | −90.9 | −88.7 | −94.0 | `pump_spur` | CI |
| Kvco at the lock point of the band nearest 3.0 GHz (MHz/V) | | 618 | 452 | 500 | `pump_spur` | CI |
| The spur at tt, five mismatch samples (dBc) | ≤ −32 | −98.8 to −85.3 | | | `pump_spur` | CI |
| Spur with 10 mV at 125 MHz on vdd (dBc) | ≤ −32 | −72.4 | −74.5 | −72.7 | `pump_spur` | CI |
| Crossover (MHz) and phase margin (°) from measured Kvco and pump current | ≥ 50° | 1.57, 60.9 | 1.12, 61.5 | 1.46, 61.3 | `pump_spur` | CI |
| Pump current (µA) and up/down mismatch over 0.35 to 0.80 V (%) | < 3 % | 65.7, 1.16 | 60.0, 1.47 | 72.4, 1.32 | `pump_check` | sim |
| Dump recovery after a 5 ns one-sided pulse (ns) | | 3.4 | 5.0 | 2.1 | `pump_check` | sim |
| Output swing at 3.2 GHz, smaller side (mV) | ≥ 250 | 406 | 402 | 416 | `outbuf` | CI |
| Prescaler count errors at 3.0, 3.2 GHz and the ring's top | 0 | 0 | 0 | 0 | `prescaler` | CI |
| Ring top, clocking the divider chain through its limiter (GHz) | | 5.92 | 4.67 | 7.36 | `divider` | CI |
| Divider count errors at 3.0, 3.2 GHz and the top, modulus sequence through modreg, odd moduli included | 0 | 0 | 0 | 0 | `divider` | CI |
| Smallest P window margin (ps) | ≥ 0 | 712 | 959 | 511 | `divider` | CI |
| Divider chain, limiter, modreg and one c2cmos at 3.0 GHz (mW) | | 18.8 | 16.1 | 22.2 | `divider` | CI |
| Bias start-up after a 2 ns ramp, worst supply order (ns) | ≤ 150 | 76 | 134 | 95 | `bias_check` | sim |
| Bias started on every one of five mismatch samples and three supply orders | 1 | 1 | | | `bias_check` | CI |
| Random jitter, 100 kHz to 62.5 MHz, spread off (ps rms, estimate) | ≤ 20 | 5.58 | 7.72 | 4.95 | `model` (model) | CI |
| Spread depth (%) | 0.45 to 0.55 | 0.5013 | 0.5017 | 0.5014 | `model` (model) | CI |
| Loss-of-lock events over 165 °C in 200 µs, both ways, and from a hot start | 0 | 0 | 0 (hot start: 0, fine codes 16 to 29) | 0 | `model` (model) | CI |
| Monitor: mean frequency error (%), depth error (points) | ±0.05 | 0.00009, 0.0010 | 0.00009, 0.0007 | 0.00009, 0.0017 | `model` (model) | CI |
| Cold lock, band search included (µs) | ≤ 15 stretch | 15.66 | 15.66 | 14.63 | `model` (model) | CI |
| The fit's Kvco at the lock point (MHz/V), crossover (MHz) and phase margin (°) | | 617, 1.51, 60.7 | 463, 1.08, 61.0 | 489, 1.32, 61.3 | `model` (model) | CI |
| Output bits unknown after reset (Icarus) | 0 | 0 | | | `logic` | CI |
| Failed checks of the logic bench around the model | 0 | 0 | | | `logic` | CI |

The random jitter is an estimate from simulated sensitivities and device noise (`.noise` at the pump's, the filter's and the ring's bias points, one frequency-noise source for the bias devices that every ring stage shares, an impulse sensitivity function from 32 charge kicks in one transient, and the modulator's shaped quantization noise), each shaped by the loop. `doc/notes/noise.md` gives the method and each source's share, and `doc/phase_noise.png` the spectra by source. The ring stages' own devices make up two thirds to four fifths of it and the shared bias 13 to 34 %.

The settling runs take their length from the model's own settling at the corner (225, 257 and 225 reference cycles at tt, slow and fast), because the loop's zero leaves a slow tail after a 1 ns step (`doc/notes/settle.md`). The ten-cycle runs start from the bias's operating point, as the whole loop does, and every divider cycle counts its modulus at every corner, the first cell clocked through the limiter that the divider chain now has ahead of it (`doc/notes/divider.md`).

Each block's shortest bench was run once outside CI at four crossings of the corners (ss at −40 °C, ff at 125 °C with low supplies, and each process with the other corner's passives), on the schematic, in `doc/notes/crossings.md`. Every row held there except two, which the pending list holds: at ss with −40 °C the divider chain miscounts at the ring's top (5.40 GHz), though it counts right at 3.0 and 3.2 GHz, and the bias starts in 157 to 167 ns, over its 150 ns, at ff with slow passives and −40 °C.

The review's findings and how each is covered are in `doc/design_review.rst`.

## The whole loop on transistors

The `loop` bench runs every analog block on transistors, with the modulator in co-simulation at N = 23.94, at the typical corner, as a chain of short ngspice runs that restart from saved states (`doc/notes/loop.md`). The supplies ramp with the bias disabled, the bias, window ladder, preset filter and ring take their operating point in a deck of their own, and a 30 ns wake run starts the ring and the other blocks. The bench then measures the loaded ring in the preset band and its neighbour, presets the filter at the lock point of the nearer band, and closes the loop with the first reference edge placed for a phase error of 250 ps against the modulator's own pattern. `locked` is 1 when the phase error, with the modulator's pattern removed, has settled within 50 ps over the last 32 reference cycles with no drift, and every divider cycle of that window counted its commanded modulus. A run that stops on "timestep too small" is retried from the same saved state with a 3 % shorter step, at most twice, and the bench prints `retries`.

In the CI run the loop kept band 16 (3.0155 GHz at vmid against 2.9491 GHz in band 17), measured 598 MHz/V, and ran 0.028 % fast before closure. From 642 ps at the first reference edge it settled within 50 ps in 0.208 µs, held a static phase error of 24.2 ps with every divider cycle counted right, and drew 47.22 mW from both rails. The model, fitted at tt beside the closed run and started from the run's measured state, follows the run's phase error within 3.43 % of the step. No run needed a retry.

| Run of the chain | Time points | CPU (s), `signoff sim` | CPU (s), CI |
|---|---|---|---|
| `power_on` (250 ns), `wake` (30 ns), `start` (20 ns) | 8,728 | 143 | 153 |
| `band16`, `gain17`, `gain16`, 12 ns each | 5,491 | 88 | 123 |
| `closed`, 540 ns | 81,557 | 1,642 | 1,836 |
| whole bench (`timepoints`, `cpu_s`) | 95,776 | 1,874 | 2,111 |

The `sim` column is `signoff sim signoff/sscg.toml loop --corner tt` on 2026-12-22, which shared the machine with CI for its last 25 minutes. The closed run costs about 20 ms of CPU a time point, and the model's fit runs beside it.

## Tools

The project needs these on the machine: ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`, Icarus Verilog 13, Verilator 5, Yosys (with read_slang built in), Python 3.11 with the packages of `requirements.txt` (cocotb and numba among them), and `signoff`, the project's sign-off tool. `signoff run` judges every configuration in `signoff/` against the locked limits, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Getting started

Two commands set a fresh machine up. The first runs the main job, the whole transistor loop at the typical corner, and the second passes the tests:

    python3 -m pip install -r requirements.txt && make loop CORNER=tt
    python3 -m pip install -r requirements.txt && make test

`make loop` prints every figure of the bench, with `step_error_pct` against the model fitted in the same run, and judges its rows.

`bash .ci/run` does everything CI does: it installs what is missing, builds the modulator's images, checks that Yosys synthesises the logic, runs the tests and the logic's reset test and then `signoff run` on every configuration side by side (`signoff/ring.toml`, the ring alone with its own locked limits, and `signoff/sscg.toml`, the whole IP), prints each run's log whole with how long it took, and prints `signoff/pending`.

| Target | What it does |
|---|---|
| `make loop CORNER=tt` | whole transistor loop, prints lock, static phase error and power (`CORNER` is tt, slow or fast) |
| `make ring-psr RIPPLE=10m FM=10e6` | phase deviation of the ring for a sinusoid on vcc, with the time-domain prediction beside it |
| `make ring-bands` | band table of the ring at `CORNER` |
| `make model-fit CORNER=fast` | fits the phase-domain model to the block benches at `CORNER` and prints its parameters |
| `make budget` | random-jitter estimate (model) at the slow corner, each source's share, and `doc/phase_noise.png` |
| `make temp-ramp` | the model with the logic over 165 °C up and down in 200 µs each, spread on, loss-of-lock events counted |
| `make bist` | the logic's monitor against the model's true mean frequency and depth over several prescaler phases |
| `make logic` | the logic's reset test in Icarus and its cocotb bench around the model, under Verilator |
| `make test` | unit tests of the measurement code, the modulator's testbench and the logic's reset test |

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, `divchain.sp` and `sscg_top.sp` above them, `logic_drivers.sp` and `behavioural.sp` for benches |
| `rtl/` | the control logic, its modulator, testbenches and co-simulation wrappers |
| `model/` | the phase-domain model, its fit, its cocotb harness and the noise budget |
| `benches/` | command benches, one script each, run by `signoff` |
| `sscg/` | measurement code of the benches and the supply-rejection tool |
| `tests/` | unit tests, the logic bench's cases in `tests/logic/`, test inputs in `tests/cases/`, fault patches in `tests/faults/` |
| `doc/` | design notes, the design review table, the register map, the supply-rejection note and plots |
| `signoff/` | the two configurations, their locked limits and the pending list |
