# Control logic

The register map and the sequencer's behaviour are in `doc/registers.md`. The logic is checked by the `logic` bench (`python3 benches/logic.py`): the Icarus reset test, and cocotb cases of `sscg_ctrl` under Verilator, alone and closed around the phase-domain model.

## The bench's fit

The cases that close a loop use the model fit measured at tt on the block schematics with the ring's extracted layout (as `signoff/sscg.toml` simulates it; the record's `made_from` says so), committed as `tests/cases/logic_fit_tt.json`. The file is generated, and it records its generator, the command of the fit run, the commit it ran on and the date. It is made again with

    python3 tests/cases/make_logic_fit.py

which runs `signoff sim signoff/sscg.toml model_fit --corner tt` after `make layout-gds` (about 450 s of ngspice CPU) and writes the fit that run leaves. The bench stops before any case when the file is missing, does not parse, was not written by the generator or holds a fit that was not measured at tt. Cases that need another ring (the band edge, a high or low Kvco, no usable band) change only those fields of the measured fit.

The present file comes from the run of 2026-12-22 at 4b960a1:

| Figure | Measured fit | Typed-in fit (`model.typical`) |
|---|---|---|
| pump current | 63.9 µA | 100 µA |
| Kvco in the band nearest 3.0 GHz | 603 MHz/V (band 16, 3.022 GHz) | 586 MHz/V (band 17, 2.996 GHz) |
| temperature coefficient | −530 ppm/K | −200 ppm/K |
| fine step | −0.615 % | −0.65 % |
| crossover, phase margin | 1.49 MHz, 60.8° | |

On this fit all 14 cases pass (`signoff sim signoff/sscg.toml logic`, 2026-12-22, model around the RTL): 115 checks, `failures` 0, `unknown_outputs` 0, 139 s of CPU with the Verilator build. Cold lock takes 1959 cycles (15.66 µs). The −40 to 125 °C ramp in 200 µs takes 12 fine steps, all along the drift, with vtune's 128-cycle means between 0.579 and 0.702 V. With `tests/faults/drift_direction.patch` applied to a copy, the same bench gives `failures` 15: every fine step of the three ramps goes away from the window's centre, and vtune's means run out to 1.06 V and down to 0.14 V.

## Design failures

### Lock held through a divider trapped at the falling edge

In the first run of the logic bench the off-frequency case (model with the typed-in typical fit, ring held 0.3 % fast with the filter frozen for 1024 cycles, spread off) raised no loss of lock. The lock detector then judged only the count of each 128-cycle window. The divider edges drifted to the falling edge of ref_clk and stayed there, because an edge just before the falling edge captures the previous modulator word and one just after captures the new one, and that choice of words held the divider's mean period at the reference period. Every window still counted 128, while single cycles counted 0 and 2.

`lock_detect` now also requires each cycle of a window to count exactly one. In lock the divider edges lie within ±1.5 ns of the rising edge, so this costs nothing there. The same case now raises loss of lock 263 cycles into the offset (`logic` bench, model).

### A restart during band search finished the old search

Band search took `start` only in its idle state and was reset only by `rst_n`. When `ENABLE` was cleared during SEARCH and set again, the old search ran on through BIAS and PRESET with the ring off, the new start was ignored, and the new SEARCH state took the old search's `done` and `fail`. In the bench's case (`restart_in_search`: `ENABLE` cleared 303 cycles into SEARCH, set again two cycles later, measured fit) the second SEARCH ended after 881 cycles, `cal_fail` rose at cycle 1574 and the loop never locked.

Band search is now held in reset whenever the sequencer is outside PRESET and SEARCH (`search_run` from `startup_seq`). A search cut short leaves its result registers at their reset values. The same case now runs a whole second search of 1378 cycles and locks in band 16 at cycle 2328 (18.61 µs) with no `cal_fail`.

### A monitor measurement ran on through a restart

`freq_monitor` was started from `MON_START` alone and knew nothing of the sequencer. A measurement running when `ENABLE` was cleared stayed busy through the restart, counted the stopped ring, and finished in the new start-up on a restarted triangle, so it read a wrong frequency and depth with `MON_DONE` set. In `monitor_restart` (3.1 GHz stream, measurement cut ten periods in, then a fresh one on a 0.5 % spread stream at 2.9925 GHz) the old logic stayed busy after the restart and then read 2.919094 GHz and 1.40 % for the second stream.

The monitor now abandons a measurement that is running or waiting for its period when the triangle stops (`modulator_run` low). `MON_BUSY` falls, `MON_DONE` stays low and the last result is kept. The same case now reads 2.992500 GHz and 0.504 % (0.501 % true).

The other blocks restart cleanly. `drift_track`, `lock_detect`, `ssc_profile` and `mash111` are held by their own enables (`drift`, `lock_enable`, `modulator_run`), which fall in IDLE, and the fine code is reloaded on every start. `LOCK_LOST` and `ERROR` are sticky by design and survive a restart until they are written clear.
