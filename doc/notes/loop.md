# Whole transistor loop: design failures

The `loop` bench runs every analog block on transistors from `spice/sscg_top.sp`, with the modulator in co-simulation through d_cosim and Icarus, at the typical corner. It does not reach lock yet: the transient stops before the loop is closed. Each attempt below was run at tt on the schematic.

## Operating point of the whole top

The operating point of the whole top failed in every form ngspice offers (Newton, gmin and source stepping, and the transient operating point). Two blocks have no DC state to find. The detector's reset path (two flops, a nand and three inverters) is a loop with an odd number of inversions while a clock input sits high or at mid-rail, and the divider chain's latches see a balanced clock from the ring's balanced tap. The ring, bias, filter, prescaler and output buffer alone converge. The bench therefore starts from a supply ramp, where the operating point is trivial.

## Start with `uic` and a partial initial state

With `uic` and `.ic` on the filter nodes, the filter came up at zero. A `cap_cmim` holds its charge on an internal node behind 55 mΩ, which `uic` starts at zero. The same run showed that the bias had not started at all 110 ns after a 2 ns ramp. Both led to the supply ramp without `uic`, where the `.ic` values hold through the operating point at zero supply, and to a faster start-up of the bias (see `bias.md`).

## Antenna diodes stalled the supply ramp

With the ring's fine-bank middle plates held by dantenna diodes, the time step fell to 1e-21 s at 0.24 ns of the ramp and never recovered. The ring alone showed it, and it ran through with the diodes removed. The middle plates are now held by the drain junction of a minimum off nmos (see `ring.md`).

## Power-on state reused as initial conditions

One power-on run (gear, 0.25 ns steps, ring disabled, reference held low) ended in a settled DC state in about 4 minutes of CPU, and its node voltages were given as `.ic` to the later runs. Their operating points converged, but each transient then stopped within a few nanoseconds with "timestep too small" on an npn13G2 (the mon_clk converter's follower, a prescaler latch, the bias core). Switching every npn13G2's self-heating off moved the failure to another device and did not remove it. The same message came with trap and with gear, and with tighter and looser tolerances.

## Current state

The bench now runs a single transient from the supply ramp at 20 time steps a VCO cycle, with the filter preset at the lock point that `ring_psr` (3.019 GHz at vmid) and `ring_bands` (+457 MHz/V) give for band 16 and fine code 16. It stops at 89 ns, as the bias comes up and the ring starts, with "timestep too small" on a ring transistor (`xtop.xring.x1.xq2`). The divider bench shows the same failure on its input followers at 8.3 ps steps and runs through at 4 ps. At 50 steps a VCO cycle (6.7 ps) the same run passed the ring's start and the reference alignment: the divider period with the modulator in reset was 7.596 ns (3.028 GHz at the 0.517 V preset, 1.2 % above the lock frequency), and the first reference edge was placed at 194.1 ns. That took about 33 minutes of CPU for 190 ns on a loaded machine, so the whole settling run at that step would take several hours of one core, beyond CI. The next step is to find what in the npn13G2 model breaks Newton at the larger steps rather than to shrink them, and to measure the preset from the loaded ring in the same run. The rows `lock_typical` and `power` stay in `signoff/pending` until then.
