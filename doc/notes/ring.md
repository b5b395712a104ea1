# Ring oscillator: design failures

## Fine-bank middle plates without a DC path

The fine unit is two minimum MIMs in series, and the plate between them had no DC connection, so the operating point failed with a singular matrix. On silicon the same node would float at whatever charge processing left on it. A minimum antenna diode (dantenna) from each middle plate to the substrate held it at ground first, at about 0.1 fF of extra load. In the whole loop, whose supplies ramp from zero, ngspice's time step stalled near 0.24 ns with those diodes in place and ran through without them. The drain junction of a minimum off nmos now holds each middle plate instead, at the cost of a transistor evaluation for each of the forty units.

## Reference input left unconnected

The mirror diode was first drawn on an internal node instead of the `ibias` port, so the tails ran from nothing and the ring sat still at vcc. The diode now sits on the port itself. The port sits at 1.01 to 1.09 V over the corners, inside the 0.4 V to vcc - 0.7 V window the bias block needs.

## Varactor loss reversed the tuning

With 1 um gate length and four 2 um fingers, the hv pmos varactor has a large series resistance in accumulation (the model's bulk and well resistances scale with fingers over width). At 4 to 5 GHz its conductance lowered the swing, and a smaller swing crosses sooner, so the ring ran faster as the varactor went further into accumulation and Kvco came out negative. Its Q at 3 GHz was about 2. The varactor now has a 0.4 um gate in two wide fingers, with a Q of 7 to 17 at 3 GHz over the tuning range, and the V-to-I drives it over about 0 to 1.2 V of gate-to-well voltage.

## V-to-I current on the wrong side of the pair

The first V-to-I took its output from the pmos whose gate sits at the 0.575 V reference. In a pmos pair that side gains current as vtune rises, so V_b fell with vtune. The output now comes from the pmos driven by vtune, whose current falls as vtune rises.

## Start-up from an initial condition

An `.ic` kick on one tap made the transient's operating point fail at the slow corner (the HBT thermal nodes went to NaN). The benches now start the ring with a 20 ps current pulse on p1 after a normal operating point.

## Cascode gate too close to vcc

The first diode stack for the cascode gate (two narrow hv nmos) stood at 2.2 V at tt and wanted 2.39 V at slow, so the pmos feeding it ran out of headroom and the gate followed vcc. Wider stack devices bring it to 1.76 to 1.85 V over the corners, which leaves the pmos 0.5 V and the tail 0.6 V. The tail and reference devices were doubled in width for the same reason, so the reference diode overdrive is about 0.4 V.

## Coarse step against the corner spread

Resistor and MIM tolerances move the ring by -17 % at slow and +23 % at fast, so five binary bits must cover about 1.4 to 1 in frequency. With the bank sized for range alone, the top band at slow stood at 4.8 GHz and the step near 3.2 GHz reached 3.45 %. A fixed MIM per node now takes up the top band's spare range. Shrinking the coarse MIMs at the same time left the fast corner at 2.86 GHz, above the 2.8 GHz row, so they were grown back by 7 % with more fixed MIM. The largest step over 2.8 to 3.2 GHz is 3.15 % at slow, above the 3 % aim, and the varactor range of 6 to 8 % keeps the overlap at 3.65 % or more (ring_bands at slow, schematic). A sixth bit would bring the step under 3 %.

## Bench run time

A first band bench took 10 s of CPU a run, with 1 ps steps and a 1 ns settling wait. The kicked ring settles to 0.01 % within two cycles, so each run now lasts 7.5 periods at 50 steps a cycle and takes its step and length from the period measured in the run before it. The middle-plate diodes in place of off transistors saved another 15 %. A corner still takes 6 to 7 minutes of CPU, because the ring and bias hold about 200 PSP transistors and every one is evaluated at each step.

## Supply ripple through the varactor bias at slow

With V_b following vcc one to one, 10 mV at 10 MHz on vcc moved the edges by 6.71 ps peak to peak at slow, above the 6 ps row (ring_psr at slow, schematic). A vcc step pushes the period through two paths that nearly cancel. The loads lift the taps (about +24 ps/V at every corner), and R_b and C_b lift V_b (-21.5 ps/V at fast, -25.3 at tt, -29.4 at slow). Only their difference reaches the output, and at slow the varactor path wins by 5.8 ps/V.

V_b now follows vcc by 0.92 instead of 1. A 24.5 kohm rppd from V_b to ground (`xrbl`) sets the ratio together with a longer R_b (2.13 kohm), so V_b still sees 1.96 kohm to AC ground and the V-to-I gain is unchanged. A copy of the V-to-I tail mirror (`xmpi`, about 100 uA) feeds V_b from vcc and puts its DC level back, because 1.96 kohm times 102 uA is 8 % of vcc. An operating point of ring and bias over vtune 0.35 to 0.8 V shows V_b within 3 mV of its old value at tt, 13 mV above it at slow and 10 mV below it at fast. The extra vcc current is about 65 uA.

| Corner | Varactor path (ps/V) | Load path (ps/V) | Net dT/dV (ps/V) | Delay (ps/V) | Deviation at 10 MHz (ps) |
|---|---|---|---|---|---|
| tt | -25.3 to -23.7 | +24.9 to +24.9 | -0.24 to +1.09 | -36.8 to -50.4 | 0.86 to 1.35 |
| fast | -21.5 to -20.5 | +24.2 to +24.0 | +3.05 to +3.76 | -19.4 to -31.8 | 2.73 to 3.59 |
| slow | -29.4 to -27.3 | +24.1 to +23.7 | -5.78 to -4.49 | -62.4 to -75.1 | 6.71 to 5.01 |

All figures are from ring_psr (schematic, before and after the change). The varactor path fell by 5 to 7 % rather than 8 %, because part of V_b's step response in the 10 ns that the bench reads still comes through C_b against the well and varactor capacitance, which the new resistor does not change. The delay term also grew, and at slow it now adds about 1.5 ps in quadrature. The row is now met at every corner, with 1 ps to spare at slow, and five mismatch samples at slow and at fast leave 0.61 ps on the worst of them, at slow (`doc/notes/supply_mismatch.md`). A ratio near 0.90 would bring slow and fast closer together (about 4.5 and 4.0 ps, estimated from the path figures above), and it has not been simulated.

The tuning curve barely moves (ring_bands, schematic, the same bench run on the old and new ring):

| Corner | Bands (GHz) | Overlap (%) | Largest step (%) | Kvco (MHz/V) | Ring and bias power (mW) |
|---|---|---|---|---|---|
| slow, before | 1.754 to 3.906 | 3.73 | 3.15 | 462 | 10.34 |
| slow, after | 1.755 to 3.907 | 3.65 | 3.15 | 457 | 10.47 |
| fast, before | 2.664 to 6.105 | 4.83 | 2.14 | 454 | 14.35 |
| fast, after | 2.663 to 6.102 | 4.85 | 2.14 | 455 | 14.55 |

## Supply ripple through vdd

The ring runs from vcc, but two of its inputs came from vdd. The V-to-I compared vtune with `vref`, a bare rppd divider of vdd inside the ring (0.478 vdd), and the bank switches' gates were driven at vdd from outside. Measured at tt in band 16, 10 mV at 10 MHz on vdd moved the edges by 27.1 ps peak to peak, against 1.35 ps for the same ripple on vcc: −266 MHz/V through vref and about −177 MHz/V through the switches' gate drive. No bench rippled vdd.

`vref` is now a port, fed from `vmid` of the window block, whose ladder carries the bias block's 50 µA HBT reference straight into rppd to vss (see below). The filter preset and the window thresholds come from the same ladder, so the lock point stays centred. Inside the ring, every code bit passes two inverters that run from `vq`, an RC copy of vdd (200 kΩ rppd and 5 pF MIM, 0.16 MHz), so the switches' gate drive sees vdd only below the loop's bandwidth. The codes are static between drift steps, so `vq` carries only leakage. A code step takes up to about 0.15 pF of gate charge from it, a dip of some 35 mV that recovers in about 1 µs and moves the ring by about 0.2 %, which the loop tracks.

The window ladder went through two versions first. A pmos mirror that tripled the reference into a 150 µA ladder kept `vmid`'s source resistance at 3.8 kΩ, but its diode followed vdd by only 0.965 (the nmos copy's output conductance), so 0.15 of a vdd ripple reached `vmid`. Filtering the mirror gate to vdd cut that to 0.017 at 10 MHz, but `vmid` then took over a microsecond to settle after the bias started. A cascoded copy settled fast and still passed 0.023 at 10 MHz through the mirror's gate-drain overlap and output conductance. The reference current straight into the ladder has no path from vdd at all: an AC analysis of bias and window gives 0.0014 V/V from vdd to `vmid` at 10 MHz (−57 dB) and 0.0011 V/V from vcc (−59 dB) at tt.

The ladder's levels are the reference current times rppd, and the reference is itself set by rppd in the bias block, so the resistor spread cancels to first order. An operating point of bias and window block (kit corner models) gives:

| Corner | Reference current (µA) | vl (V) | vmid (V) | vh (V) |
|---|---|---|---|---|
| tt | 50.0 | 0.449 | 0.574 | 0.699 |
| slow | 45.6 | 0.459 | 0.586 | 0.713 |
| fast | 55.2 | 0.442 | 0.565 | 0.688 |

The window was later narrowed to 0.475, 0.575 and 0.625 V at tt (`doc/notes/supply_window.md`) by lengthening R1 and shortening R2 and R3, so vmid and its source resistance stay. In the `ring_push` runs the levels read 0.478, 0.579 and 0.629 V at tt, 0.490, 0.593 and 0.644 V at slow and 0.469, 0.568 and 0.618 V at fast.

`vmid` now has 11.5 kΩ of source resistance instead of 3.75 kΩ, which would have slowed the filter preset from 4 µs to about 7 µs. A second transmission gate in the filter shorts R1 while `preset` is high, so C1 charges through the gate alone. A transient of bias, window block and filter from 0 V gives 5.2 µs at tt, 6.6 µs at slow and 4.0 µs at fast to reach 1 % of `vmid`, against 4.0 µs and 5.2 µs at tt and slow before.

With both changes, 10 mV at 10 MHz on vdd moves the edges by 0.39 ps at tt, 0.46 ps at slow and 0.35 ps at fast (ring_psr's reference and vdd ripple runs, schematic), against 27.1 ps before. The band plan did not move beyond the shift of `vref` itself, which no longer follows vdd between corners (ring_bands, schematic): 2.160 to 4.905 GHz with 4.32 % overlap at tt, 1.749 to 3.893 GHz with 3.86 % at slow and 2.675 to 6.124 GHz with 4.66 % at fast, Kvco 456, 468 and 445 MHz/V.
