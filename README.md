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

Every analog block is a hand-written SPICE subcircuit in `spice/`, one block a file, with estimated wire loads and junction areas. `spice/sscg_top.sp` wires them together. The modulator is synthesisable SystemVerilog in `rtl/` and runs inside ngspice through d_cosim and Icarus in the loop run. The rest of the logic, the phase-domain model and the ring layout are not built yet (see `signoff/pending`).

## Results

Every figure below comes from a schematic simulation on the kit's models: no layout is extracted yet, and no figure comes from a model. The column "Run" names the run that printed it:

- **CI**: `signoff run signoff/sscg.toml` (and `signoff/ring.toml` for the ring's own configuration) in a fresh clone on 2026-12-21, on the blocks as they are committed now. The CI log prints every figure of each later run.
- **loop**: `make loop CORNER=tt`, that is `signoff sim signoff/sscg.toml loop --corner tt`, on 2026-12-21, on the blocks and bench as committed now.
- **sim**: `signoff sim signoff/sscg.toml BENCH` on 2026-12-21 at every corner (`bias_check` and `pump_check` have no row, so `signoff run` does not run them).

`signoff/pending` lists each row and part that is not met or not built yet, with its reason.

| Figure | Limit | tt | slow | fast | Bench | Run |
|---|---|---|---|---|---|---|
| Lowest band frequency (GHz) | ≤ 2.8 | 2.160 | 1.755 | 2.663 | `ring_bands` | CI |
| Highest band frequency (GHz) | ≥ 3.2 | 4.906 | 3.907 | 6.102 | `ring_bands` | CI |
| Band overlap (%) | ≥ 3.0 | 4.31 | 3.65 | 4.85 | `ring_bands` | CI |
| Sign of df/dvtune in every band, Kvco near 3 GHz (MHz/V) | positive | +1, 456 | +1, 457 | +1, 455 | `ring_bands` | CI |
| Supply deviation, 10 mV at 10 MHz on vcc (ps pk-pk) | ≤ 6 | 1.35 | 5.01 | 3.59 | `ring_psr` | CI |
| The same, five mismatch samples at tt (ps pk-pk) | ≤ 6 | 1.13 to 2.30 | | | `ring_psr` | CI |
| Time-domain prediction of that deviation (ps pk-pk) | | 1.59 | 5.05 | 3.79 | `ring_psr` | CI |
| Deviation with ripple at f0, measured and predicted (ps pk-pk) | | 0.19, 0.005 | 0.16, 0.001 | 0.19, 0.004 | `ring_psr` | CI |
| Varactor bias path's share of the supply gain (%) | | 47.3 | 51.9 | 44.6 | `ring_psr` | CI |
| Reference spur with Kvco 400 MHz/V (dBc) | ≤ −32 | −88.7 | −85.6 | −92.0 | `pump_spur` | CI |
| The same, mismatch samples 1 and 2 at tt (dBc; samples 3 to 5 stop) | ≤ −32 | −87.2, −75.5 | | | `pump_spur` | CI |
| Pump up/down mismatch over 0.35 to 0.80 V (%) | < 3 | 0.71 | 1.13 | 0.83 | `pump_check` | sim |
| Parked pump's output current (nA) | | 0.006 | 0.9 | 21,300 | `pump_check` | sim |
| Output swing at 3.2 GHz, smaller side (mV) | ≥ 250 | 403 | 398 | 413 | `outbuf` | CI |
| Prescaler count errors at 3.0, 3.2 and 7.5 GHz | 0 | 0 | 0 | 0 | `prescaler` | CI |
| Divider count errors, modulus sequence through modreg | 0 | 2 at 3.0 GHz, then stops | stops | stops | `divider` | CI |
| Bias start-up after a 2 ns ramp of both supplies (ns) | ≤ 150 | 130 | 136 | 115 | `bias_check` | sim |
| Bias output change with vcc, up to 10 MHz (%/V) | < 1 | 0.70 | 0.73 | 0.74 | `bias_check` | sim |
| Whole loop locked (1 = settled and every count right) | = 1 | 1 | | | `loop` | loop |
| Power of both rails, locked window (mW) | ≤ 70 | 42.97 | | | `loop` | loop |
| Settling time of the phase error from closure (µs) | | 0.168 | | | `loop` | loop |
| Static phase error over the last window (ps) | | 41.1 | | | `loop` | loop |

The time-domain prediction tracks the transient within 1 to 18 %, and both show the null at f0, where the cycle-to-cycle jitter falls to about 2 fs against 0.4 to 0.8 ps at f0/2 (`ring_psr` prints both). The reference spur is computed with a fixed Kvco of 400 MHz/V, not with the ring's gain measured in the same run as the specification asks; the loop measures 586 MHz/V on the loaded ring at its lock point. The divider bench counts 22 for 23 and 26 for 27 in its 3.0 GHz sequence at tt, stops in its 3.2 GHz sequence, and stops at its first operating point at slow and fast, while the loop, driving the same chain from the ring, counts every modulus from 20 to 27 right. The parked pump's 21 µA at fast is an open fault of the pump (`doc/notes/pump.md`). `doc/supply_rejection.md` explains the supply-rejection method and the split by source.

The review's findings R1, R2 and R8 are covered by these runs: the sign of the ring's gain by `ring_bands` (`kvco_sign` +1 over every band at every corner) and by the `loop` run's gain probe on the loaded ring; the varactor bias path's share of the supply deviation by `ring_psr` (`varactor_share_pct` above); and the loop's CPU time by the `loop` run below. `doc/design_review.rst` holds every finding with its coverage.

## The whole loop on transistors

The `loop` bench runs every analog block on transistors, with the modulator in co-simulation at N = 23.94, at the typical corner, as a chain of short ngspice runs that restart from saved states (`doc/notes/loop.md`). Both supplies ramp from zero with the ring enabled, the ring starts in the first restart, the bench measures the loaded ring in the preset band and its neighbour and presets the filter at the lock point of the nearer band, then closes the loop with the first reference edge placed for a phase error of 250 ps against the modulator's own pattern. `locked` is 1 when the phase error, with the modulator's pattern removed, has settled within 50 ps over the last 32 reference cycles with no drift, and every divider cycle of that window counted its commanded modulus.

The run of 2026-12-21 (`loop`, schematic, tt) locks. The loaded ring ran at 2.9959 GHz in band 17 at vmid and at 2.9257 GHz in band 18, so band 17 was kept; a level 70 mV lower gave 586 MHz/V, and the filter was preset at 0.5692 V, where the ring ran at 2.9928 GHz before closure, 0.011 % from 23.94 × 125 MHz. From 641 ps at the first reference edge (the edge is placed for 250 ps on average over the modulator's pattern), the phase error settled within 50 ps in 0.168 µs (21 reference cycles), and over the last 32 cycles it held a static phase error of 41.1 ps, every divider cycle counted its modulus, vtune stood at 0.5693 V and neither window flag was set. Both rails drew 42.97 mW in that window.

| Run of the chain | Time points | Elapsed in ngspice (s) |
|---|---|---|
| `power_on`, 800 ns, gear at most 250 ps | 3,394 | 99 |
| `start`, 20 ns, 50 steps a VCO cycle | 3,040 | 195 |
| `band18` and `gain17`, 12 ns each, side by side | 1,830 each | 80 and 82 |
| `closed`, 538 ns | 81,553 | 2,844 |
| whole bench (`timepoints`, and `cpu_s` as CPU time) | 91,647 | 3,280 CPU |

The bench took 54 minutes of wall time on an otherwise idle machine; its `minutes` is 90 for a loaded one. In CI it starts only when the benches of the earlier rows free a core.

## Tools

The project needs these on the machine: ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`, Icarus Verilog 13, Yosys, Python 3.11, and `signoff`, the project's sign-off tool. `signoff run` judges every configuration in `signoff/` against the locked limits, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Getting started

Two commands set a fresh machine up. The first runs the main job, the whole transistor loop at the typical corner, and the second passes the tests:

    python3 -m pip install -r requirements.txt && make loop CORNER=tt
    python3 -m pip install -r requirements.txt && make test

`make loop` prints every figure of the bench and judges its rows; it exits non-zero while `step_agreement_typical` has no figure (the phase-domain model that gives `step_error_pct` is not built yet, see `signoff/pending`).

`bash .ci/run` does everything CI does: it installs what is missing, builds the modulator, runs the tests and then `signoff run` on every configuration side by side (`signoff/ring.toml`, the ring alone with its own locked limits, and `signoff/sscg.toml`, the whole IP), prints each run's log whole with how long it took, and prints `signoff/pending`.

| Target | What it does |
|---|---|
| `make loop CORNER=tt` | whole transistor loop, prints lock, static phase error and power (`CORNER` is tt, slow or fast) |
| `make ring-psr RIPPLE=10m FM=10e6` | phase deviation of the ring for a sinusoid on vcc, with the time-domain prediction beside it |
| `make ring-bands` | band table of the ring at `CORNER` |
| `make test` | unit tests of the measurement code and the modulator's testbench |

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, `divchain.sp` and `sscg_top.sp` above them, `logic_drivers.sp` and `behavioural.sp` for benches |
| `rtl/` | the modulator and its testbench |
| `benches/` | command benches, one script each, run by `signoff` |
| `sscg/` | measurement code of the benches and the supply-rejection tool |
| `tests/` | unit tests, test inputs in `tests/cases/`, fault patches in `tests/faults/` |
| `doc/` | design notes, the design review table and the supply-rejection note |
| `signoff/` | the two configurations, their locked limits and the pending list |
