# Phase detector, pump, filter and window comparators: design failures

Every figure here is from a schematic simulation. Those credited to `pump_check` or `pump_spur` come from those benches at the named corner, and the rest from runs of the block alone with a kit resistor as its bias.

## Reset pulse of the first detector

The first detector loaded its reset inverters with 4 µm MIM squares (about 25 fF each). The reset then came 515 ps after both flops had set, and the up and down pulses at zero phase error were 0.8 ns wide at tt and 1.2 ns at slow, which spends a tenth of the reference cycle with both pump halves on and adds their noise and mismatch charge for nothing. The loads were cut to 1.6 µm squares, which gives about 220 ps from both flops set to reset and 0.44 ns pulses at tt (0.64 ns at slow). `pump_check` still shows no dead zone down to 2 ps of phase error at every corner.

## Down current at the bottom of the control range

With the cascode devices as wide as the mirror devices (10 µm) and 0.2 V across the self-bias resistor, the down current fell 2.1 % between vctrl = 0.575 V and 0.35 V at the slow corner, and the up/down mismatch reached 2.3 % against the 3 % limit. The cascode sat at the edge of saturation because its overdrive took most of the 0.33 V left below the switch. The cascodes were doubled in width, the resistor shortened so the mirror device keeps about 0.14 V, and the NMOS switches widened to drop 20 mV, which brought the fall to 1.3 % with a kit resistor as the bias. With the bias block's current (91.5 µA out at slow) the mismatch was still 2.2 %, so the mirror and sink devices were lengthened to 2 µm (20 µm wide) and the cascodes widened to 40 µm. `pump_check` at slow (schematic) then measured 1.1 % at 100 µA, and 1.5 % at the present 65 µA.

## Dump buffer after a long one-sided pulse

The first dump buffer was two 10 µA transconductors in parallel on a 2 pF dump, sized for lock, where the dump sees only the difference of the two currents. After a long one-sided pulse (the operating point at start, band search, a cycle slip) one pump half pulls its whole current from the dump, which the buffer slewed back at 12 mV/ns, and for some 40 ns every switching shared charge between the dump and the output. In `pump_spur` the DC start left the detector half reset with the up source steered into the dump at 1.17 V. On mismatch samples 3 to 5 the recovery then put 54 falling to 4 fC a cycle into vctrl, the 5 fC probe was lost in it, and the bench stopped.

Each pair of the buffer now has a 50 µA tail (one reference unit), so the two together source or sink up to 100 µA, more than a whole pump half, and the dump capacitor is 1 pF. During a 5 ns one-sided pulse the dump moves by about 95 mV, which is the input the buffer needs to carry the pump current, and it is back within 5 mV of its usual offset from vctrl 3.4 ns after the pulse at tt, 5.0 ns at slow and 2.1 ns at fast (`pump_check` dump_recovery_ns, the slower of the two signs). With the 2 pF dump the same deck gave 5.7 ns. The stronger buffer costs about 0.1 mW.

`pump_spur` now runs eight reference cycles at zero error before its probe and stops with an error unless the last four of them agree within 0.5 fC, so a pump that is still recovering can't pass as a lock offset. At tt the charge settles from the second cycle (−0.16 fC a cycle), and on the mismatch samples the first cycle carries 62 to 126 fC of start-up charge while the next seven drift by at most 0.3 fC. All five samples now give a figure: −87.4, −93.2, −91.1, −86.9 and −94.2 dBc (`pump_spur` spur_dbc, samples 1 to 5 at tt).

The pump's DC currents in `pump_check` are measured one half at a time with the output held, and only the half that is on is judged.

## Complementary switch drive

The first output stage of the detector drove `upb` through a double-width inverter and the always-on transmission gate, and `upb` fell 27 ps before `up` rose (25 ps on the trailing edge, the same on `dn`/`dnb`). For that time both steering switches of a half were on together. The inverter ahead of the gate was brought down to the size of the one in the `up` path, which aligns the edges within 3 ps at tt and slow.

## Preset time

A ladder of 40 µA left 7.5 kΩ at `vmid`, and in series with R1 the filter took 5.5 µs at tt (6.6 µs at slow) to preset from 0 V to within 1 % of `vmid`. The ladder now carries 80 µA, which halves its source resistance and brings the preset to 4.0 µs at tt and 5.2 µs at slow. R1 and C1 alone set a floor of about 2.5 µs, so a follower on `vmid` would gain little more.

The ladder has since moved onto the bias block's reference current, which leaves 11.5 kΩ at `vmid`, and `pump_check` now measures 5.2 µs at tt, 6.7 µs at slow and 4.0 µs at fast (preset_us).

## Detector start-up state

The precharge nodes of the flip-flops are dynamic, so the operating point at time zero can leave both outputs high with the reset released. The detector clears that within two reference edges. `pump_check` skips the first three cycles of its 250 MHz run for this reason, and the dead-zone run starts with six cycles at zero error.

## Comparator bias pin

The comparators' reference diode was 10/1 µm, and with the bias block's 50 µA the `ibias` pin sat at 0.38 V at the fast corner, below the 0.4 V that the bias outputs need. The reference diode and its mirrors were lengthened to 2 µm, which puts the pin at 0.43 V at the fast corner, also when hot at 1.14 V, and 0.49 V at slow.

## Operating point of the parked pump

`pump_check` once printed 21.3 µA at fast for the parked pump (enable low, one half steered on, output held at 0.575 V), against 0.9 nA at slow. The circuit does not leak. Solved again in the same state, the operating point gives 14 pA, and the node voltages of the two solutions agree within a millivolt; only the holding source's current differs. ngspice's operating point after a change of state is not reliable in this deck: at tt the up current at 0.80 V read 70.2 and 71.4 µA on repeated solves of one state, and 84.8 µA with KLU, while the node voltages stayed within microvolts. `pump_check` now holds each static state for 20 ns in a transient and averages the second half, which gives one value with either solver (70.19 µA for that state). The comparator sweep also runs ahead of these transients, because started after them it found both comparators stuck at slow and fast.

The parked current is now 0.020 nA at tt, 1.8 nA at slow and 0.043 nA at fast (`pump_check` parked_na, schematic).

## Pump current from the ring's measured gain

The plan set 100 µA for a ring gain of 400 MHz/V. The ring came out steeper: 457 MHz/V over a band in `ring_bands`, 548 to 586 MHz/V at the loaded ring's lock point in the loop, and 618 MHz/V at the lock point of the trimmed band in `pump_spur` at tt (489 to 645 MHz/V over its five mismatch samples). With 100 µA the loop then crosses over at 1.7 to 2.1 MHz instead of 1.5 MHz.

The filter is fixed (C1 80 pF, R1 6.3 kΩ, C2 4 pF, R3 2.5 kΩ, C3 1 pF) with N = 24 and fref = 125 MHz. The open-loop gain is

L(s) = Icp · Kvco · Z(s) / (N · s), with Z(s) = [s C2 + 1/(R1 + 1/(s C1)) + 1/(R3 + 1/(s C3))]⁻¹ / (1 + s R3 C3)

where Icp/2π is the detector's gain in A/rad and 2π Kvco/s the ring's phase gain, so the 2π cancel. At 1.5 MHz |Z| = 5.83 kΩ, and |L| = 1 gives

Icp = N · 2π · 1.5 MHz / (Kvco · 5.83 kΩ) = 2.262 · 10⁸ / (Kvco · 5828 Ω).

| Kvco (MHz/V) | Icp for 1.5 MHz (µA) | crossover at 65 µA (MHz) |
|---|---|---|
| 400 | 97.0 | 1.05 |
| 457 | 84.9 | 1.18 |
| 548 | 70.8 | 1.39 |
| 586 | 66.2 | 1.48 |
| 618 | 62.8 | 1.55 |
| 645 | 60.2 | 1.61 |

We chose 65 µA, which is 13/10 of the 50 µA reference, so the mirrors keep whole fingers (2 µm each, ten in a reference unit and thirteen in an output). It puts the crossover between 1.39 and 1.55 MHz over the lock-point gains of the nominal die at tt (548 to 618 MHz/V), with 61° of margin. Only the output mirrors and cascodes changed, so the ports are as before. `sscg.pump.crossover` does the same arithmetic numerically, and `pump_spur` prints the crossover and margin from the Kvco and pump current it measures:

| Corner | Band | Lock vtune (V) | Kvco (MHz/V) | Icp (µA) | Crossover (MHz) | Margin (°) |
|---|---|---|---|---|---|---|
| tt | 16 | 0.539 | 618 | 66.2 | 1.57 | 60.9 |
| slow | 8 | 0.672 | 452 | 62.0 | 1.12 | 61.5 |
| fast | 27 | 0.577 | 500 | 75.2 | 1.46 | 61.3 |

The five mismatch samples at tt cross over at 1.29 to 1.77 MHz. At slow both the ring's gain at the lock point and the bias block's current are low, so the loop crosses at 1.12 MHz. That is inside the 1.0 to 2.3 MHz over which the filter keeps at least 50°, but one fixed current can't hold 1.5 MHz at every corner. A pump-current trim set by band search from the measured gain would, and it needs a new port on the pump.

Over 0.35 to 0.80 V the up/down mismatch is 1.16 % at tt, 1.47 % at slow (vdd 1.14 V) and 1.32 % at fast, below the 3 % limit (`pump_check` mismatch_pct, with 65.7, 60.0 and 72.4 µA at 0.575 V).

## Supply ripple at the reference frequency

`pump_spur` also runs with 10 mV at 125 MHz on the whole 1.2 V rail (detector, pump, window block, the bias block's enable) and subtracts the quiet run's phasor of vtune − vmid at 125 MHz, which is what the ring's V-to-I sees. The supply's phase to the reference is unknown, so `vdd_spur_dbc` adds its share to the quiet ripple at the worst phase. The ring's own push from vdd is not in this figure, and `ring_psr` holds it.

| Corner | Quiet ripple on vtune (µV) | Added by vdd (µV) | vdd alone (dBc) | spur_dbc | vdd_spur_dbc |
|---|---|---|---|---|---|
| tt | 11.6 | 85.3 | −73.5 | −90.9 | −72.4 |
| slow | 20.4 | 83.8 | −76.4 | −88.7 | −74.5 |
| fast | 10.0 | 106.0 | −73.5 | −94.0 | −72.7 |
