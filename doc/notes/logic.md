# Control logic: design failures

## Lock held through a divider trapped at the falling edge

In the first run of the logic bench the off-frequency case (model with the typed-in typical fit, ring held 0.3 % fast with the filter frozen for 1024 cycles, spread off) raised no loss of lock. The lock detector then judged only the count of each 128-cycle window. The divider edges drifted to the falling edge of ref_clk and stayed there, because an edge just before the falling edge captures the previous modulator word and one just after captures the new one, and that choice of words held the divider's mean period at the reference period. Every window still counted 128, while single cycles counted 0 and 2.

`lock_detect` now also requires each cycle of a window to count exactly one. In lock the divider edges lie within ±1.5 ns of the rising edge, so this costs nothing there. The same case now raises loss of lock 263 cycles into the offset (`logic` bench, model).
