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

Every figure below comes from a schematic simulation on the kit's models (no layout is extracted yet, and no figure comes from a model), printed by the named bench through `signoff sim` or `signoff run`. The blocks were still changing while some benches ran, and the CI log prints every figure of the last `signoff run` on the committed design. `signoff/pending` lists each row and part that is not met or not built yet, with its reason.

| Figure | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Lowest band frequency (GHz) | ≤ 2.8 | 2.160 | 1.755 | 2.663 | `ring_bands` |
| Highest band frequency (GHz) | ≥ 3.2 | 4.906 | 3.907 | 6.102 | `ring_bands` |
| Band overlap (%) | ≥ 3.0 | 4.31 | 3.65 | 4.85 | `ring_bands` |
| Sign of df/dvtune in every band, Kvco near 3 GHz (MHz/V) | positive | +1, 457 | +1, 457 | +1, 455 | `ring_bands` |
| Supply deviation, 10 mV at 10 MHz on vcc (ps pk-pk) | ≤ 6 | 1.35 | 5.01 | 3.59 | `ring_psr` |
| Supply deviation, five mismatch samples at tt (ps pk-pk) | ≤ 6 | 1.13 to 2.30 | | | `ring_psr` |
| Time-domain prediction, previous ring revision (ps) | | 0.87 against 0.86 | 6.30 against 6.71 | 3.09 against 2.73 | `ring_psr` |
| Varactor bias path's share of the supply gain, previous revision (%) | | 49 | 53 | 46 | `ring_psr` |
| Reference spur with Kvco 400 MHz/V (dBc) | ≤ −32 | −88.7 | −85.6 | −92.0 | `pump_spur` |
| The same, mismatch samples 1 and 2 at tt (dBc; samples 3 to 5 stop) | ≤ −32 | −87.2, −75.5 | | | `pump_spur` |
| Pump up/down mismatch over 0.35 to 0.80 V (%) | < 3 | 0.71 | 1.13 | 0.83 | `pump_check` |
| Output swing at 3.2 GHz, smaller side (mV) | ≥ 250 | 403 | 398 | 413 | `outbuf` |
| Prescaler count errors at 3.0, 3.2 and 7.5 GHz | 0 | 0 | 0 | 0 | `prescaler` |
| Divider count errors, modulus sequence through modreg | 0 | 0 * | no run | no run | `divider` |
| P change to sampling window, smallest margin (ps) | > 0 | 722 * | no run | no run | `divider` |
| Bias start-up after a 2 ns ramp of both supplies (ns) | ≤ 150 | 130 | 136 | 115 | `bias_check` |
| Bias output change with vcc, up to 10 MHz (%/V) | < 1 | 0.70 | 0.73 | 0.74 | `bias_check` |

The figures marked * come from an earlier form of the `divider` bench; the bench as committed stops at its operating point (NaN) at every corner. The reference spur is computed with a fixed Kvco of 400 MHz/V, not with the ring's gain measured in the same run as the specification asks; `ring_bands` measures about 457 MHz/V, which would raise the spur by about 1.2 dB. The varactor bias follows vcc by 0.92, which balances its supply push against the loads' at every corner (with full tracking the row was missed at slow, 6.71 ps). `doc/supply_rejection.md` explains the method and the split by source.

## The whole loop on transistors

The `loop` bench runs every analog block on transistors, with the modulator in co-simulation at N = 23.94, at the typical corner. Both supplies ramp from zero in 2 ns and the filter is preset at the ring's lock point. The modulator is held in reset and the pump parked until the divider edges are periodic, then the first reference edge is placed 1 ns after a divider edge and the pump and the modulator are released. `locked` is 1 when the phase error, with the modulator's own pattern removed, has settled within 50 ps and every divider cycle of the last 32 counted its commanded modulus.

The loop does not lock yet: its transient stops at 89 ns, as the bias comes up and the ring starts, with "timestep too small" on a ring transistor, so no lock, settling time, power or CPU time of a locked run is recorded. `doc/notes/loop.md` keeps each attempt to start it and what stopped it. The behavioural loop of `benches/loop_behavioural.sp` (behavioural ring, divider, detector and pump, the kit's filter, the modulator in co-simulation) locks at tt: from a filter preset at the lock point it settles within 50 ps in 0.44 µs (55 reference cycles) with a static phase error of 2.3 ps, in 232 s of CPU and about 370,000 time points.

## Tools

The project needs these on the machine: ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`, Icarus Verilog 13, Yosys, Python 3.11, and `signoff`, the project's sign-off tool. `signoff run` judges every configuration in `signoff/` against the locked limits, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Getting started

Two commands set a fresh machine up. The first runs the main job, the whole transistor loop at the typical corner, and the second passes the tests:

    python3 -m pip install -r requirements.txt && make loop CORNER=tt
    python3 -m pip install -r requirements.txt && make test

`bash .ci/run` does everything CI does: it installs what is missing, builds the modulator, runs the tests and then `signoff run` on every configuration, and prints `signoff/pending`.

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
| `signoff/` | the configuration, the locked limits and the pending list |
