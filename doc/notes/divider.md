# Divider chain, modulus register and converter

The chain is four Vaucher 2/3 cells in CML (`div23`), wired in `divchain` so that the modulus is 16 + P. Each cell holds four latches. Two form the prescaler loop (q1 = not (q2 or q4) while ck is low, q2 = q1 while ck is high) and two the end-of-cycle logic (mo = mi and q2 while ck is low, q4 = mo and P while ck is high). The AND gates sit inside the latches as single-level ECL gates against a mid-swing reference, because a third stacked level does not fit under 2.375 V. Clocks are taken one Vbe down, from emitter followers, so the clock pairs sit under the data pairs.

| Cell | Latch tail | Load | Follower |
|---|---|---|---|---|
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

Measured by the `divider` bench (schematic, with estimated wire loads and the bias block). The supplies first ramp from zero at coarse steps with gear (300 ns, clock held, word at 24), and every run starts from that state. The chain is then clocked through the tap's own 470 Ω (rppd) by trapezoid edges. At 3.0 and 3.2 GHz these swing between vcc − 0.45 V and vcc − 0.05 V with 40 ps edges. The third clock is the ring's own top at the corner, measured in the same bench run: the ring with its bias and `vwin`, every coarse bit off, fine at mid code and vtune at 0.80 V, with followers on its three taps, restarted from its power-on state. The chain is clocked at that frequency with the tap's measured high and low levels and edges of 0.3 of a period, as the tap is close to a sine there. The word is driven through 1 kΩ from the middle of each reference cycle, retimed by `modreg` on div_clk from `c2cmos`, and runs 24, 24, 23, 24, 20, 27, 28, 16, 31. Every output cycle's count of input periods is compared with its commanded modulus. The P margin is the smallest time between a P crossing at a cell and that cell's sampling window. Power covers the chain, `modreg` and one `c2cmos` at 3.0 GHz.

| Figure | tt | slow | fast |
|---|---|---|---|
| ring top (`top_ghz`), tap 2 levels | 6.037 GHz, 2.140 to 2.453 V | 4.737 GHz, 2.015 to 2.329 V | 7.544 GHz, 2.266 to 2.574 V |
| count errors at 3.0 GHz, 3.2 GHz and the top (9 cycles each) | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| P margin at 3.0 GHz, 3.2 GHz and the top | 720, 727, 753 ps | 1009, 1022, 935 ps | 518, 525, 562 ps |
| power at 3.0 GHz | 14.93 mW | 12.77 mW | 17.63 mW |
| c2cmos delay (CML crossing to vdd/2) at 3.0 GHz | 351 ps | 446 ps | 278 ps |
| c2cmos 10-90 % rise and fall into the pfd input and 20 fF | 78, 89 ps | 107, 124 ps | 69, 87 ps |
| ngspice CPU time (two simulations at a time) | 1084 s | 1042 s | 1207 s |

These are `signoff sim ... divider` runs on the schematic, one a corner.

The smallest margin is cell 1's, whose window closes shortly before P0 changes: in an earlier tt run of this bench (trap in the chain's runs), at 3.0 GHz, the four cells gave 718, 871, 1158 and 1732 ps (cells 1 to 4), and at fast, read from the bench's own 3.0 GHz waveforms, 518, 664, 971 and 1575 ps.

The chain divides the ring's fast top of 7.54 GHz with every modulus of the sequence (16 to 31) right, so it was not changed. How far above the top it would still count was not measured.

The 14.9 mW at tt is over the 14.5 mW that the chain (13 mW), `modreg` (0.5 mW) and one `c2cmos` (1 mW) were given. Cell 1 at 300 uA a latch and cell 4 at 50 uA would bring it under, but that has not been run against the fast corner's top.

The bench takes 17 to 20 CPU minutes a corner, well over the few minutes aimed at. Nearly all of it is the three sequences at 50 steps an input period. Coarser steps are not an option: a fortieth of the 3 GHz period (8.3 ps) stopped an earlier form of this bench at a clock edge, with the input follower at the edge of quasi-saturation, and 8.4 ps stopped the whole top (see `loop.md`). A power-on or clocked run that stops is tried once more at finer steps (50 ps, or 100 steps a period), which only the crossings in `crossings.md` have needed.

## Design failures

### Operating point of chain, converter and register together

The transient's operating point of the whole bench failed with every node at NaN, always naming the chain's input follower. The followers (collector on vcc, 0.35 mW) heat by about 4 K, and with the kit's thermal resistance Newton's early steps ran their temperature away. With selft=0 the transient's operating point was singular instead, since the thermal node is then left with nothing but the kit's 1 Gohm. The followers now carry a thousandth of the kit's thermal resistance (selft=0.001), and the bench gives the operating point search a starting point with `.nodeset` on the clock and bias nodes. A plain `.op` of the same deck converged throughout, so the failure only showed in the transient. A floating wire-load node in a cut-down deck gave the same symptom, which made the search for the cause slow.

### Bench start from an operating point search (R17)

The bench used to start every run from the transient's operating point, with `.nodeset` hints. That search is not reliable for the chain, register, converter and bias together. At slow and fast it ended with every node at NaN. At tt it logged "The temperature limiting function received NaN" on a VBIC thermal node on the way, and with the word held at 23 it found no operating point at all ("timestep too small" in the transient operating point). The ring with the chain at fast failed the same way. The run that did start at tt counted 22 for 23 and 26 for 27 at 3.0 GHz, so cell 1 never added its extra period while P0 was set, although P0 was settled 7 ns before cell 1's next window. That run's operating point was physical (every thermal node within 4 K of ambient), and the miscount was not traced further, because the same chain counts every modulus right from a defined start, in the loop and in the bench as it is now.

The bench now reaches its operating point the way the chip does. Supplies, clock levels and word levels ramp from zero in 10 ns, with gear at 0.25 ns steps, and the bias, chain and register settle for 300 ns. Every later run restarts from that state (`.ic` on every node that no bench source drives, since KLU cannot take an `.ic` on a source's node), and runs at 50 steps an input period with gear and KLU. Trap (`xmu=0.49`, as in the loop) ran the 3.0 GHz sequence and the top at tt, but stopped the 3.2 GHz sequence at 73 ns with "timestep too small" on a converter follower, after the log had reported a NaN on a VBIC thermal node. The chain's clock comes from a source, so gear's damping costs nothing in the counts. The ring's own run keeps trap, which holds its frequency. With a 2 ns ramp the power-on once stopped at fast at 1.1 ns on a converter follower, and with the clock source's levels held at their final value while vcc ramped it stopped at slow at 42 ns on the chain's input follower (its base then sat above its collector). Both ran through once everything ramped together over 10 ns. A failed power-on is tried once more with a 25 ns ramp.

### Top frequency

The bench used to count at a fixed 5.5 GHz, well below the 7.27 GHz that `ring_bands` gives at fast. It now measures the ring's top in the same run. Driven by the ring itself, the sequence at the top had not finished after 20 minutes at fast (7 CPU minutes, on a shared machine), because the ring's 16 varactor and bank nodes add to every step. The ring therefore runs alone for 8 ns after its restart, and the chain is clocked by edges at the ring's measured frequency and tap levels. At fast the ring with a real chain on tap 2 ran at 7.21 GHz and counted 24, 24 at the top. With one follower per side as the chain's input, it runs at 7.52 GHz, so the bench's top is slightly above what the chain sees in the loop.

### Speed-up capacitor in the converter's level shift

The first converter bridged a 14 kohm shift resistor with a MIM. Its divider against the gate load passes about two thirds of an edge at once and the rest with a 0.4 ns time constant, longer than div_clk's 0.36 ns low pulse at 5.5 GHz. A 6 kohm shift at 100 uA without the MIM settles with about 70 ps into the gate load.
