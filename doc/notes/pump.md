# Phase detector, pump, filter and window comparators: design failures

Every figure here is from a schematic simulation. Those credited to `pump_check` or `pump_spur` come from those benches at the named corner, and the rest from runs of the block alone with a kit resistor as its bias.

## Reset pulse of the first detector

The first detector loaded its reset inverters with 4 µm MIM squares (about 25 fF each). The reset then came 515 ps after both flops had set, and the up and down pulses at zero phase error were 0.8 ns wide at tt and 1.2 ns at slow, which spends a tenth of the reference cycle with both pump halves on and adds their noise and mismatch charge for nothing. The loads were cut to 1.6 µm squares, which gives about 220 ps from both flops set to reset and 0.44 ns pulses at tt (0.64 ns at slow). `pump_check` still shows no dead zone down to 2 ps of phase error at every corner.

## Down current at the bottom of the control range

With the cascode devices as wide as the mirror devices (10 µm) and 0.2 V across the self-bias resistor, the down current fell 2.1 % between vctrl = 0.575 V and 0.35 V at the slow corner, and the up/down mismatch reached 2.3 % against the 3 % limit. The cascode sat at the edge of saturation because its overdrive took most of the 0.33 V left below the switch. The cascodes were doubled in width, the resistor shortened so the mirror device keeps about 0.14 V, and the NMOS switches widened to drop 20 mV, which brought the fall to 1.3 % with a kit resistor as the bias. With the bias block's current (91.5 µA out at slow) the mismatch was still 2.2 %, so the mirror and sink devices were lengthened to 2 µm (20 µm wide) and the cascodes widened to 40 µm. `pump_check` at slow (schematic) now measures 1.1 %.

## Dump buffer under a static one-sided pump

The dump buffer is two 10 µA transconductors in parallel, sized for lock, where the dump node sees only the difference of the two currents. When only one half is on for long (a DC operating point, or a long acquisition pulse), the buffer can't supply 100 µA and the dump node runs to a rail; the 2 pF on the dump keeps a 1 ns one-sided pulse within 50 mV. The pump's DC currents in `pump_check` are therefore measured one half at a time with the output held, and only the half that is on is judged.

## Complementary switch drive

The first output stage of the detector drove `upb` through a double-width inverter and the always-on transmission gate, and `upb` fell 27 ps before `up` rose (25 ps on the trailing edge, the same on `dn`/`dnb`). For that time both steering switches of a half were on together. The inverter ahead of the gate was brought down to the size of the one in the `up` path, which aligns the edges within 3 ps at tt and slow.

## Preset time

A ladder of 40 µA left 7.5 kΩ at `vmid`, and in series with R1 the filter took 5.5 µs at tt (6.6 µs at slow) to preset from 0 V to within 1 % of `vmid`. The ladder now carries 80 µA, which halves its source resistance and brings the preset to 4.0 µs at tt and 5.2 µs at slow. R1 and C1 alone set a floor of about 2.5 µs, so a follower on `vmid` would gain little more.

## Detector start-up state

The precharge nodes of the flip-flops are dynamic, so the operating point at time zero can leave both outputs high with the reset released. The detector clears that within two reference edges. `pump_check` skips the first three cycles of its 250 MHz run for this reason, and the dead-zone run starts with six cycles at zero error.

## Comparator bias pin

The comparators' reference diode was 10/1 µm, and with the bias block's 50 µA the `ibias` pin sat at 0.38 V at the fast corner, below the 0.4 V that the bias outputs need. The reference diode and its mirrors were lengthened to 2 µm, which puts the pin at 0.43 V at the fast corner, also when hot at 1.14 V, and 0.49 V at slow.

## Open: parked pump at the fast corner

`pump_check` (schematic, `signoff sim`, 2026-12-21) measures the parked pump's output current, enable low with one half steered on and the output held at 0.575 V: 0.006 nA at tt and 0.9 nA at slow, but 21.3 µA at fast. While the filter is preset through its gate, such a current pulls vtune off `vmid`, so the fast corner's preset level is not to be trusted until the cause is found. Not mended yet; `pump_parked_fast` stays on the pending list.
