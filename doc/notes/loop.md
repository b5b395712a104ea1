# Whole transistor loop

The `loop` bench runs every analog block on transistors from `spice/sscg_top.sp`, with the modulator in co-simulation through d_cosim and Icarus, at the typical corner. It is a chain of short ngspice runs, each started from the node voltages that the run before it ended in:

| Run | What it does | Steps |
|---|---|---|
| `power_on` | both supplies ramp from zero in 200 ns with the codes preset, the ring enabled and the bias disabled, 250 ns | gear, at most 250 ps |
| `point` | operating point of the bias, the window ladder, the filter preset to vmid and the ring, wired as in the top, whose node voltages replace the power-on's | `op` |
| `wake` | the bias enabled from that state; the ring starts and the other blocks take their currents, 30 ns | trap with xmu = 0.49, 50 a VCO cycle |
| `start` | the ring runs 20 ns at vmid; its frequency over the last 20 cycles | trap with xmu = 0.49, 50 a VCO cycle |
| `neighbour`, `gain` | the neighbouring band at vmid, and the preset band 70 mV towards the target, side by side | as above |
| `closed` | the chosen band at the lock point, the first reference edge placed for a 250 ps phase error, then the loop closed for 72 reference cycles | as above |

With the bias disabled nothing starts in the power-on, which only brings the supplies and the logic's levels up. The operating point then gives the bias's outputs, vmid and the varactor bias their settled values, which a power-on with the bias running reaches only after microseconds (see below). The top as a whole has no operating point, so that deck keeps the four blocks that set the ring's frequency, and a bias output that only a left-out block took is loaded by a diode-connected sg13_hv_nmos of the same size. The wake run starts the ring within a few ns and gives the divider chain's bias mirror the 30 ns it takes to charge. The same start state serves the `cycles` bench. The restart holds every node of the IP at its saved voltage through the operating point (`.ic`), except the nets that the next run changes: the filter is preset anew, and the pump, the window comparators, the varactor bias and the code drivers are solved again from their saved voltages as guesses (`.nodeset`). In the ring the bench goes further, from the cells' netlist (`sscg/restart.py`). The bank line of a switched code bit is solved anew, because its switch changes state. So is every group of ring nets whose devices reach only re-solved nets, the supplies or each other. That takes in the joints between the segments of a resistor that the extraction splits (r_b in two, the tracking resistor in five and the quiet rail's resistor in twenty) and the quiet rail vq itself. A device on a re-solved net has its own nodes (a resistor's heat node, a MIM's inner node) solved anew too. The `divider` bench restarts its ring the same way.

Every run of the chain that stops on "timestep too small" at a time inside the run is run again from the same saved state with its maximum step 3 % shorter, at most twice (`with_retries` in `sscg/spiceio.py`). Each attempt has its own folder (`closed`, then `closed_retry1`, `closed_retry2`), the bench prints a comment line for each retry, and every figure comes from the attempt that finished. The bench prints `retries`, the count over the whole chain, and `cpu_s` includes the CPU of the attempts that stopped. A failed operating point, a failed measure or any other error is not retried. The `settle` and `cycles` benches use the same function.

The modulator is held in reset (modulus 23) until the first reference edge and starts from zero accumulators, so its own phase pattern has a mean of about −0.9 ns over the run, and placing the reference a fixed time after a divider edge left the loop a step of 1.4 ns to settle. The bench therefore runs the modulator RTL alone in Icarus (`rtl/mash_sequence.sv`), whose words match the counts of the transistor run cycle for cycle, and places the first reference edge so that the divider leads it by 250 ps on average over the run.

Band and fine codes are picked as band search would pick them. The `start` run measures the preset band at vmid (the window ladder's level), `neighbour` the next band towards the target, and the nearer of the two is kept. A second level of vtune in the kept band gives the ring's gain, and the lock point is where the line through the two points reaches 23.94 × 125 MHz. The closed run prints its own frequency before closure from the last two divider edges before the reference starts, at the reset modulus of 23. The bench starts from band 12, band search's choice on the extracted ring at tt, and walks on for as long as a neighbour comes nearer, so a ring that has moved costs one probe run a band.

The same chain, shortened, serves the `cycles` bench (doc/notes/settle.md): it keeps the preset band when its lock point lies inside the window, and its closed run takes the divider period from the target, so it needs one divider edge before the reference is placed, and stops after ten reference cycles.

The bench fits the model at the corner from its block benches (`model.measure`) and, after the closed run, runs `model.step_response` from the same band, fine code, N and phase step. `step_error_pct` is the largest difference of the two phase errors, each about its mean over the last 32 cycles, in percent of the run's step. The model runs once with the step and once without, and the difference is its response with the modulator's pattern taken out, as the run's error is. The fit needs nothing from the loop's runs, so it runs beside the closed run, in its own folder `fit/`, and is off the bench's critical path. `cpu_s` counts the loop's ngspice runs, and a comment line gives the CPU of every child process, the fit's included.

`locked` is 1 when the phase error, with the modulator's own pattern removed, stays within 50 ps of its final mean over the last 32 reference cycles, the means of that window's two halves differ by at most 25 ps (a drift that would leave the band within one more window), and every divider cycle in the window counted its commanded modulus. Power is printed only from a locked run, averaged over that window, from the IP's two rails. The post-divider load on clk_out, the logic's drivers and its static levels each have their own source.

## Result

`signoff sim signoff/sscg.toml loop --corner tt` on 2026-12-22 (schematic, commit 1245747, the last 25 minutes beside a CI run): band 16 kept (3.0155 GHz at vmid against 2.9491 GHz in band 17), 598 MHz/V between 0.508 and 0.578 V, preset 0.5399 V, 2.9933 GHz before closure (0.028 % off the target); settled within 50 ps in 0.208 µs, static phase error 24.2 ps, no count error and no window flag over the last 32 of 66 reference cycles, vtune 0.5384 V at the end, and 47.22 mW from both rails. `step_error_pct` against the model started from the run's measured state is 3.43 %. No run needed a retry.

| Run | CPU (s) | Time points |
|---|---|---|
| `power_on`, 250 ns | 17 | 1,131 |
| `wake`, 30 ns | 70 | 4,558 |
| `start`, 20 ns | 56 | 3,039 |
| `band16`, `gain17`, `gain16`, 12 ns each | 29, 30, 29 | 1,831, 1,830, 1,830 |
| `closed`, 540 ns | 1,642 | 81,557 |
| whole bench (`cpu_s`, `timepoints`) | 1,874 | 95,776 |

The 47.22 mW against the 42.97 mW of the last run before the repairs is mostly the divider's new limiter (about 1.4 mA from vcc, `divider.md`) and the window ladder fed by the bias.

On the extracted ring (`signoff run signoff/sscg.toml -j 8` in a fresh clone of 291d418 on 2026-12-22, the ring's netlist from `signoff extract`) the loop did not lock: band 13 kept (2.96818 GHz at vmid 0.5784 V against 3.03992 GHz in band 12), 436.5 MHz/V between vmid and 0.6484 V, preset 0.6341 V, 0.017 % off the target before closure. Over the 65 reference cycles of the closed run every divider cycle counted its modulus and no window flag rose, the static phase error was 14.8 ps, but the phase error with the modulator's pattern removed was still drifting by 3.7 ps a cycle at the end, so `locked` is 0, no power is printed, and `step_error_pct` is 41.75 %. The closed run took 1,938 s of CPU for 81,548 time points, the whole bench 2,658 s and 103,126 time points, and one probe run (`band12`) needed a retry at a 3 % shorter step. The failure note below gives the cause.

## Design failures

### Operating point of the whole top

The operating point of the whole top fails in every form ngspice offers (Newton, gmin and source stepping, and the transient operating point), and also with `.nodeset` on every node from a settled power-on run. The detector's reset path is a loop with an odd number of inversions while a clock input sits high or at mid-rail, and the divider chain's latches saw a balanced clock from the ring's balanced tap. Every run therefore starts from a supply ramp or from a saved state.

### Dividers with a balanced clock

The first loop stopped at 89 ns with "timestep too small", as the bias came up and before the ring ran. The divider chain alone, with its clock pair held balanced, stops the same way at 86 ns with 16.7 ps steps, because its latches carry current with no clean clock. The prescaler with a balanced clock runs free near 8.5 GHz in its first stage. Both inputs now carry a built-in offset of about 30 mV (a kit resistor in the `n` follower's emitter: 75 Ω at 0.4 mA in `divchain`, 150 Ω at 0.2 mA in `prescaler`), which also keeps mon_clk and div_clk quiet on silicon while the ring is off. The chain alone then runs through 200 ns and holds 33 mV across its first clock pair. The prescaler still toggles a few times while the bias comes up, because the offset grows with the follower current, and then holds.

### Power-on at coarse steps

The power-on with trap failed between 62 and 80 ns at every maximum step from 50 ps to 1 ns, always while the prescaler's latches resolved their first state as the bias came up. Cut down to the bias and the prescaler, the deck failed the same way, and a larger offset (45 and 63 mV) did not help. With gear the whole top runs through at 250 and 500 ps. KLU fails the operating point at zero supply, so the power-on uses the default solver.

### Ring enabled in the restart

With the ring enabled only at the start of the restarted run, it took 25 ns to start, because its tail mirrors' gates (about 2.6 pF) charge from the 50 µA reference, and its frequency was still falling by 1.2 MHz a nanosecond at 45 ns. The ring is now enabled in the power-on.

### Modulator word during the power-on

The modulator resets synchronously, and with the reference held low during the power-on its word stayed unknown, so the divider ran at a modulus of 16 and the closed run placed its reference edge from a wrong period. Every run now begins on a falling reference edge, which the modulator answers with the reset word (modulus 23).

### Newton stalls with trap

With pure trap at 50 steps a cycle, one closed run stopped at 6.5 ns and one start run at 31.8 ns with "timestep too small". The device that ngspice names changed with a bystander's settings (the post-divider load's latch, then the monitor converter's follower), and at the failing step the fastest nodes were the clock pair's emitters in the first divider cell. Neither more Newton iterations (itl4 = 100) nor a larger gmin got past the point, while any change of the step sequence did, which points at trap's point-to-point ringing on those stiff nodes. Gear runs both decks through, but reads the ring 0.85 % slow against trap at 100 steps a cycle (2.9977 GHz), which moves the lock point by some 50 mV. Trap with xmu = 0.49 runs both through and reads 2.9967 GHz (pure trap at 50 steps: 2.9927 GHz), so every restarted run uses it. A 1 TΩ shunt on every node got one run through but not the next, so it is not kept.

### Earlier attempts

Before the restarts, the bench ran from the supply ramp alone. At 20 steps a VCO cycle it stopped at 89 ns (above), and at 50 steps a cycle it passed the ring's start and the reference alignment but took about 33 CPU minutes for 190 ns on a loaded machine. It also kicked the balanced ring with an ideal current source on a tap, which the ring now does without, and preset vtune from the unloaded ring's figures (0.517 V), which left the loaded ring 1.2 % fast.

### Power-on with the mended bias start-up

After the bias's start-up was mended for its mismatch samples (a faster amplifier, long matched drivers and a three-times copy, `doc/notes/bias.md`), the power-on stopped twice. First its operating point at zero supply failed in every stepping method, with the filter held at vmid by `.ic` while every rail was at zero; the filter is now preset only in the later runs, and the search converges at once. Then the transient stopped between 22 and 36 ns with "timestep too small" on a ring or prescaler npn, as the bias's start-up drove its outputs, with 250 ps and 50 ps steps and with supply ramps of 2 and 20 ns (tt, and the ten-cycle bench's power-on at slow). The whole top with the previous bias ran through the same deck. At 50 ps steps with a 200 ns ramp it stopped at 165 ns on a ring npn, because gear at such steps no longer holds the enabled ring at its balanced point. The supplies now ramp in 200 ns at 250 ps steps, which runs through the power-on at tt in 115 s of CPU and is also nearer a real supply. The bank gates' quiet rail `vq` (200 kΩ into 5 pF, about 1 µs) starts at vdd by `.ic`, because the power-on is shorter than its settling.

### Drift after an 800 ns power-on

With the 200 ns ramp the whole chain ran through at tt, but the loop did not lock (`signoff sim signoff/sscg.toml loop --corner tt`, schematic, 2026-12-21). The phase error, with the modulator's pattern removed, went from 642 ps to about 1.19 ns over the 64 cycles and was still creeping in the last window, so `locked` was 0 and `step_error_pct` 21.8 %. Reading the ring's frequency against vtune over the closed run showed why. At a given vtune the ring slowed steadily, by 10 MHz in 500 ns, and the loop followed that ramp some 550 ps behind.

The bank gates' quiet rail `vq` was the first suspect. The power-on's `.ic` had set it to vdd, but the supply ramp then pulled it down to 1.096 V, and it was recharging through its 1 µs RC during the closed run. The start run now sets it to vdd again, where the operating point of `ring_bands` puts it (1.1998 V at tt). A second run with that change drifted the same way, so `vq` was not the cause.

A 3 µs power-on that wrote the bias's and the ring's reference nodes found it. The bias's output mirrors settle through their 50 kΩ gate filter with a time constant of about 0.7 µs, so after 800 ns `vmid` (the ring's `vref`) still rose by 3.1 mV and the varactor bias fell by 7 mV over the next 2 µs. The blocks' own benches start from their operating point, and the sequencer waits over a microsecond before band search, so neither sees this. The power-on was then made 2.5 µs long, after which both nodes move by less than 0.2 mV, for about 100 s more of CPU.

The first run with the 2.5 µs power-on placed the band, gain and preset as before, and its closed run then stopped at 317 ns with "timestep too small", named on an npn of the bench's post-divider load, a bystander as in the earlier stops. That run gave no figure.

### Start from the bias's operating point

The closed run after the 2.5 µs power-on stopped at 317 ns on "timestep too small", and the power-on itself cost more than the start runs together. The ten-cycle bench had already met the same stops at slow and fast while the bias's start-up drove its outputs, and had cured them with a start state from the bias's operating point. The loop now starts the same way: a 250 ns power-on with the bias disabled, the operating point of the bias, ladder, filter and ring, and a 30 ns wake run. The bias's mirrors start settled, so the ring no longer drifts in the closed run, and the run above locked with no retry in 1,874 s of CPU, against 3,280 s for the last locked run before the repairs (commit 8149c62).

### Lock point above vmid on the extracted ring

Cause: on the extracted ring the bands nearest 3.0 GHz at tt straddle it almost evenly (band 12 at +1.33 %, band 13 at −1.06 % at vmid), and the bench, as band search does, keeps the nearer, band 13, whose lock point (0.634 V) lies above vmid. There the varactor's curve flattens: in the closed run vtune fell 24 mV while the ring slowed by 0.18 %, about 225 MHz/V, against 709 MHz/V at band 12's lock point of 0.533 V (`pump_spur`) and the 598 MHz/V at 0.540 V of the schematic run above. The loop's crossover falls by about the same factor, and the 630 ps start leaves it in its slow tail (the ring still 0.05 % slow after 500 ns) when the run ends. The model's fit at tt keeps band 12, so the model's response does not follow the run either. The tuning range above vmid is 88 MHz at tt against 144 MHz below it (model fit on the extracted ring), so a lock point below vmid has both the wider range and the higher gain.

Fix, second attempt (not kept): the varactor bias's DC level was lowered by taking out the source mirror `xmpi`, which had lifted V_b by about 0.2 V (8 % of vcc) when `xrbl` set the supply tracking ratio. A DC sweep of the V-to-I (extracted ring at tt) put V_b at vmid from 1.560 to 1.363 V, and the steepest point of df/dV_b (near 1.35 V) moved onto vmid. The tuning curve of band 12 (the model's fit decks on the extracted ring at tt) then gave 346, 590, 703, 708, 591 and 375 MHz/V around 0.375, 0.475, 0.539, 0.614, 0.675 and 0.775 V, against 492, 700, 687, 528, 408 and 262 before, and the band frequencies at vmid fell by about 2 %.

- The typical loop (`signoff sim signoff/sscg.toml loop --corner tt`, extracted ring, 2026-12-23) kept band 12 at 0.602 V and measured 603.6 MHz/V. Its error settled with a time constant of about 14 reference cycles, but the last 32 of 64 cycles still spanned 60 ps and their halves differed by 28 ps (25 allowed), so `locked` was 0 (step agreement 24.82 %).
- ring_bands (extracted) improved: overlap 6.17 / 4.55 / 6.32 % at tt / slow / fast, Kvco 570 / 512 / 570 MHz/V.
- But the vcc supply deviation (ring_psr, extracted ring) rose to 4.99 ps at tt, 4.18 at slow and 6.82 at fast, with five mismatch samples at fast from 6.25 to 7.66 ps, over the 6 ps row. At the steeper point of the varactor's curve, the tail and load paths grow by a third (at fast +0.0175 and -0.0263 against +0.0130 and -0.0191), and the tracking ratio cannot take that back: the varactor's own share of the period push is only K(1 - 0.92), about -0.0003. So the ring went back to the level with `xmpi`.

Fix, third attempt: the closed run's length. An exponential fitted to cycles 30 to 64 of the first attempt's corrected error (rms residual 1.2 ps) decays with 29 reference cycles. After 96 cycles the last window's halves would still differ by 35 ps, and after 128 by 12 ps. The closed run now lasts 128 reference cycles, and the specification's own wording is that the loop runs until the phase error has settled. Band search keeps the nearer band of its pair, as the architecture and the review's R6 have it, so a lock point above vmid, with the lower gain there, remains a case the loop must meet. A pump-current trim set from band search (`loop_bandwidth_trim`) would hold the crossover. A varactor bias centred on vmid would also do it, if the ring's supply push were balanced again at the steeper point.

Result of the third attempt (`signoff sim signoff/sscg.toml loop --corner tt`, extracted ring, 2026-12-23, commit 2aa855c): the run kept band 13 at 0.634 V as before and locked. `locked` 1, settled within 50 ps in 0.56 µs, every divider cycle of the last window counted right, 46.92 mW from both rails. The corrected error rose from 644 ps to about 1,105 ps and held there over the last 32 of 129 cycles. The closed run took 3,023 s of CPU for 159,154 time points, and the whole bench 4,163 s with one retry of the `band12` probe.

The static phase error is 154 ps, against 24.2 ps on the schematic at band 16's 0.54 V. In charge, that is about 1.2 µA drawn from the filter on average at 0.64 V. The model fitted at tt keeps band 12 and can match the settled error only with a leak of −997 nA, so `step_error_pct` is 48.29 % (pending). Where that offset comes from (the pump's up and down pulses under the modulator's pattern at the higher vtune, or a leak at the filter) has not been traced.

### Restarts on the extracted ring

Cause of the 154 ps: every restarted run (the band and gain probes and the closed run) holds each node at its saved voltage except the nets that it solves anew, and those nets were picked by the schematic's instance names. The extracted ring numbers its devices (`X272` is the varactor bias's MIM `xcb`) and flattens its nets with underscores (`xqb2_a` for `xqb2.a`, `xl4n_c2` for `xl4n.c2`). So on the extracted ring the MIM plate on vb, the heat nodes of vb's resistors, the code drivers' inner nets and the bank nodes of a changed bit were all held at the start run's voltages, and the operating point solved vb and the bank lines around them.

A diagnostic run of 600 ns from the closed deck at band 13 with the pump parked and vtune held showed the effect. vb started at the start run's 1.561 V (band 17 at vmid) and rose to 1.692 V with a time constant of about 6 ns. The lines of the two bank bits that turn on (b2, b3) started low and charged their gates from the quiet rail vq at once, so vq fell by 71 mV in 2 ns and then recovered through its 200 kΩ and 5 pF with about 1.15 µs. As vq recovered, the ring slowed from 2.9982 GHz (40 to 80 ns) to 2.9926 GHz (520 to 560 ns) at a fixed vtune, about 0.24 MHz for each mV of vq. The closed loop tracked that ramp of about 9 MHz over its run, which gave the static phase error of 154 ps, the slow tail and the model's fitted leak of −997 nA, and each probe read its band with its own part of the dip.

Fix: the bench reads the ring's kit devices and their nets from the cells' netlist (now `sscg/restart.py`), and a restart solves anew the own nodes of every device on a re-solved net, as well as the flattened code-driver and bank nets. On the schematic the names matched already. The `cycles` bench uses the same restart.

Result (`signoff sim signoff/sscg.toml loop --corner tt`, extracted ring, 2026-12-23, commit 5ee9220, run loop4): band 12 kept (3.02153 GHz at vmid against 2.95411 GHz in band 13), 601.2 MHz/V between 0.508 V and vmid, preset 0.5301 V, 0.038 % off the target before closure. `locked` 1, settled within 50 ps in 0.44 µs, static phase error −1.8 ps, every count right, 47.22 mW. The closed run took 3,355 s of CPU for 159,151 time points and the whole bench 3,822 s with no retry. The ring's frequency against its two probe points now stays within 1.5 MHz from 200 ns to the end, where it had drifted by 9 MHz. The model fits a leak of −12 nA, but `step_error_pct` is still 40.99 %. The run's error overshoots to +88 ps after 32 cycles and decays over about 25 cycles, while the model's overshoots by 16 ps. Over the first 200 ns the ring runs up to 1.7 MHz slower than over the rest of the run at the same mean vtune, while the pump's pulses are largest, and the probes and the frequency before closure are read within 16 ns of a restart, while vb is still settling from its operating point (about 70 mV below its level in oscillation). Neither is in the model, and they have not been followed further. The `cycles` runs at slow and fast keep their bands (5 and 23) and still meet every count and the correction (run cycles4, same commit), with presets of 0.606 and 0.612 V where the held nets had given 0.564 and 0.594 V.

The dip itself is real on silicon: a code step that turns bank bits on draws their gate charge from vq, and the ring then moves by up to about 0.5 % over a few µs. Band search counts 32 reference cycles after each step, so its counts carry part of that recovery, and neither band search nor the model knows of it.

### Held joints of split resistors

Cause: the extraction splits r_b into two segments and the tracking resistor into five, and the restart still held their joints at the start run's voltages. The operating point of a probe then moved vb by only 45 % of its true change, and vb settled the rest of the way with about 4.7 ns after each restart (about 88 mV in `gain12`). The gain probe read its band while vb was still high, so it measured 601 MHz/V where the ring has about 670, the preset landed 4.7 mV low, and the frequency before closure was read from the first two divider edges of the closed run, again while vb settled. The model therefore started 0.14 % away from the ring, which gave the run's overshoot of +88 ps and most of the 40.99 %.

Fix: the restart takes the nets it solves anew from the ring's netlist, flattened through every level (`sscg/restart.py`). A group of ring nets whose devices reach only re-solved nets, the supplies or each other is solved anew, which finds every joint of a split resistor and the quiet rail, and the bank line of a switched bit is found from the switch its code line drives. The closed run reads the frequency before closure from the last two divider edges before the reference starts. Each restarted run prints vb at its operating point and its move over the run, and `probe_vb_move_mv` is the largest move over the probes. Tests are in `tests/test_loop_chain.py`.

Result (`signoff sim signoff/sscg.toml loop --corner tt --out build/loop5`, extracted ring, 2026-12-23, the tree of 965b662 with the restart of d506015 and the closed run cut to 96 cycles, run loop5): vb stays within 0.06 mV of its operating point in the start run and in every probe. Band 12 kept (3.02152 GHz at vmid against 2.95413 GHz in band 13), 670.7 MHz/V between 0.5084 V and vmid, preset 0.5351 V, 2.99344 GHz before closure. That is 0.031 % fast, because the tuning curve bows above the line through the two points. `locked` 1, settled within 50 ps in 0.176 µs (22 cycles), static phase error −10.2 ps, every count right, no window flag, 47.22 mW, and `step_error_pct` 6.88 % with a fitted leak of +142.5 nA. The closed run took 3,370 s of CPU for 120,354 time points, and the bench 4,292 s and 4,221 s of wall time, on a machine that ran 15 to 25 other simulations at the time. No run needed a retry. No change to the model was needed.

### Length of the closed run

The closed run used to last 128 reference cycles, sized from the slow tail of the runs with held nets (29 cycles). After the mend the error with the modulator's pattern removed falls from −283 ps about its final mean to within 50 ps at cycle 22, overshoots by 25 ps at cycle 40, and stays within 5 ps from cycle 60 (run loop5, `lock_transient.csv` in the run's folder). `locked` needs the error inside 50 ps over the last 32 cycles with the halves of that window within 25 ps of each other. The run now lasts 72 cycles: 22 to settle and 32 for the window leave 18 to spare, the window starts after the overshoot's peak (cut at 72 cycles, loop5's error settles at cycle 23 and its last window's halves differ by 10 ps), and a lock point with some 40 % less gain (as band 13's above vmid) would still settle before the window. The 250 ps starting step is kept, because its overshoot stays well inside the 50 ps band and the step agreement is judged as a share of the step.

The bench also starts from band 12 rather than band 17, which the schematic ring's band table had given. From band 17 it walked through five bands to band 12, a probe run each (about 90 s of CPU apiece), before the gain probe.

Result on the column layout (`signoff sim signoff/sscg.toml loop --corner tt --out build/loop6`, extracted ring, 2026-12-23, commit 82f9a6f, run loop6, beside four to eight other simulations): the column floorplan moved the bands up by about 1.5 %, so from band 12 (3.06620 GHz at vmid) the bench walked to band 13 (2.99677 GHz, against 2.93939 GHz in band 14). It measured 662.3 MHz/V between 0.5084 V and vmid, preset vtune to 0.5720 V and ran 0.016 % fast before closure, and vb stayed within 0.06 mV of its operating point in every restarted run after the wake run. The error with the modulator's pattern removed fell from −327 ps about its final mean to within 50 ps in 0.200 µs (25 cycles), overshot by 11 ps at cycle 40, and the last window's halves differ by 11 ps. `locked` 1, static phase error 26.0 ps, every count right, no window flag, 47.13 mW, and `step_error_pct` 3.60 % with a fitted leak of +15.5 nA. The closed run of 72 cycles took 2,452 s of CPU for 91,244 time points, the bench 3,099 s (3,749 s with the fit beside it) and 3,025 s of wall time, with no retry. `doc/lock_transient.png` is this run's phase error and vtune (`python3 doc/plot_lock_transient.py build/loop6/spec/loop/tt/lock_transient.csv doc/lock_transient.png "..."`).

The `cycles` bench on the same commit kept band 13 at tt (preset 0.536 V) and band 5 at slow (0.523 V) with one probe each, and counted every modulus with a correction of the right sign: 681 and 731 s of CPU (runs cyc_tt and cyc_slow).

