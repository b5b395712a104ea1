# Settling run and ten cycles on transistors

The whole transistor loop costs about 50 CPU minutes at one corner, so at every corner two shorter runs stand in for it. The `settle` bench closes the loop with the ring and the divider chain as behavioural models fitted at that corner, and the pfd, cp, lpf, vwin and bias on transistors, and runs from preset codes with a phase error until the loop has settled. The `cycles` bench runs ten reference cycles of the whole transistor loop, started in lock with a small phase error, and checks the divider's counts and the sign of the pump's correction.

## Settling run

`sscg/settle.py` first fits the model at the corner from its block benches (`model.measure`, as the `model` bench does) and then builds its deck:

| Part | Model |
|---|---|
| bias, pfd, cp, lpf, vwin | transistors, taken from `spice/sscg_top.sp` with the top's own wiring |
| ring | `beh_ring_curve`: the fit's tuning curve in the preset band, as a B source's pwl table 5 mV apart over the measured range and held beyond it, integrated into the ring's phase |
| modreg, divider chain, c2cmos | `beh_divchain`: counts 16 + P with the word retimed as modreg does, and the fit's divider delay |
| modulator | `rtl/mash111.sv` at N = 23.94 in d_cosim, through the logic's output drivers |

The preset band is the one band search would keep: the band nearest 2.9925 GHz at vmid whose lock point lies inside the window. The filter starts at that lock point, the modulator is held in reset, and the run stops after 24 ns to read a divider edge. The first reference edge is then placed so that the divider leads it by 1 ns on average over the run, once the modulator's own phase pattern from reset is taken out, and the pump and modulator start 1 ns after that edge. The run's length comes from the model at the corner: its own settling from a step of 1.2 ns (the runs' steps held their static error as well, 1.10 to 1.16 ns for the 1 ns placed), stretched by 1.3, plus two 32-cycle windows, and at least 112 cycles (`run_cycles`). With the fits of the CI run of 5b13d91 that gives 224 cycles at tt, 256 at slow and 224 at fast.

`locked` is 1 when the phase error, with the modulator's pattern removed, stays within 50 ps of its final mean over the last 32 cycles, the means of that window's halves differ by at most 25 ps, every divider cycle in the window counted its commanded modulus, and neither window comparator fired there. `step_error_pct` is the largest difference between the run's phase error and the model's, each taken about its mean over the last 32 cycles, in percent of the run's step. The model runs `model.step_response` from the same band, fine code and N, once with the run's step and once without, and the difference of the two is its response with the modulator pattern taken out.

A loop that runs away (a divider edge more than 2 ns from its reference edge in the last window) prints `locked = 0` and no step figure. `python3 -m sscg.settle --fit fit.json` runs the deck from a fit that the `model` bench wrote, and `--typical` from the typed-in one.

Because the behavioural divider sees the ring only at time points, each divider edge carries up to one step of jitter (21 ps at 16 steps a VCO cycle). That is well inside the 50 ps lock band and 2 % of the step.

## Ten cycles on transistors

`benches/cycles.py` reuses the chain of the `loop` bench (`benches/loop.py`) with a start state of its own. The supplies ramp in 200 ns with the bias disabled and the run ends at 250 ns, so no block starts. The bias, the window ladder, the filter (preset to vmid) and the ring, wired as in the top, then take their operating point in a deck of their own (`point`), with a diode load on every bias output that a left-out block takes. Their node voltages replace those of the power-on, and a 30 ns wake run at the fine steps enables the bias and lets the dividers, prescaler, output buffer and converters take their currents while the ring starts. From there the chain is the loop bench's: the ring started at vmid in the preset band of the corner, and one more level of vtune for the gain, which gives the lock point. The neighbouring band is not measured unless the lock point falls within 20 mV of a window threshold. The closed run then places the first reference edge so that the divider leads by 250 ps on average, and stops 9.6 reference periods later.

The modulator runs at N = 23.75, compiled from `rtl/mash111.sv` into the run's folder. After its three reset words (23), its modulus changes every cycle (26, 21, 26, 22, 25, 23, 24), and the words 5 to 10 flip every bit of P. At N = 24.00 the modulus would stay at 24 for hundreds of cycles.

| Figure | Meaning |
|---|---|
| `count_errors` | divider cycles whose count of ring periods differs from the word present at the divider edge before |
| `correction_ok` | 1 when the net charge into the filter's capacitors, summed over nine comparisons, has the sign that reduces the mean phase error and is at least 10 fC |
| `p_bits_flipped` | bits of P that change over the counted cycles; the bench fails below 4 |

The charge comes from the currents of every kit capacitor in `lpf`, read from the netlist and saved as `@c...[i]`, so it is the pump's net charge less the small currents that the ring's varactor bias, the window comparators and the preset gates draw from the filter.

## Results

All runs below are on the schematic, on a machine running about fourteen ngspice processes on eight cores, so their CPU times are about twice those of a quiet machine (the closed `cycles` runs took 66 to 92 ms a time point, the whole loop's closed run 35 ms on a quieter one). The `cycles` runs and the settling runs with the typed-in fit used the committed netlists of the blocks, before the ring's vref port, the HBT-referenced window ladder and the new pump current. The settling runs with a measured fit used the working netlists of 15:19 UTC with those changes, and the fit that the `model` bench wrote at the same corner (fit.json), read with `--fit`.

| Run | Corner | Result | CPU | Time points |
|---|---|---|---|---|
| `cycles` | tt | count_errors 0 over 9 counted cycles (23 23 23 26 21 26 22 25 23), every P bit flipped, mean phase error −304.6 ps, net charge −256.3 fC, correction_ok 1 | 1671 s | 26,008 |
| `cycles` | slow | count_errors 0 over 8 counted cycles (23 23 23 26 21 26 22 25), every P bit flipped, mean phase error −322.4 ps, net charge −254.7 fC, correction_ok 1 | 1875 s | 19,837 |
| `cycles` | fast | count_errors 5 of 8: every odd modulus counted one short (22 22 22 26 20 26 22 24 for 23 23 23 26 21 26 22 25), every P bit flipped, mean phase error −1702.9 ps, net charge −1492.5 fC, correction_ok 1 | 1992 s | 22,127 |
| `settle`, typed-in fit (`model.typical`) | tt | locked 1, settled within 50 ps in 0.464 µs, static phase error 56.2 ps, step −1105 ps, step_error_pct 17.04, no count error, no window flag | 437 s | 53,914 |
| `settle`, measured fit (band 16, 3.0211 GHz, 621 MHz/V, 63.5 µA, divider 786 ps) | tt | locked 1, settled in 0.568 µs, static phase error 72.2 ps, step −1101 ps, step_error_pct 8.25, no count error, no window flag | 691 s | 53,802 |
| `settle`, measured fit (band 8, 2.9598 GHz, 556 MHz/V, 58.8 µA, divider 1033 ps) | slow | locked 1, settled in 0.560 µs, static phase error 102.2 ps, step −1116 ps, step_error_pct 8.57 | 520 s | 51,650 |
| `settle`, measured fit (band 27, 2.9940 GHz, 590 MHz/V, 69.6 µA, divider 608 ps) | fast | locked 0: inside 50 ps from cycle 75, but the halves of the last window differ by 28.6 ps against 25 ps; step_error_pct 10.51, no count error, no window flag | 570 s | 55,532 |
| `settle`, fit with the tuning curve (band 16, 625.6 MHz/V at the preset 0.5292 V, 63.28 µA, divider 786 ps) | tt | locked 1, settled in 0.560 µs, static phase error 70.9 ps, step −1099 ps, step_error_pct 8.33, no count error, no window flag | 337 s | 53,767 |
| `settle`, fit with the tuning curve (band 8, 482.1 MHz/V at 0.6566 V, 58.19 µA, divider 1033 ps) | slow | locked 1, settled in 0.592 µs, static phase error 120.7 ps, step −1134 ps, step_error_pct 10.47, no count error, no window flag | 392 s | 51,630 |
| `settle`, fit with the tuning curve (band 27, 527.1 MHz/V at 0.5656 V, 68.80 µA, divider 626 ps) | fast | locked 0: 17 count errors and step_error_pct 38.93 as printed, from the counting failure below; counted again with the mended boundaries, no count error and step_error_pct 13.56, but the error overshoots by 118 ps and the halves of the last window still differ by 36.6 ps against 25 ps | 366 s | 55,660 |
| `settle` with `updn_swap.patch`, typed-in fit | tt | locked 0: vtune ran to 0.957 V, the window's `hi` fired, the divider ended 46.7 ns off its reference | 880 s | 55,144 |

At slow the chain ran in two parts: the bench's own run was stopped by its 30-minute limit in the closed run, and the closed run was then started by hand from the same saved start state, lock point and code as `ten_cycles` takes them. Band 8 (3.0224 GHz at vmid) put its lock point at 0.451 V, 1 mV above the low threshold, so band 9 (2.9400 GHz) was kept, with 493 MHz/V and the lock point at 0.6045 V; the preset band at slow is now 9. The figure above counts the power-on, the start, the gain of band 9 and the closed run (143, 336, 234 and 1162 s), which is what the bench now runs.

At fast the bench's run was stopped after the start, because band 25 (3.1336 GHz at vmid) lay 5.6 % above the target and its fallback search would have run past the limit. Band 27 (3.0139 GHz, 583 MHz/V, lock point 0.5263 V) was then measured by hand from the saved start, and the closed run followed as `ten_cycles` runs it; the preset band at fast is now 27. The figure counts the power-on, the start, band 27, its gain and the closed run (133, 215, 204, 199 and 1241 s).

The fast run misses `lock_count`: the divider counts every odd modulus one short, as if P0 were held low, while every even modulus counts right. Each short cycle moves the divider edge 0.3 ns early, which is why the phase error runs from −10 ps to −2.1 ns within the ten cycles. The cause lies in the P0 path (modreg or the first cell of the divider chain) at ff, −40 °C and the high rails, and has not been found yet. The `divider` bench has not finished at fast either, so no other run shows it.

The `cycles` run at tt used the longer chain (the neighbouring band measured, and two divider edges before the reference is placed): 113 s for the power-on, 227 s for the start, 139 and 142 s for the gain and neighbour probes, and 1050 s for the closed run of 106 ns.

With the typed-in fit the model's response is faster than the run's in the first 15 cycles (−242 against −427 ps at cycle 12 of a −1105 ps step), which sets the 17 %. With the fit measured at the corner on the same netlists as the run, the difference falls to 8.25 % at tt, 8.57 % at slow and 10.51 % at fast.

At fast the 112 cycles are too few: the error overshoots by 123 ps and is still drifting by about 1 ps a cycle over the last window, so the lock test's drift limit fails although every cycle lies inside the band. The model's own response at fast needs about 160 cycles to come within 50 ps of its final value and stay there, so the run must be sized from the corner's settling time plus two windows (as R12 asks of the whole loop), at some 40 % more CPU. It stayed that way until the CI run of 5b13d91 missed `lock_settle` at slow and fast (see Design failures).

The three runs with the tuning curve ran `python3 -m sscg.settle --fit fit.json` on 2026-12-22 with the header, netlists and fit of a `signoff sim signoff/sscg.toml model_fit --corner CORNER` run of the same revision, one ngspice at a time on a loaded machine. The fast run was counted again offline with `sscg.phase.analyse` as mended, on its own waves.

## Design failures

### Settling run too short at slow and fast

In the CI run of 5b13d91 the settling run at 112 cycles held lock at tt and missed it at slow and fast (schematic). Every cycle of the last window lay inside the 50 ps band, but the means of the window's halves differed by 29.5 ps at slow and 36.6 ps at fast, against the 25 ps allowed, because the error was still in its tail. The loop's zero gives the phase-step response an overshoot of about 16 % and then a slow tail, some 45 cycles at tt and longer at slow, where the loop crosses over at 1.08 MHz. With a 1 ns step, that tail stays above the lock test's drift limit for over 100 cycles. The model gives the same shape, so the run is now sized from the model's own settling at the corner (see above). At slow the longer run (`signoff sim signoff/sscg.toml settle --corner slow`, 2026-12-22, schematic) locked: settled in 1.064 µs with a static phase error of 29.1 ps and `step_error_pct` 12.33 %.

### Divider edges on a VCO crossing

At fast the fit's divider delay came out at 626 ps, and with the behavioural chain's own gate and bridge delays div_clk crossed vdd/2 within a picosecond of the VCO crossing two periods after the count's last edge. `sscg.phase.analyse` counted the VCO crossings between divider edges, so that crossing fell into one cycle or the next from cycle to cycle: 17 counts in the last window read one off, and the corrected error jumped by whole VCO periods. Counting the same edges between boundaries moved back by up to one period, with each boundary half a period from the crossings (`sscg.phase.count_boundaries`), gave every commanded modulus. The divider chain itself had counted right throughout.


### Filter preset lost in the operating point

With bias_en driven from the logic's supply through a kit resistor, the operating point of the settling deck failed in gmin and source stepping, and ngspice fell back on a transient start, which ignores `.ic`. The filter then started at 0.06 V instead of the lock point, the loop slewed for 200 ns and the word was read mid-change. With bias_en tied to vdd, as in the block benches, Newton converges in dynamic gmin stepping. The bench now fails whenever the log shows a transient start or vtune does not start at the preset.

### Divider latency of the behavioural chain

`beh_divider` applies a word to the cycle that the capturing edge starts, while modreg and the divider chain apply it one cycle later. The first settling run counted 26 of 32 cycles wrong in its window for that reason alone, although the loop had settled. `beh_divchain` adds modreg's retiming stage ahead of `beh_divider`.
