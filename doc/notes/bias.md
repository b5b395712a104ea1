# bias

The reference is a Banba cell on vcc. An error amplifier holds the two core nodes equal, one over a single npn13G2 and one over R1 and eight of them, and each node has R2 to ground. Each core branch then carries VT ln 8 / R1 + Vbe / R2, about 35 % PTAT and 65 % CTAT, which leaves only the curvature over temperature. The amplifier drives an nmos into a diode-connected pmos, so the mirror gate line `g` is referred to vcc. The outputs copy it through a 50 kOhm, 5 pF filter that is also referred to vcc, and every mirror is cascoded from a gate line `gc` that hangs from vcc through a diode with 5 pF beside it. `en` low pulls both gate lines to vcc and the amplifier output to ground.

The absolute current follows the rppd sheet resistance, so it moves by about ±10 % between the resistor corners. The blocks that take it must be sized for that range.

## Results

Schematic, measured by `bias_check` at each corner (outputs into their loads, i_ring held at 0.8 V).

| Figure | tt | slow | fast |
|---|---|---|---|
| i_ring at 0.8 V (µA) | 50.0 | 45.5 | 55.2 |
| \|dI/I\|/dVcc at 10 MHz (%/V) | 0.60 | 0.59 | 0.64 |
| worst \|dI/I\|/dVcc from 10 Hz to 10 MHz (%/V) | 0.69 | 0.81 | 0.64 |
| departure over 0.4 V to vcc − 0.7 V (%) | 0.12 | 0.15 | 0.09 |
| worst output with en low (µA) | 1e-6 | 4e-4 | 1e-6 |
| start-up, worst of three supply orders (µs after the last ramp starts) | 2.8 | 3.1 | 2.5 |
| power (mW) | 1.41 | 1.22 | 1.64 |

Operating points at -40, 0, 27, 60, 90 and 125 °C on the schematic, outside sign-off, stay within ±0.3 % of the 27 °C current at each process corner (tt 49.8 to 50.0 µA). Start-up from all three supply orders and the supply gain were also run at the crossings (ss at -40 °C, ff at 125 °C with vcc 2.375 V, ss with vcc 2.625 V): every case starts, and the worst gain up to 10 MHz is 0.76 %/V.

Mismatch is not simulated yet. The receiving blocks' own filters are not counted in the supply gain.

## Design failures

**Cascodes starved by their own bias.** The first cascode bias sank its current through an npn driven from the core node `x`. That gave a second stable state at tt with `gc` at 1.6 V, the cascodes starved and 34 µA per output. The sink now copies `g` through a pmos and an nmos mirror, so a starved core pulls `gc` down, and the start-up also pulls `gc` low.

**Start-up stalled near both npn branches off.** A start-up that only pulled `g` through an `en`-gated series device left the core near x = 0.5 V, where both branches are almost pure R2 and the amplifier sees almost no difference. The output reached only 17 µA at tt and 7 µA at slow 5 µs after the vcc ramp started. The start-up now pulls `g` and `gc` down and pushes the amplifier output up, so the loop comes to its point from above in about 1 µs.

**Filter resistor coupled to ground.** With its body on vss, the gate-line resistor's own capacitance to the substrate made the output ripple 1.7 µA/V at 10 MHz. It is drawn over an n-well tied to vcc (body terminal on vcc), which brings it to 0.7 µA/V.

**Cascode gate line rippled.** With 150 fF from `gc` to vcc, the cascodes' gate-drain capacitance to the pins held `gc` at 13 % of the vcc ripple at 10 MHz. Together with the resistor above, the output moved 4.6 %/V. The line now has 5 pF to vcc and the cascodes are 6 µm wide per unit, because their drain capacitance carries the ripple straight to the pin.

**Filter too slow to start.** 200 kOhm with about 8 pF on the output gate line gave a 1.7 µs time constant, and the outputs were still 28 % low 4 µs after vcc was up. 50 kOhm settles in time and keeps the supply gain under 0.82 %/V, with its peak moved to about 1 MHz.

**Temperature slope.** A 45 % PTAT share, from the textbook -2 mV/K for Vbe, gave +590 ppm/K at the fast corner. The kit's Vbe falls more slowly at these current densities, and 35 % (R1 = 24.3 squares, R2 = 172 squares) leaves ±0.3 %.

**Transient stopped on the vcc ramp.** With a 10 ns step ceiling, trap integration stopped on an npn's thermal node while vcc ramped. The start-up bench uses a 2 ns ceiling.
