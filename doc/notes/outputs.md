# Prescaler and output buffer

Both blocks are npn13G2 CML on vcc and take the 50 µA from `bias` into a diode-connected sg13_hv_nmos of two 25 µA units. Every tail and follower sink is a multiple of that unit (w = 2 µm, l = 0.5 µm), so the currents below scale with the bias current, which moves by about ±10 % over the corners. The `ibias` pin sits at 0.83 V (fast) to 0.97 V (slow). Each block loads its ring tap with one npn13G2 emitter follower per side.

## Prescaler

Five master-slave divide-by-2 stages divide the p3/n3 tap by 32. A latch is a track pair and a cross-coupled hold pair above a clock pair, all npn13G2 with Nx = 1, with rppd loads and an hv nmos tail. A follower pair between stages shifts each output down one Vbe to clock the lower tier of the next stage. The output `op`/`on` is the last slave's output at vcc levels, for the `c2cmos` converter.

| Stage | Clock at 5.5 GHz in | Tail per latch | Load | Swing | Follower ahead of it |
|---|---|---|---|---|---|
| 1 | 5.5 GHz | 0.30 mA | 1.0 kΩ | 300 mV | 0.20 mA a side (tap load) |
| 2 | 2.75 GHz | 0.25 mA | 1.2 kΩ | 300 mV | 0.10 mA a side |
| 3 | 1.4 GHz | 0.15 mA | 2.0 kΩ | 300 mV | 0.05 mA a side |
| 4, 5 | 0.7, 0.35 GHz | 0.10 mA | 3.0 kΩ | 300 mV | 0.05 mA a side |

## Output buffer

The p1/n1 tap drives a follower pair (0.4 mA a side) and then one differential pair of npn13G2 with Nx = 2 at 2.4 mA, into 170 Ω rppd loads (w = 4 µm). That gives 400 mV single-ended and a time constant of about 22 ps into the 100 fF and latch input of the post-divider.

The prescaler's input followers carry a built-in offset: a 150 Ω rppd in the `n` follower's emitter drops 30 mV at 0.2 mA, so with the ring stopped the first stage holds a state instead of running free near 8.5 GHz (see `loop.md`). The three count runs of `prescaler` still give 0 errors at every corner with it (schematic, `signoff sim`).

## Testbenches

Both benches drive the tap through a 500 Ω rppd from a trapezoid between vcc − 0.45 V and vcc − 0.05 V with 40 ps edges, take `ibias` from the `bias` block (its other outputs into diode loads), and power the block under test from its own source. `outbuf` loads each side with 100 fF of cap_cmim and the data pair of a CML latch at about 0.4 mA. `prescaler` loads the output with the input stage of the `c2cmos` converter, one npn13G2 follower per side at about 100 µA.

The prescaler run starts from a preset count (`.ic` on every latch output), so it needs no settling period, and counts four output periods at 3.0 GHz, 3.2 GHz and the top frequency (7.5 GHz unless `TOP_GHZ` is set, above the 7.27 GHz that `ring_bands` reports at fast). The first toggle of a stage out of the DC state is a few picoseconds slower than later ones. The input edges are therefore counted between points moved by a common amount from the output edges, so that they fall midway between input edges. A slipped or extra input cycle still shows, and a late first edge does not cost a count.

## Results

Schematic, from `signoff sim` of each bench at each corner.

| Figure | tt | slow | fast |
|---|---|---|---|
| `outbuf.swing_mv` at 3.2 GHz | 402.7 | 397.2 | 413.2 |
| `outbuf.swing_mv_3g0` | 402.6 | 398.1 | 413.0 |
| `outbuf.duty_pct` | 49.75 | 49.78 | 49.72 |
| `outbuf.power_mw` | 7.92 | 6.78 | 9.39 |
| `prescaler.count_errors` (3.0, 3.2 and 5.5 GHz, the earlier top) | 0 | 0 | 0 |
| `prescaler.power_mw` at 3.0 GHz | 6.93 | 5.93 | 8.21 |

Outside sign-off, the prescaler bench was also run by hand at higher top frequencies. It still counts 32 at 12 GHz at the slow corner, at 10 GHz at the fast corner, and at 10 GHz with ss models at -40 °C and vcc = 2.375 V. At that slow and cold crossing the output buffer swings 373 mV. With ff models at 125 °C and vcc = 2.375 V the `bias` operating point does not converge in the buffer bench, so both blocks were run there with a kit-resistor current instead. The buffer swings 395 mV, and the prescaler counts 32 in every period at 3.0, 3.2 and 5.5 GHz.

## Design failures

**First cut over the power budget.** With stage 1 at 0.4 mA a latch and 0.3 mA followers on the tap, the prescaler drew 8.1 mW at tt against its 7 mW budget. The slow corner still counted at 9 GHz, so both were cut (0.3 mA and 0.2 mA), which gives 6.9 mW with the count still right at 12 GHz at the slow corner.

**Prescaler bench over its CPU time.** With the `bias` block in the deck the three runs took 4 minutes of CPU at tt, because the bias block takes about 40 % of each time step. The runs now start from a preset count instead of settling for one output period, and step at 40 points an input cycle, which is enough to count.

**A count lost to the first toggle.** The first preset started every stage one edge from the output's carry. At 10 GHz (ss, -40 °C) the first output edge then came more than an input period late and the first period counted 31, probably because a latch leaving the DC state starts from its full regenerated swing. The preset now lets stages 1 to 3 toggle before the first output edge, which leaves the first edge 0.02 to 0.12 input periods late, and the count is centred between input edges as described above.

**Preset start with the converter in the deck.** With the `c2cmos` block as the load, the operating point under `.ic` failed at the fast corner with either solver (a VBIC thermal node went to NaN), while the same deck without `.ic`, or with a plain follower pair as the load, converges. The bench now loads the prescaler with the follower pair that forms the converter's input.

**Operating point with KLU.** With the bias block in the deck, the buffer bench's operating point failed at the slow corner under KLU (time step too small at the input follower), while the default solver converges. The buffer bench uses the default solver, which costs nothing at its size. The prescaler bench tries KLU first, which is about a quarter faster, and repeats a failed run once with the default solver.

**Models not loaded.** A bench run from a shell whose `PDK` variable named another kit read the OSDI models from the wrong path and found no rppd model. The benches now set `PDK=ihp-sg13g2` for ngspice.

With the top raised to 7.5 GHz, `prescaler` at fast counts 32 in every period (0 errors, schematic).
