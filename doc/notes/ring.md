# Ring oscillator: design failures

## Fine-bank middle plates without a DC path

The fine unit is two minimum MIMs in series, and the plate between them had no DC connection, so the operating point failed with a singular matrix. On silicon the same node would float at whatever charge processing left on it. A minimum antenna diode (dantenna) from each middle plate to the substrate now holds it at ground, at about 0.1 fF of extra load. A minimum off nmos did the same job but cost a transistor evaluation for each of the forty units.

## Reference input left unconnected

The mirror diode was first drawn on an internal node instead of the `ibias` port, so the tails ran from nothing and the ring sat still at vcc. The diode now sits on the port itself. The port sits at 1.01 to 1.09 V over the corners, inside the 0.4 V to vcc - 0.7 V window the bias block needs.

## Varactor loss reversed the tuning

With 1 um gate length and four 2 um fingers, the hv pmos varactor has a large series resistance in accumulation (the model's bulk and well resistances scale with fingers over width). At 4 to 5 GHz its conductance lowered the swing, and a smaller swing crosses sooner, so the ring ran faster as the varactor went further into accumulation and Kvco came out negative. The varactor now has a 0.4 um gate in two wide fingers, which keeps its quality factor above 10 at 3 GHz, and the V-to-I drives it over about 0 to 1.1 V of gate-to-well voltage.

## V-to-I current on the wrong side of the pair

The first V-to-I took its output from the pmos whose gate sits at the 0.575 V reference. In a pmos pair that side gains current as vtune rises, so V_b fell with vtune. The output now comes from the pmos driven by vtune, whose current falls as vtune rises.

## Start-up from an initial condition

An `.ic` kick on one tap made the transient's operating point fail at the slow corner (the HBT thermal nodes went to NaN). The benches now start the ring with a 20 ps current pulse on p1 after a normal operating point.

## Cascode gate too close to vcc

The first diode stack for the cascode gate (two narrow hv nmos) stood at 2.2 V at tt and wanted 2.39 V at slow, so the pmos feeding it ran out of headroom and the gate followed vcc. Wider stack devices bring it to 1.76 to 1.85 V over the corners, which leaves the pmos 0.5 V and the tail 0.6 V. The tail and reference devices were doubled in width for the same reason, so the reference diode overdrive is about 0.4 V.

## Coarse step too large at the slow corner

With the bank sized only for the range, the step between bands near 3.2 GHz reached 3.45 % at slow while the top band stood at 4.8 GHz, far above the 3.8 GHz needed. The coarse MIMs were made 13 % smaller and a fixed MIM per node takes up the range that the top band had to spare, so the step near 3.2 GHz falls to about 3 % at slow and the fast corner still reaches below 2.7 GHz.

## Bench run time

A first band bench took 10 s a run: 1 ps steps and a 1 ns settling wait. The kicked ring settles to 0.01 % within two cycles, so each run now lasts 7.5 periods at 50 steps a cycle, and takes its step and length from the period measured in the run before it.
