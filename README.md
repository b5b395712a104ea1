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

- **CI**: `signoff run signoff/sscg.toml` in a fresh clone of commit d15900b on 2026-12-21, on the blocks as committed now. That run did not pass: its `loop` stopped at the power-on (see below), and the figures quoted are those of the benches that had finished.
- **sim**: `signoff sim signoff/sscg.toml BENCH --corner CORNER` on 2026-12-21, one run a corner (with `--samples 5` for the mismatch lines), on the blocks as committed now. The `ring_psr` lines marked sim are from the bench as committed now, which spans one ripple period (`doc/supply_rejection.md`).

`signoff/pending` lists each row and part that is not met or not built yet, with its reason.

| Figure | Limit | tt | slow | fast | Bench | Run |
|---|---|---|---|---|---|---|
| Lowest band frequency (GHz) | ≤ 2.8 | 2.161 | 1.750 | 2.675 | `ring_bands` | CI |
| Highest band frequency (GHz) | ≥ 3.2 | 4.909 | 3.897 | 6.124 | `ring_bands` | CI |
| Band overlap (%) | ≥ 3.0 | 4.33 | 3.90 | 4.66 | `ring_bands` | CI |
| Sign of df/dvtune in every band, Kvco near 3 GHz (MHz/V) | positive | +1, 459 | +1, 472 | +1, 445 | `ring_bands` | CI |
| Supply deviation, 10 mV at 10 MHz on vcc, over one ripple period (ps pk-pk) | ≤ 6 | 1.43 | 4.95 | | `ring_psr` | sim |
| The same over two ripple periods, as the bench measured before (ps pk-pk) | ≤ 6 | 1.41 | 4.73 | 3.64 | `ring_psr` | CI |
| The same, five mismatch samples at tt, two ripple periods (ps pk-pk) | ≤ 6 | 1.29 to 2.31 | | | `ring_psr` | CI |
| The same on vdd alone, code bits on vdd, one ripple period (ps pk-pk) | ≤ 6 | 0.33 | 0.38 | | `ring_psr` | sim |
| The same over two ripple periods (ps pk-pk) | ≤ 6 | 0.39 | 0.46 | 0.36 | `ring_psr` | CI |
| Reference spur, Kvco and lock point measured in the run (dBc) | ≤ −32 | −90.9 | −88.7 | −94.0 | `pump_spur` | CI |
| Kvco at the lock point of the band nearest 3.0 GHz (MHz/V) | | 618 | 452 | 500 | `pump_spur` | CI |
| The spur at tt, five mismatch samples (dBc) | ≤ −32 | −87.4, −98.8, −91.1, −85.3, −94.2 | | | `pump_spur` | CI |
| Spur with 10 mV at 125 MHz on vdd (dBc) | ≤ −32 | −72.4 | −74.5 | −72.7 | `pump_spur` | CI |
| Crossover (MHz) and phase margin (°) from measured Kvco and pump current | ≥ 50° | 1.57, 60.9 | 1.12, 61.5 | 1.46, 61.3 | `pump_spur` | CI |
| Pump current (µA) and up/down mismatch over 0.35 to 0.80 V (%) | < 3 % | 65.7, 1.16 | 60.0, 1.47 | 72.4, 1.32 | `pump_check` | sim |
| Dump recovery after a 5 ns one-sided pulse (ns) | | 3.4 | 5.0 | 2.1 | `pump_check` | sim |
| Parked pump's output current (nA) | | 0.020 | 1.78 | 0.043 | `pump_check` | sim |
| Output swing at 3.2 GHz, smaller side (mV) | ≥ 250 | 406 | 402 | 416 | `outbuf` | CI |
| Prescaler count errors at 3.0, 3.2 GHz and the ring's top | 0 | 0 | 0 | 0 | `prescaler` | CI |
| Ring top measured in the divider and prescaler benches (GHz) | | 6.04 | 4.74 | 7.54 | `divider` | CI |
| Divider count errors, modulus sequence through modreg, 3.0, 3.2 GHz and top | 0 | 0 | 0 | 0 | `divider` | CI |
| Smallest P window margin (ps) | ≥ 0 | 720 | 935 | 518 | `divider` | CI |
| Bias start-up after a 2 ns ramp, worst supply order (ns) | ≤ 150 | 76 | 134 | 95 | `bias_check` | sim |
| Bias started on every one of five mismatch samples and three supply orders | 1 | 1 | 1 | 1 | `bias_check` | CI at tt, sim at slow and fast |
| Bias output change with vcc, up to 10 MHz (%/V) | < 1 | 0.76 | 0.75 | 0.81 | `bias_check` | sim |
| Random jitter, 100 kHz to 62.5 MHz, spread off (ps rms, estimate) | ≤ 20 | 6.98 | 8.30 | 5.71 | `model` (model) | CI |
| Spread depth (%) | 0.45 to 0.55 | 0.5013 | 0.5015 | 0.5012 | `model` (model) | CI |
| Loss-of-lock events over 165 °C in 200 µs, both ways | 0 | 0 | 0 | 0 | `model` (model) | CI |
| Monitor: mean frequency error (%), depth error (points) | ±0.05 | 0.00009, 0.0009 | 0.00009, 0.0015 | 0.00009, 0.0007 | `model` (model) | CI (fast: sim) |
| Cold lock, band search included (µs) | ≤ 15 stretch | 15.66 | 15.66 | 14.63 | `model` (model) | CI |
| Crossover (MHz) and phase margin (°) from the fitted Kvco and pump gain | | 1.49, 60.8 | 1.29, 61.1 | 1.61, 60.4 | `model` (model) | CI |
| Settling run locked (behavioural ring and dividers fitted at the corner, the rest transistors) | 1 | 1 | 1 | 1 | `settle` | CI |
| Largest difference of the model's and the settling run's phase-step responses (%) | ≤ 20 | 8.99 | 8.57 | 11.05 | `settle` | CI |
| Output bits unknown after reset (Icarus) | 0 | 0 | | | `logic` | CI |
| Failed checks of the logic bench around the model | 0 | 0 | | | `logic` | CI |

The random jitter is an estimate from simulated sensitivities and device noise (`.noise` at the pump's, the filter's and the ring's bias points, an impulse sensitivity function from 24 charge kicks in one transient, and the modulator's shaped quantization noise), each shaped by the loop; `doc/notes/noise.md` gives the method and each source's share, and `doc/phase_noise.png` the spectra by source at slow. The ring's own devices and its varactor bias path make up about 95 % of it. The ten-cycle transistor run (`benches/cycles.py`) is now the `cycles` bench of `signoff/sscg.toml`. On the 800 ns power-on it counted every modulus right and gave a correction of the right sign at tt (`signoff sim`, 2026-12-21, schematic: count_errors 0, correction_ok 1, 822 s of CPU), while at slow and fast its power-on stopped with "timestep too small" as the bias's start-up drove its outputs, so `lock_count` and `lock_correction` stay on the pending list.

Each block's shortest bench was run once outside CI at four crossings of the corners (ss at −40 °C, ff at 125 °C with low supplies, and each process with the other corner's passives), on the schematic, in `doc/notes/crossings.md`. Every row held there except two, which the pending list holds: the divider chain miscounts at the ring's top (5.5 to 6.0 GHz) at ss with −40 °C and at ss with fast passives, though it counts right at 3.0 and 3.2 GHz, and the bias starts in 157 to 167 ns, over its 150 ns, at ff with slow passives and −40 °C.

The review's findings and how each is covered are in `doc/design_review.rst`.

## The whole loop on transistors

The `loop` bench runs every analog block on transistors, with the modulator in co-simulation at N = 23.94, at the typical corner, as a chain of short ngspice runs that restart from saved states (`doc/notes/loop.md`). Both supplies ramp from zero with the ring enabled, the ring starts in the first restart, the bench measures the loaded ring in the preset band and its neighbour and presets the filter at the lock point of the nearer band, then closes the loop with the first reference edge placed for a phase error of 250 ps against the modulator's own pattern. `locked` is 1 when the phase error, with the modulator's pattern removed, has settled within 50 ps over the last 32 reference cycles with no drift, and every divider cycle of that window counted its commanded modulus.

The loop has not locked on the blocks as committed now. Three runs of `signoff sim signoff/sscg.toml loop --corner tt` were made on 2026-12-21 (schematic, `doc/notes/loop.md`):

| Run | Power-on | Result |
|---|---|---|
| 1 | 800 ns | ran through; `locked` 0, `step_error_pct` 21.81, phase error from 642 ps to about 1.19 ns and still creeping, 3085 s of CPU and 91,708 time points |
| 2 | 800 ns, `vq` set to vdd when the ring starts | ran through; `locked` 0, `step_error_pct` 22.16, the same course, 2680 s of CPU and 91,712 time points |
| 3 | 2.5 µs | the closed run stopped at 317 ns with "timestep too small", named on an npn of the bench's post-divider load |

In runs 1 and 2 the ring, at a given vtune, slowed by 10 MHz over the 500 ns of the closed run, and the loop followed that ramp about 550 ps behind. A 3 µs power-on that wrote the bias's nodes showed the cause: the bias's output mirrors settle through their gate filter with a time constant of about 0.7 µs, so after 800 ns the ring's reference `vmid` and its varactor bias were still moving. The bench now powers on for 2.5 µs, which settles them, and its closed run then met the numerical stop of run 3. Both runs that ran through placed the band, gain and preset as intended: band 17 kept (3.019 GHz at vmid against 2.948 GHz in band 18), about 608 MHz/V, and 2.993 GHz before closure, 0.016 % from 23.94 × 125 MHz. `lock_typical`, `power` and `step_agreement_typical` are on the pending list.

The last whole run that locked was on the previous revision of the blocks (commit 8149c62: 100 µA pump, vref from a vdd divider, the earlier bias start-up), `make loop CORNER=tt` on 2026-12-21, schematic. From 641 ps at the first reference edge, the phase error settled within 50 ps in 0.168 µs (21 reference cycles), and over the last 32 cycles it held a static phase error of 41.1 ps with every divider cycle counted right. Both rails drew 42.97 mW in that window.

| Run of the chain (commit 8149c62) | Time points | Elapsed in ngspice (s) |
|---|---|---|
| `power_on`, 800 ns, gear at most 250 ps | 3,394 | 99 |
| `start`, 20 ns, 50 steps a VCO cycle | 3,040 | 195 |
| `band18` and `gain17`, 12 ns each, side by side | 1,830 each | 80 and 82 |
| `closed`, 538 ns | 81,553 | 2,844 |
| whole bench (`timepoints`, and `cpu_s` as CPU time) | 91,647 | 3,280 CPU |

The model's fit now runs beside the closed run instead of after it, and `ring_psr` now spans one ripple period and makes its runs at f0, f0/2 and 50 MHz at tt only (794 s of CPU at tt and 716 s at slow, against 2232 s and 2259 s before), so the loop starts earlier in CI and ends sooner.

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
