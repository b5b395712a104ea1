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

All figures are from ring_psr (schematic, before and after the change). The varactor path fell by 5 to 7 % rather than 8 %, because part of V_b's step response in the 10 ns that the bench reads still comes through C_b against the well and varactor capacitance, which the new resistor does not change. The delay term also grew, and at slow it now adds about 1.5 ps in quadrature. The row is now met at every corner, with 1 ps to spare at slow. A ratio near 0.90 would bring slow and fast closer together (about 4.5 and 4.0 ps, estimated from the path figures above), and it has not been simulated.

The tuning curve barely moves (ring_bands, schematic, the same bench run on the old and new ring):

| Corner | Bands (GHz) | Overlap (%) | Largest step (%) | Kvco (MHz/V) | Ring and bias power (mW) |
|---|---|---|---|---|---|
| slow, before | 1.754 to 3.906 | 3.73 | 3.15 | 462 | 10.34 |
| slow, after | 1.755 to 3.907 | 3.65 | 3.15 | 457 | 10.47 |
| fast, before | 2.664 to 6.105 | 4.83 | 2.14 | 454 | 14.35 |
| fast, after | 2.663 to 6.102 | 4.85 | 2.14 | 455 | 14.55 |
