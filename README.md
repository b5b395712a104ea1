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

Every figure below comes from a schematic simulation (no layout is extracted yet) on the kit's models, printed by the named bench through `signoff sim` or `signoff run`. No figure comes from a model.

| Figure | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Lowest band frequency (GHz) | ≤ 2.8 | 2.160 | 1.754 | 2.664 | `ring_bands` |
| Highest band frequency (GHz) | ≥ 3.2 | 4.906 | 3.906 | 6.105 | `ring_bands` |
| Band overlap (%) | ≥ 3.0 | 4.34 | 3.73 | 4.83 | `ring_bands` |
| Kvco near 3 GHz (MHz/V) | positive | +457 | +462 | +454 | `ring_bands` |
| Supply deviation, 10 mV at 10 MHz on vcc (ps pk-pk) | ≤ 6 | 0.86 | see CI | 2.73 | `ring_psr` |
| Reference spur with Kvco 400 MHz/V (dBc) | ≤ −32 | −88.7 | −85.6 | −92.0 | `pump_spur` |
| Pump up/down mismatch over 0.35 to 0.80 V (%) | < 3 | 0.71 | 1.13 | 0.83 | `pump_check` |
| Output swing at 3.2 GHz (mV) | ≥ 250 | 403 | 397 | 413 | `outbuf` |
| Prescaler count errors at 3.0, 3.2 and 5.5 GHz | 0 | 0 | 0 | 0 | `prescaler` |
| Divider count errors, modulus sequence through modreg | 0 | 0 | no run | no run | `divider` |
| Bias start-up after a 2 ns ramp (ns) | ≤ 150 | 130 | 136 | 115 | `bias_check` |
| Whole transistor loop locked | 1 | see below | | | `loop` |

The whole-loop figures (lock, settling time, static phase error, power, CPU time and time points) are in the next section. The CI log prints every figure of the last `signoff run`, and `signoff/pending` lists each row and part that is not met or not built yet, with its reason.

## The whole loop on transistors

The `loop` bench runs every analog block on transistors with the modulator in co-simulation at N = 23.94, at the typical corner. One power-on run ramps both supplies from zero with the ring disabled, and its final node voltages become the initial conditions of the later runs. Two short runs with the pump parked measure the ring at two vtune levels, so the filter can be preset at the lock point. The closed-loop run then holds the modulator in reset until the divider edges are periodic, places the first reference edge 1 ns after a divider edge, releases the pump and the modulator, and runs a fixed number of reference cycles. `locked` is 1 when the phase error, with the modulator's own pattern removed, has settled within 50 ps and every divider cycle of the last 32 counted its commanded modulus.

| Figure | tt | Run |
|---|---|---|
| locked | pending CI | `loop` |
| Settling time (µs) | pending CI | `loop` |
| Static phase error (ps) | pending CI | `loop` |
| Power, both rails, locked (mW) | pending CI | `loop` |
| ngspice CPU time (s) and time points | pending CI | `loop` |

## Tools

The project needs these on the machine: ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`, Icarus Verilog 13, Yosys, Python 3.11, and `signoff`, the project's sign-off tool. `signoff run` judges every configuration in `signoff/` against the locked limits, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Getting started

Two commands set a fresh machine up. The first runs the main job, the whole transistor loop at the typical corner (about an hour of one core), and the second passes the tests:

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
