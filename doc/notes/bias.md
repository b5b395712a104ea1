# bias

The reference is a Banba cell on vcc. An error amplifier holds the two core nodes equal, one over a single npn13G2 and one over R1 and eight of them, and each node has R2 to ground. Each core branch then carries VT ln 8 / R1 + Vbe / R2, about 35 % PTAT and 65 % CTAT, which leaves only the curvature over temperature. The amplifier drives an nmos into a diode-connected pmos, so the mirror gate line `g` is referred to vcc. The outputs copy it through a 50 kOhm, 5 pF filter that is also referred to vcc, and every mirror is cascoded from a gate line `gc` that hangs from vcc through a diode with 5 pF beside it. `en` low pulls both gate lines to vcc and the amplifier output to ground.

Start-up has to finish within 150 ns of a 2 ns power-on ramp. A 0.1 pF capacitor from the enable line kicks the start-up node `su` high as vcc or `en` comes up, and `su` then pulls `g` and `gc` down and the amplifier output up until the core carries current. The filtered line `go` cannot follow through 50 kOhm in time, so a copy of the gate driver at three times the current drives it through a switch (`xmfb`) while the timer node `sfb` is low. `sfb` ramps up on about 1 µA once `su` has fallen, turns the switch off and is latched at vcc by an inverter that trips near 1.4 V, 0.37 µs (fast) to 0.97 µs (slow) after power-on (0.58 µs at tt, in hand runs of the bench's start-up deck). The switch sits in its own well tied to the copy's output, because at ss and -40 °C the body effect kept it from conducting.

While the switch is on, the outputs carry the copy's error against the real driver, and after it opens that error decays through the filter in about 0.4 µs. The driver pair is therefore long (12/3 µm against 36/3 µm), which holds the error to about 1.5 % on the worst of the dice in the tables below (sample 1 at fast). The latch trips above the switch's turn-off level, so the switch's channel charge flows back to the copy and only its overlap capacitance kicks `go` (about 0.3 %).

The absolute current follows the rppd sheet resistance, so it moves by about ±10 % between the resistor corners. The blocks that take it must be sized for that range.

## Results

Schematic, measured by `bias_check` at each corner without mismatch (outputs into their loads, i_ring held at 0.8 V).

| Figure | tt | slow | fast |
|---|---|---|---|
| i_ring at 0.8 V (µA) | 50.4 | 46.1 | 55.5 |
| \|dI/I\|/dVcc at 10 MHz (%/V) | 0.76 | 0.71 | 0.81 |
| worst \|dI/I\|/dVcc from 10 Hz to 10 MHz (%/V) | 0.76 | 0.75 | 0.81 |
| departure over 0.4 V to vcc − 0.7 V (%) | 0.11 | 0.14 | 0.09 |
| worst output with en low (µA) | 9e-7 | 4e-4 | 7e-7 |
| i_win into its load (µA) | 50.4 | 46.1 | 55.5 |
| i_win, \|dI/I\|/dVcc at 10 MHz (%/V) | 0.75 | 0.71 | 0.80 |
| i_win, worst \|dI/I\|/dVcc from 10 Hz to 10 MHz (%/V) | 0.75 | 0.74 | 0.80 |
| i_win, DC change over vcc ± 5 % (%/V) | +0.04 | −0.04 | +0.05 |
| start-up, 1 µs ramps, worst of three supply orders (µs after the last ramp starts) | 0.81 | 0.92 | 0.74 |
| start-up, 2 ns ramps, vdd first / vcc first / together (ns after the last ramp ends) | 73 / 75 / 76 | 132 / 134 / 134 | 88 / 95 / 92 |
| `startup_ok` | 1 | 1 | 1 |
| power (mW) | 1.67 | 1.45 | 1.94 |

Start-up counts until i_ring stays within 2 % of the same die's operating-point value. With 2 ns ramps the orders are both supplies together and either one 50 ns ahead, and vdd drives only `en`. `startup_ok` is 1 when all six cases (three orders, two ramp speeds) settle in time and leave `su` below 0.2 V. Each run costs 46 to 49 s of CPU.

The supply gain rose from 0.70 to 0.74 %/V to 0.71 to 0.81 %/V with the longer drivers and the smaller compensation capacitor. It stays under the 1 %/V that we design for. The doubled amplifier tail raised the current by 0.8 % at tt (50.0 to 50.4 µA) through the amplifier's systematic offset. `i_win` is one of the nine outputs and matches i_ring to 1.4 % on the mismatch samples below, so the window levels that are made from it inherit the absolute spread over the resistor corners (46 to 56 µA) and a supply gain of at most 0.8 %/V.

### Mismatch

`bias_check` with five mismatch samples (`signoff sim ... --samples 5`), schematic. Start-up after 2 ns ramps in ns, vdd first / vcc first / together.

| Sample | tt | slow | fast |
|---|---|---|---|
| 1 | 72 / 75 / 75 | 128 / 130 / 131 | 119 / 103 / 132 |
| 2 | 75 / 78 / 78 | 134 / 135 / 136 | 73 / 81 / 78 |
| 3 | 74 / 76 / 77 | 132 / 134 / 135 | 88 / 98 / 90 |
| 4 | 74 / 77 / 77 | 133 / 135 / 136 | 78 / 83 / 81 |
| 5 | 73 / 76 / 76 | 132 / 134 / 135 | 88 / 103 / 92 |

Every sample at every corner gives `startup_ok = 1`. With 1 µs ramps the dice start within 0.70 to 0.83 µs (tt), 0.79 to 0.95 µs (slow) and 0.68 to 0.77 µs (fast). Over the same samples i_ring is 50.5 to 54.8 µA at tt, 46.8 to 50.5 µA at slow and 54.9 to 59.9 µA at fast, i_win differs from i_ring of the same die by up to 1.4 % and moves by -0.08 to +0.15 %/V over vcc ± 5 %, and the supply gain at 10 MHz is 0.71 to 0.77, 0.68 to 0.72 and 0.75 to 0.83 %/V. The five samples took 200 to 240 s of CPU a corner.

Sample 1 at fast is the tightest case. Its driver copy leaves the outputs about 1.5 % low until the bypass switch opens, so the together order enters the 2 % band at 132 ns.

### Crossings

The crossings ss, -40 °C and ff, 125 °C, both at vcc = 2.375 V, are cases of the same bench that CI does not run. `BIAS_CROSSING=ss_cold` with `--corner slow`, or `BIAS_CROSSING=ff_hot` with `--corner fast`, makes the bench move the corner's temperature and supplies to the crossing (it refuses a corner of the wrong process). The bench now takes these crossings from `sscg/crossing.py`, which also sets vdd to 1.14 V at ff, 125 °C. The table below was taken with vdd still at 1.26 V there, and a run at 1.14 V (`crossings.md`) agrees within 1 ns.

| Figure | ss, -40 °C | ff, 125 °C |
|---|---|---|
| i_ring at 0.8 V (µA) | 45.7 | 55.9 |
| \|dI/I\|/dVcc at 10 MHz / worst below (%/V) | 0.82 / 0.82 | 0.72 / 0.85 |
| i_win (µA) | 45.7 | 55.9 |
| start-up, 1 µs ramps, worst (µs) | 0.92 | 0.78 |
| start-up, 2 ns ramps, vdd first / vcc first / together (ns) | 83 / 87 / 87 | 94 / 96 / 97 |
| worst output with en low (µA) | 0.07 | 2e-3 |
| `startup_ok` | 1 | 1 |
| power (mW) | 1.44 | 1.76 |

Both crossings find their operating point directly, and both start well within 150 ns. With five mismatch samples at ss, -40 °C every die gives `startup_ok = 1`, with start-up after 2 ns ramps of 82 to 91 ns, 45.4 to 49.3 µA and a supply gain of 0.76 to 0.84 %/V (301 s of CPU for the five). At ff, 125 °C the five dice also give `startup_ok = 1`, with 92 to 97 ns, 56.7 to 61.4 µA and 0.69 to 0.73 %/V at 10 MHz (0.84 %/V at worst below it, 315 s of CPU).

Operating points at -40, 0, 27, 60, 90 and 125 °C on the schematic, outside sign-off, stayed within ±0.3 % of the 27 °C current at each process corner (tt 49.8 to 50.0 µA) before the start-up changes above. They were not repeated after them. The receiving blocks' own filters are not counted in the supply gain. With this bias, `ring_bands` at tt (schematic) still gives 2.16 to 4.91 GHz over the bands, 4.33 % overlap and 459 MHz/V.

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

**Start-up judged against another die.** With five mismatch samples, `bias_check` reported `startup_ok = 0`. Its start-up deck held one instance per supply order, and each instance drew its own mismatch, so two of the three orders were compared with the static deck's current from another die, which differs by a few percent. Each supply order is now its own deck with one instance, so every deck draws the same die, and each deck checks its own operating point against the static one.

**Start-up under mismatch held by the driver copy.** On the same dice, the outputs came within 2 % of their own current 100 to 140 ns after the ramp on most dice, but on one die in five at tt they sat 3.2 % low until the bypass switch opened and the filter caught up, about 0.6 µs after power-on. The copy's 4 µm² nmos against the real driver's set most of that error. With both drivers 3 µm long (36 µm² for the driver, 72 µm² for a copy at twice its current) the worst of six tt dice was 1.4 % off. Tying `go` straight to `g` instead of using a copy was also tried. With the 7 pF of `go` on it, the core loop overshot by up to 20 % and took 160 to 270 ns at tt and up to 560 ns at ss, -40 °C, so the copy was kept.

**Bypass switch kicked the outputs at the latch.** With a wider switch and the latch tripping near 1 V, the switch was still on when `sfb` jumped to vcc, and its channel charge and overlap lifted `go` by about 2 mV (1.6 % of the current) at the fast corner. On a die whose copy already left it 1.5 % low, this pushed the output out of the 2 % band again at about 400 ns. The latch's inverter now trips near 1.4 V, above the switch's turn-off level, and the switch is 18 µm wide.

**Slow start at ss, -40 °C and 2.375 V.** At this crossing the copy drove `go` through a switch with little overdrive, and the current came within 2 % only 182 ns after the ramp. The copy now runs at three times the core current and the switch is 1.5 times wider, which brings the crossing to about 90 ns.

**Overshoot at slow.** With the faster copy the outputs followed an overshoot of `g` after the kick, about 35 % above their value at 65 ns, and settled 145 to 165 ns after the ramp at the slow corner, because the amplifier's output came down from the kick on a 10 µA tail through about 0.65 pF. The tail now carries 20 µA and the compensation capacitor is 0.15 pF beside 0.5 pF of driver gates.

**Operating point singular at -40 °C.** With `selft=0` on the npns, the operating point at ss, -40 °C, vcc 2.375 V failed gmin and source stepping with a singular matrix on the npns' internal nodes, and the transient operating point that ngspice falls back on returned -95 µA. Every npn now carries a thousandth of the kit's thermal resistance (`selft=0.001`, 11 K/W), and the operating point converges directly at both crossings.

**Timestep too small at the fast corner.** With a 1 ns ceiling on the step, the 2 ns start-up with vdd first stopped 13 ns after vcc came up on three of five dice at the fast corner. The bench's 2 ns start-up decks use a 0.5 ns ceiling.
