# bias

The reference is a Banba cell on vcc. An error amplifier holds the two core nodes equal, one over a single npn13G2 and one over R1 and eight of them, and each node has R2 to ground. Each core branch then carries VT ln 8 / R1 + Vbe / R2, about 35 % PTAT and 65 % CTAT, which leaves only the curvature over temperature. The amplifier drives an nmos into a diode-connected pmos, so the mirror gate line `g` is referred to vcc. The outputs copy it through a 50 kOhm, 5 pF filter that is also referred to vcc, and every mirror is cascoded from a gate line `gc` that hangs from vcc through a diode with 5 pF beside it. `en` low pulls both gate lines to vcc and the amplifier output to ground.

Start-up has to finish within 150 ns of a 2 ns power-on ramp. A 0.1 pF capacitor from the enable line kicks the start-up node `su` high as vcc or `en` comes up, and `su` then pulls `g` and `gc` down and the amplifier output up until the core carries current. The filtered line `go` cannot follow through 50 kOhm in time, so a copy of the gate driver at twice the current drives it through a switch (`xmfb`) while the timer node `sfb` is low. `sfb` ramps up on about 1 µA once `su` has fallen, opens the switch and is latched at vcc 0.25 to 0.7 µs after power-on (fast to slow). The switch sits in its own well tied to the copy's output, because at ss and -40 °C the body effect kept it from conducting.

The absolute current follows the rppd sheet resistance, so it moves by about ±10 % between the resistor corners. The blocks that take it must be sized for that range.

## Results

Schematic, measured by `bias_check` at each corner (outputs into their loads, i_ring held at 0.8 V).

| Figure | tt | slow | fast |
|---|---|---|---|
| i_ring at 0.8 V (µA) | 50.0 | 45.6 | 55.2 |
| \|dI/I\|/dVcc at 10 MHz (%/V) | 0.70 | 0.65 | 0.74 |
| worst \|dI/I\|/dVcc from 10 Hz to 10 MHz (%/V) | 0.70 | 0.73 | 0.74 |
| departure over 0.4 V to vcc − 0.7 V (%) | 0.11 | 0.14 | 0.09 |
| worst output with en low (µA) | 9e-7 | 4e-4 | 7e-7 |
| start-up, 1 µs ramps, worst of three supply orders (µs after the last ramp starts) | 1.04 | 1.17 | 1.03 |
| start-up, 2 ns ramps, worst of three supply orders (ns after the last ramp ends) | 130 | 136 | 115 |
| power (mW) | 1.57 | 1.36 | 1.82 |

Start-up counts until i_ring stays within 2 % of its operating-point value. With 2 ns ramps the orders are both supplies together and either one 50 ns ahead.

Operating points at -40, 0, 27, 60, 90 and 125 °C on the schematic, outside sign-off, stay within ±0.3 % of the 27 °C current at each process corner (tt 49.8 to 50.0 µA). `bias_check` was also run with the crossing headers (schematic). At ff, 125 °C, vcc 2.375 V it gives 55.2 µA, 0.74 %/V worst supply gain and 71 ns start-up after a 2 ns ramp. At ss, -40 °C, vcc 2.375 V it gives 45.5 µA, 0.76 %/V and 182 ns, which is over the 150 ns that tt, slow and fast meet.

Mismatch is not simulated yet. The receiving blocks' own filters are not counted in the supply gain.

## Design failures

**Cascodes starved by their own bias.** The first cascode bias sank its current through an npn driven from the core node `x`. That gave a second stable state at tt with `gc` at 1.6 V, the cascodes starved and 34 µA per output. The sink now copies `g` through a pmos and an nmos mirror, so a starved core pulls `gc` down, and the start-up also pulls `gc` low.

**Start-up stalled near both npn branches off.** A start-up that only pulled `g` through an `en`-gated series device left the core near x = 0.5 V, where both branches are almost pure R2 and the amplifier sees almost no difference. The output reached only 17 µA at tt and 7 µA at slow 5 µs after the vcc ramp started. The start-up now pulls `g` and `gc` down and pushes the amplifier output up, so the loop comes to its point from above in about 1 µs.

**Filter resistor coupled to ground.** With its body on vss, the gate-line resistor's own capacitance to the substrate made the output ripple 1.7 µA/V at 10 MHz. It is drawn over an n-well tied to vcc (body terminal on vcc), which brings it to 0.7 µA/V.

**Cascode gate line rippled.** With 150 fF from `gc` to vcc, the cascodes' gate-drain capacitance to the pins held `gc` at 13 % of the vcc ripple at 10 MHz. Together with the resistor above, the output moved 4.6 %/V. The line now has 5 pF to vcc and the cascodes are 6 µm wide per unit, because their drain capacitance carries the ripple straight to the pin.

**Filter too slow to start.** 200 kOhm with about 8 pF on the output gate line gave a 1.7 µs time constant, and the outputs were still 28 % low 4 µs after vcc was up. 50 kOhm settles in time and keeps the supply gain under 0.82 %/V, with its peak moved to about 1 MHz.

**Temperature slope.** A 45 % PTAT share, from the textbook -2 mV/K for Vbe, gave +590 ppm/K at the fast corner. The kit's Vbe falls more slowly at these current densities, and 35 % (R1 = 24.3 squares, R2 = 172 squares) leaves ±0.3 %.

**Transient stopped on the vcc ramp.** With a 10 ns step ceiling, trap integration stopped on an npn's thermal node while vcc ramped. The start-up bench uses a 2 ns ceiling.

**Start-up too slow for a fast power-on.** With both supplies ramped in 2 ns the outputs were still off 110 ns later and took about 1.8 µs to settle at tt. The 1 µA pull-up needed 60 ns to raise `su`, the 12 µA cascode bias needed hundreds of ns to pull the 5 pF on `gc` down, and `go` followed `g` only through 50 kOhm and 7 pF. `su` now gets a capacitive kick with stronger pull-downs behind it, the cascode bias runs at 24 µA, the amplifier's compensation is 0.5 pF, and a driver copy holds `go` at `g` until the core has settled.

**Filter bypass raised the supply gain.** The first bypass left its switch gate on a timer node that had only a weak pull-up to vcc, and an extra pull-down on `go` added junction capacitance to ground. A few fF from `go` to a node that does not follow vcc gave 1.1 %/V at 10 MHz. The timer node is now latched at vcc and `go` carries no start-up device of its own.

**No operating point at ff, 125 °C, vcc 2.375 V.** An operating point at this crossing stopped with "timestep too small" on Q1. The point is unique (DC sweeps of vcc up and down and nodesets from the off state all reach the same 55.2 µA solution), and the message comes from ngspice's last fallback, the transient operating point, in which the kit npn13G2's self-heating node turns NaN above about 90 °C, even for one diode-connected device. The bias npns dissipate under 10 µW, so their self-heating is off (`selft=0`). Note that a forced transient operating point (gmin and source stepping disabled) still fails on this cell at every corner, because it steps the supplies from zero, so a deck that depends on that fallback must ramp its supplies instead.
