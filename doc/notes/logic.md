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

On this fit all 14 cases pass (`signoff sim signoff/sscg.toml logic`, 2026-12-22, model around the RTL): 115 checks, `failures` 0, `unknown_outputs` 0, 139 s of CPU with the Verilator build. Cold lock takes 1959 cycles (15.66 µs). The −40 to 125 °C ramp in 200 µs takes 12 fine steps, all along the drift, with vtune's 128-cycle means between 0.579 and 0.702 V. With `tests/faults/drift_direction.patch` applied to a copy, the same bench gives `failures` 15: every fine step of the three ramps goes away from the window's centre, and vtune's means run out to 1.06 V and down to 0.14 V. With the cases `search_readback` and `profile_triangle` added and the logic of e17b054, the bench holds 16 cases and 136 checks, all passing, in 78 s of CPU (`python3 benches/logic.py`, 2026-12-23, model around the RTL), and the drift-direction patch gives `failures` 17.

## The flow

The logic goes through the kit's stock OpenROAD flow (ORFS for ihp-sg13g2) by one script, `python3 flow/run.py`, which is the `flow` bench of `signoff/sscg.toml`. It synthesises `sscg_ctrl` with read_slang, places it at 50 % utilisation and routes it, repairing against both the slow and the fast Liberty. It then checks the routed result itself. `drt::check_drc` on `6_final.odb` counts route violations, and one OpenSTA session for each corner reads that corner's Liberty and the final ODB, extracts it with the platform's `IHP_rcx_patterns.rules`, reads our SDC with propagated clocks and a 5 % derate (early 0.95, late 1.05), and prints the worst setup and hold slack. A flow that stops prints no figure and fails. The script's reader of these logs is `sscg/flowreport.py`, with its tests in `tests/test_flowreport.py`.

The SDC is `flow/sscg_ctrl.sdc`. Its three clocks are set by the fastest each can run:

| Clock | Period | Reason |
|---|---|---|
| ref_clk (`clk`) | 8.0 ns | the 125 MHz reference |
| div_clk | 3.0 ns | modulus 16 in the fastest band at fast (5.2 GHz) |
| mon_clk | 5.4 ns | f_vco / 32 at the divider chain's top (5.9 GHz) |

Every other input has 2 ns of input delay and every output 2 ns of output delay, with a 0.1 ns and 0 ns minimum, driven by `sg13g2_buf_4` and loaded with 10 fF. The delays count from the mean clock arrival at the registers (`at_mean_arrival` from signoff's `sdc.tcl`), so the budgets follow the built tree. The flow therefore builds the tree without repairing timing (`SKIP_CTS_REPAIR_TIMING = 1`), reads the SDC again in `flow/post_cts.tcl` and repairs after that. The Gray counts from div_clk and mon_clk into their ref_clk synchronisers are bounded by one source period with `set_max_delay -ignore_clock_latency` and have no hold check. rst_n is a false path to the two counters in their own domains, which are read only as differences. Setup uncertainty is 0.2 ns and hold uncertainty 0.05 ns. The other settings are the kit's usual ones: `CTS_CLUSTER_SIZE = 8` and `CTS_BUF_DISTANCE = 100` for Liberty's fanout of 8 on the tree, tracks of 0.48 by 0.42 um on Metal1 to Metal5, a routing layer adjustment of 0.3, fillers without decap cells, and `HOLD_SLACK_MARGIN = 0.1`. ABC maps on the typical Liberty, whose delays run 1.58 times shorter than the slow one's on this logic, so `ABC_CLOCK_PERIOD_IN_PS` is 4600.

| Run | Cells | Flip-flops | Cell area (µm²) | Die (µm²) | Route violations | Setup, hold at slow (ns) | Setup, hold at fast (ns) | CPU, wall (s) |
|---|---|---|---|---|---|---|---|---|
| design review, before R39 | 8,484 | 590 | 109,000 | 216,000 | 0 | −3.80, met | not given, met | 2,700, 1,500 |
| attempt 1 | 8,453 | 680 | 113,061 | 222,723 | 0 | −0.945, 0.311 | 1.293, 0.102 | 1,735, 1,153 |
| attempt 2 (flow1) | 6,087 | 736 | 94,403 | 202,343 | 0 | 0.495, 0.300 | 1.270, 0.098 | 996, 805 |
| flow2, commit 60f6d7d | 6,087 | 736 | 94,403 | 202,343 | 0 | 0.495, 0.300 | 1.270, 0.098 | 1,028, 644 |

Attempt 1 ran the flow by hand (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk ...`, then `flow/check.tcl` and `flow/sta.tcl`) on the logic of commit 2b5b86a, with the write check already out of the single cycle, and with the configuration of 60f6d7d but for `ABC_CLOCK_PERIOD_IN_PS`, which was 8000. Its CPU and wall times are those of the flow alone. Attempt 2 is `signoff sim signoff/sscg.toml flow --out build/flow1` on the logic of e17b054 and the flow of 60f6d7d (but for the script's emptying of its work folder), with the changes of the design failures below. The run flow2 is the same command (`--out build/flow2`) on commit 60f6d7d itself, and it printed the same figures. The worst setup path at slow is now rst_n into the modulator's word register, which takes the falling edge (0.495 ns), and the worst hold is at fast from the monitor's decoded count to its last-count register (0.098 ns, against the 0.1 ns margin that the flow repairs hold to). CPU and wall times are those of a machine shared with one other job.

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

### SEARCH showed the band under trial

`SEARCH.CODE` read the band code that band search drives into the ring, so a read during a search returned the code under trial. In `search_readback`, a second search after a restart read 16, 14, 12 and 13 at 100, 500, 900 and 1300 cycles into it, where the register map promises the band of the last search that finished (12). Band search now latches its chosen code and its final count when a search finishes, and `SEARCH` reads those. A search cut short leaves them as they were. The same case now reads 12 and 258 throughout the second search, and 16 and 0 (the reset values) during the first.

### The write check took the whole cycle

The APB write check of `NDIV` and `DEPTH` multiplied the new step by 200,000 and 2,000 and compared the products with the 29-bit ratio, all between paddr and pwdata and both `pslverr` and the write enables. Through the stock flow it missed setup at slow by 3.80 ns (design review R39). A write to `NDIV` or `DEPTH` now takes two APB wait states. The operands are registered in the setup phase, the two bounds one cycle later and the comparison one cycle after that, and the write completes with `pready` in the third access cycle. The `registers` case checks the wait states of every register and both bounds at their edges from either side (`STEP` 2013 and 2014 at N = 24, N down to 19 + 1676000 × 2^-24 at `STEP` 838).

### The spread offset and the Gray decode after the write check

With the write check out of the way (attempt 1), setup at slow still failed by 0.945 ns in `ssc_profile`, whose ratio N − STEP × ramp held a 12 by 12 bit multiply and a 29-bit subtraction in one cycle. Band search and the monitor missed by up to 0.37 ns, both through the XOR chain that decodes the synchronised Gray counts. The offset STEP × ramp is now kept in a register that gains or loses one `STEP` each cycle, because the ramp moves by one each cycle, and `STEP` is taken at each period start, so a `DEPTH` write shows from the next period on. The Gray samplers register their decoded count, one cycle later than before, which no reader sees because each takes differences. ABC now maps for the slow corner's budget. Attempt 2 met every slack row. The `profile_triangle` case checks the ratio against N − STEP × ramp in every cycle of three periods with a `DEPTH` write in the middle of the first, and the monitor reads the same depth as before (0.4911 % against 0.4912 % on the 0.5013 % stream).

### One cycle of the free-running phase when spread came on

The profile's phase counter runs whenever the modulator runs, and restarts when spread comes on. In the cycle where spread rose, the ratio already took STEP × ramp of the old phase, so the modulator saw one cycle of a ratio up to 0.5 % low. The offset now applies from the cycle after spread comes on, when the phase has restarted at 0. This was found by reading the code while the offset was reworked. No bench had shown it.
