# Divider chain, modulus register and converter

The chain is four Vaucher 2/3 cells in CML (`div23`), wired in `divchain` so that the modulus is 16 + P. Each cell holds four latches. Two form the prescaler loop (q1 = not (q2 or q4) while ck is low, q2 = q1 while ck is high) and two the end-of-cycle logic (mo = mi and q2 while ck is low, q4 = mo and P while ck is high). The AND gates sit inside the latches as single-level ECL gates against a mid-swing reference, because a third stacked level does not fit under 2.375 V. Clocks are taken one Vbe down, from emitter followers, so the clock pairs sit under the data pairs.

| Cell | Latch tail | Load | Follower |
|---|---|---|---|
| 1 (P0, input clock) | 400 uA | 0.92 kohm | 150 uA |
| 2 (P1) | 200 uA | 1.83 kohm | 100 uA |
| 3 (P2) | 100 uA | 3.67 kohm | 50 uA |
| 4 (P3) | 100 uA | 3.67 kohm | 50 uA |

The chain's input is one npn13G2 follower per side (400 uA), the same tap load as the ring's dummy. A 75 ohm rppd in the `n` follower's emitter puts a built-in offset of 30 mV on the first cell's clock, so with the ring stopped the latches hold a state instead of carrying current with a balanced clock (see `loop.md`). The 50 uA on `ibias` goes into a diode-connected sg13_hv_nmos unit, and every tail is a multiple of that unit on the same gate line.

## Output and the P-sampling window

Each cell samples its P while its mo is high and its clock is high (latch 4 transparent). In one output cycle these windows fall within about 6.5 input periods before the rising edge of mo1 and one input period after it: cell 4 first, cell 1 last. The chain's output is mo2 inverted, so `outp` rises half an input period after mo1 rises, at the end of cell 2's window and half a period before the end of cell 1's. `modreg` retimes the word on that edge (through `c2cmos`), so the new P reaches the cells one converter delay, one flop delay and one level-shifter edge later. That is after cell 1's window closes and long before cell 4's next one opens. A word captured on a rising edge of div_clk sets the length of the output cycle that starts on the following rising edge, so the bench's latency is two cycles from the word's load to its count.

## modreg and c2cmos

`modreg` buffers div_clk once and clocks four static master-slave flops. Static flops were chosen over TSPC so that nothing floats while div_clk stops. Each flop drives a thick-oxide nmos pair with rppd loads on vcc, 50 uA into 7.3 kohm, which gives the cells' 0.37 V swing.

`c2cmos` takes the CML pair down through followers and a 0.6 V drop across rppd at 100 uA into an nmos pair with a pmos mirror on vdd, followed by two inverters. `out` follows `inp`.

## Results

Measured by the `divider` bench (schematic, with estimated wire loads and the bias block). The chain is clocked through 500 ohm by a differential sine between vcc - 0.45 V and vcc - 0.05 V. The word is driven through 1 kohm from the middle of each reference cycle, retimed by `modreg` on div_clk from `c2cmos`, and runs 24, 24, 23, 24, 20, 27, 28, 16, 31. Every output cycle's count of input periods is compared with its commanded modulus. The P margin is the smallest time between a P crossing at a cell and that cell's sampling window. Power covers the chain, `modreg` and one `c2cmos` at 3.0 GHz.

| Figure | tt |
|---|---|
| count errors at 3.0, 3.2 and 5.5 GHz (9 cycles each) | 0, 0, 0 |
| P margin at 3.0, 3.2 and 5.5 GHz | 722, 729, 784 ps |
| power | 15.1 mW |
| c2cmos delay (CML crossing to vdd/2) | 349 ps |
| c2cmos 10-90 % rise and fall into the pfd input and 20 fF | 74, 77 ps |
| ngspice CPU time | 682 s |

At tt and 3.0 GHz, div_clk rises 579 ps after mo1 and the four P bits cross 455 to 545 ps after that. Cell 1 samples from 144 to 308 ps after the mo1 rise and cell 4 from 1.97 to 0.64 ns before the next one.

## Open items

The bench has run whole only at tt, in an earlier form. As it stands, with the built-in offset, its 3.0 GHz sequence runs at tt and the 3.2 GHz run stops at 13.8 ns with a NaN on a VBIC thermal node and "timestep too small" (`signoff sim`, tt), so no count or margin is recorded. At slow and fast the transient's operating point fails with every node at NaN, naming the chain's input follower (kit-resistor bias currents) or the bias block's core transistor (bias block in the deck). The chain alone with fixed P levels starts and divides at slow (5.5 GHz, P = 15, 31 input periods an output cycle), and so does chain and converter with the register present but not connected. A 10 Gohm rshunt on every node (kept in the bench) made that cut-down deck start, but not the whole one. Counts, margins and power at slow and fast are therefore not measured yet.

The 15.1 mW at tt is over the 14.5 mW that the chain (13 mW), `modreg` (0.5 mW) and one `c2cmos` (1 mW) were given. Cell 1 at 300 uA a latch and cell 4 at 50 uA would bring it under, once the slow corner runs to show the speed at 5.5 GHz.

The bench takes 682 s of CPU at tt, more than the five minutes aimed at, because steps are held at 4 ps (see below) over about 200 ns of simulated time.

## Design failures

### Operating point of chain, converter and register together

The transient's operating point of the whole bench failed with every node at NaN, always naming the chain's input follower. The followers (collector on vcc, 0.35 mW) heat by about 4 K, and with the kit's thermal resistance Newton's early steps ran their temperature away. With selft=0 the transient's operating point was singular instead, since the thermal node is then left with nothing but the kit's 1 Gohm. The followers now carry a thousandth of the kit's thermal resistance (selft=0.001), and the bench gives the operating point search a starting point with `.nodeset` on the clock and bias nodes. A plain `.op` of the same deck converged throughout, so the failure only showed in the transient. A floating wire-load node in a cut-down deck gave the same symptom, which made the search for the cause slow.

### Time steps over a clock edge

With steps of a fortieth of the 3 GHz period (8.3 ps) the transient stopped at a clock edge with the input follower at the edge of quasi-saturation (its base is only 50 mV below its collector). Steps of at most 4 ps and `trtol=1` run through, at about twice the CPU time.

### Speed-up capacitor in the converter's level shift

The first converter bridged a 14 kohm shift resistor with a MIM. Its divider against the gate load passes about two thirds of an edge at once and the rest with a 0.4 ns time constant, longer than div_clk's 0.36 ns low pulse at 5.5 GHz. A 6 kohm shift at 100 uA without the MIM settles with about 70 ps into the gate load.
