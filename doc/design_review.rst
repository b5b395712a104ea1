Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan.
Each finding below was worked by hand from the plan's numbers, and the plan was fixed before any
block was drawn up. A second reading of the plan added C1 and C2. The last column says which
test or run covers the case today, and which part it waits for when it is not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A varactor bias whose current rises with vtune gives a negative Kvco, and the loop runs to
       a rail as soon as the preset is released.
     - serious
     - The V-to-I current falls as vtune rises, so Kvco is positive.
     - Covered in part: ``ring_bands`` prints ``kvco_sign`` (+1 over every band at every corner,
       schematic), and the typical ``loop`` run measures a positive gain on the loaded ring and
       locks from its preset. The ``cycles`` bench prints ``correction_ok``, the sign of the
       pump's net charge against the phase error, at every corner.
   * - R2
     - An NMOS varactor in the grounded substrate sees vcc ripple on gate and source but not on
       its body, which alone uses most of the pushing budget.
     - serious
     - sg13_hv_pmos varactors in their own n-well with source, drain and well on the bias node
       V_b, which follows vcc.
     - Covered: ``ring_psr`` at every corner and five mismatch samples, and the time-domain tool
       prints the varactor bias path's share of the supply gain. The row is met at every
       corner on the schematic (1.35, 5.01 and 3.59 ps at tt, slow and fast) and on the
       extracted ring (4.12, 4.69 and 4.54 ps; 3.97 to 5.52 ps on five samples at tt). The
       fault ``tests/faults/varactor_filter_to_vss.patch`` (C_b to vss, in the layout script and
       the schematic) moves the extracted ring's deviation to 5.36, 2.98 and 6.54 ps at tt, slow and fast, so
       the row catches it at fast (``signoff sim`` of ``ring_psr`` on a patched copy,
       2026-12-22). On the ring with the filtered varactor-bias tail (4053b61) the fault is aimed
       at ``supply_deviation_predicted``, whose ``ring_push`` predicts 9.83, 4.89 and 10.75 ps at
       tt, slow and fast on a patched copy against 3.08, 5.19 and 5.11 ps on the clean ring
       (``doc/notes/supply_window.md``).
   * - R3
     - A bare schematic top of 3.6 GHz at the slow corner leaves too little for extraction, and
       the fast-corner ring outruns the dividers.
     - serious
     - Estimated wire loads on every ring node, a schematic top of at least 3.8 GHz at slow and
       a bottom of at most 2.7 GHz at fast, coarse steps of at most 3 %, dividers rated to the
       top that ``ring_bands`` reports.
     - Covered: ``ring_bands`` (``top_ghz``), ``divider`` and ``prescaler`` at their top
       frequency at every corner, on the extracted ring since it was drawn (``layout/ring.py``,
       ``signoff/ring.toml`` and every bench of ``signoff/sscg.toml``). The real ratio: with the
       fixed MIM still in place, the extracted highest band came out at 0.76 to 0.79 of the
       schematic's (3.07 GHz at slow, ``band_high`` failed); the fixed MIM went and the varactor
       grew, and the extracted ring reaches 3.57 GHz at slow with 3.78 % overlap
       (``doc/notes/layout.md``). The coarse step at slow, 3.47 %, stays over the 3 % of the
       plan (``coarse_step_slow`` in ``signoff/pending``).
   * - R4
     - A fine step of one minimum MIM moves f by 1.5 %, so drift tracking hunts and each step
       puts up to 2 ns of phase error on the reference.
     - serious
     - Fine unit of two minimum MIMs in series with a minimum switch, about 0.65 % a step.
     - The fine bank is in the schematic ring. ``drift_track`` steps one LSB towards the centre
       and waits 512 cycles; ``drift_lock`` (``model``, 165 °C ramps both ways) and the ``logic``
       ramp cases hold it. The patch ``tests/faults/drift_direction.patch``, a fault of
       ``signoff/sscg.toml``, makes 8 checks of the ``logic`` bench fail on a copy.
   * - R5
     - Quarter-period windows read 0.75 % for a 0.50 % spread, and window counts repeat their
       quantization every two periods.
     - serious
     - Depth from the correlation of each cycle's count with the triangle, over 64 periods.
     - Covered: ``freq_monitor`` correlates each cycle's count with the triangle over 64
       periods; ``monitor_depth`` from the ``model`` bench and the ``logic`` monitor case, where
       the old window formula reads 0.67 % for 0.50 %.
   * - R6
     - A plain binary band search can stop a whole band step away, so the loop settles outside
       the pump's range without ``cal_fail``.
     - serious
     - Count the last code's neighbour too and keep the nearer; ``cal_fail`` from the final count
       and from a lock-wait timeout.
     - Covered: ``band_search`` counts the last code's neighbour over 256 cycles and keeps the
       nearer; ``cal_fail`` comes from the final count and an 8192-cycle lock-wait timeout.
       The ``logic`` cases band_edge, kvco_high, no_band_slow and no_band_fast hold it.
   * - R7
     - A div_clk counter sampled on ref_clk's rising edge reads 255 to 257 in lock, so slips pass
       as lock.
     - serious
     - Sample on ref_clk's falling edge, exact windows for lock, 2π slips counted in the model.
     - Covered: ``lock_detect`` samples the div_clk count on ref_clk's falling edge and also
       requires one div_clk edge in every cycle of a window; the model counts 2π slips from the
       phase error. The ``logic`` cases slip and off_frequency raise loss of lock.
   * - R8
     - The whole transistor loop takes 40 minutes to 2 hours a corner.
     - serious
     - The whole loop runs at typical only and is kept short; the other corners use the
       settling run and the ten-cycle run.
     - Covered at tt: the ``loop`` bench prints its CPU time and time points (3280 s and 91,647
       in the run of 2026-12-21, schematic), which the README records with the wall time of CI; ``doc/notes/loop.md`` keeps how the run was made short.
       At every corner the ``settle`` bench (behavioural ring and dividers fitted at the corner,
       the rest on transistors) and the ``cycles`` bench (ten reference cycles on transistors)
       serve in its place.
   * - R9
     - The first filter gives about 46° of phase margin.
     - minor
     - C1 80 pF, R1 6.3 kΩ, C2 4 pF, R3 2.5 kΩ, C3 1 pF.
     - The filter values are in ``lpf``. The ``model`` bench prints crossover and margin from
       the fitted Kvco and pump current at each corner (about 61°).
   * - R10
     - Band search and lock windows take about 21 µs, beyond the 15 µs cold-lock stretch row.
     - minor
     - 32 settling and 128 counting cycles a step, two 128-cycle lock windows.
     - Covered: ``cold_lock_us`` from the ``model`` bench at every corner, 14.6 µs at slow and
       fast and 15.7 µs at tt (model), so the stretch row is missed at tt.
   * - C1
     - With N = 24.00 and no spread the modulus may never change during the short transistor
       runs, so a P word that changes inside a cell's sampling window goes unseen.
     - serious
     - The ``divider`` bench drives a fixed modulus sequence through ``modreg`` at every corner,
       23 to 24 and back, 20, 27, 28, 16 and 31, and compares each count with its word.
     - Covered: the project rows ``divider_count`` and ``divider_p_window`` at every corner,
       with 0 count errors at 3.0 and 3.2 GHz and at the ring's top. The ``cycles`` bench
       (ten reference cycles of the whole transistor loop with a modulus that changes every
       cycle) counts one short on every odd modulus at fast, which the ``divider`` bench does
       not show; that case is open (``lock_count`` on the pending list).
   * - C2
     - No row holds the clock output's swing or the prescaler's and dividers' counts at the
       highest ring frequency.
     - serious
     - Rows at every corner for the output swing at 3.2 GHz into its load and for prescaler and
       divider counts at the top frequency.
     - Covered: the project rows ``outbuf_swing``, ``prescaler_count`` and ``divider_count``,
       the last two at the ring's own top measured in the same run (7.54 GHz at fast).

Three hazards were left for the designers to show. The divider cells' P-sampling window against the
retime edge is measured by the ``divider`` bench (``p_margin_ps``): at least 518 ps, at fast, with
the smallest margin at cell 1's window against P0's change. The bias start-up from every supply order is checked by ``bias_check`` (``startup_ok`` over three
orders with 1 µs and 2 ns ramps, at every corner). The flow's slack waits for the logic.

Review of the first loop as built
---------------------------------

The landed first loop was read once more, case by case from its netlists and printed figures, and
three of the findings were then diagnosed by simulation. Every row below now has its fix and the
test or run that covers it; where a case is covered only in part, the row says what is left and
``signoff/pending`` lists it. The ``loop`` figures in rows R12, R13, R15 and R18 come from the run on
commit 8149c62, before these repairs. On the repaired blocks the loop has run through at tt twice
without locking, and a third run with the mended power-on stopped in its closed run (row L3 and
the pending list).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - The ring follows vdd through the varactor V-to-I's ``vref`` divider and the bank switches'
       gate drive: 10 mV at 10 MHz on vdd gives about 27 ps pk-pk.
     - serious
     - ``vref``, ``vmid`` and the window thresholds from one source that does not follow vdd,
       and the bank gates from a quiet level.
     - Covered: ``vref`` is a ring port fed by ``vwin``'s ``vmid``, which the bias's 50 µA HBT
       reference makes in an rppd ladder with both thresholds, and the bank gates are driven
       from ``vq``, an RC copy of vdd inside the ring. The own row ``vdd_deviation`` (``ring_psr``
       with the ripple on vdd alone, code bits on that rail) holds it at every corner, and
       ``pump_spur`` prints ``vdd_spur_dbc`` for 10 mV at 125 MHz on vdd (own row
       ``vdd_ref_spur``).
   * - R12
     - The loop preset came from the unloaded ring and left the loaded ring 1.2 % fast, and the
       run was too short to settle from there.
     - serious
     - The bench measures the loaded ring at vmid and in the neighbouring band, keeps the nearer
       band and presets vtune at the lock point from two measured levels.
     - Covered: ``loop`` at tt prints the frequency before closure (``pre_closure_error_pct``:
       2.9928 GHz, 0.011 % from 2.9925 GHz in the run of 2026-12-21, schematic), the band it kept, the gain it measured and the final vtune
       with the window comparators' flags.
   * - R13
     - ``power_mw`` was printed whether or not the run locked, and included the bench's load.
     - serious
     - Power only from a locked run, over its last window, from the IP's own rails; the load,
       the logic's drivers and its levels have their own sources.
     - Covered: ``loop`` prints ``power_mw`` only when ``locked`` is 1, from ``vvcc`` and ``vvdd``
       alone over the last 32-cycle window.
   * - R14
     - The pump's dump node recovers slowly after a long one-sided pulse, and ``pump_spur``
       probes inside that recovery (no charge seen at mismatch samples 3 to 5).
     - serious
     - A stronger dump buffer or a smaller dump capacitor, and a bench that lets the dump settle.
     - Covered: 50 µA buffer tails and a 1 pF dump. ``pump_check`` prints
       ``dump_recovery_ns`` after a 5 ns one-sided pulse (3.4, 5.0 and 2.1 ns at tt, slow and
       fast, schematic), and ``pump_spur`` waits until the zero-error charge has stopped moving
       before it probes, so ``ref_spur_mismatch`` gives all five figures.
   * - R15
     - The whole loop stopped at 89 ns with "timestep too small", and at a step that ran through
       it would have taken hours.
     - serious
     - A 30 mV built-in offset at the divider chain's and the prescaler's inputs, a chain of short
       runs that restart from saved states, 50 steps a VCO cycle with KLU, and a run sized to
       settle plus one window (``doc/notes/loop.md``).
     - Covered in part: ``loop`` at tt prints ``cpu_s`` and ``timepoints`` (2680 s and 91,712 in a
       run of 2026-12-21 that ran through), and the README records them. The run with the 2.5 µs
       power-on of row L3 stopped at 317 ns of its closed run with "timestep too small".
   * - R16
     - The bias starts in 182 ns at ss, -40 °C and 2.375 V, and finds no operating point at ff,
       125 °C and 2.375 V; neither crossing is a row.
     - minor
     - Mend the start-up and keep both crossings as rows.
     - Covered outside CI: ``bias_check`` with ``BIAS_CROSSING=ss_cold`` or ``ff_hot`` runs
       both crossings, nominal and on five mismatch samples; the start-up takes 82 to 91 ns
       and 92 to 97 ns there (``doc/notes/bias.md``). The thermal node now carries a
       thousandth of the kit's resistance, which found the operating point at ss, -40 °C. Run
       again with the passives of the other corner (``doc/notes/crossings.md``), the start-up
       takes 157 to 167 ns at ff with slow passives and -40 °C, over the 150 ns of
       ``startup_ok``, which the pending list holds.
   * - R17
     - The ``divider`` bench stops at slow and fast and tops at 5.5 GHz, below the ring's
       7.27 GHz at fast.
     - minor
     - Run the chain and prescaler at the ring's own fast-corner top, at every corner.
     - Covered: ``divider`` starts from a supply power-on state and clocks the chain at the
       ring's own top, measured in the same run (``top_ghz`` 6.04, 4.74 and 7.54 GHz at tt,
       slow and fast), with 0 count errors and a P window margin of at least 518 ps at every
       corner; ``prescaler`` takes its top the same way. Outside the corners
       (``doc/notes/crossings.md``) the chain miscounts at the ring's top at ss with -40 °C and at
       ss with fast passives, while it counts right at 3.0 and 3.2 GHz; the pending list holds it.
   * - R18
     - The loop bench kicked the ring with an ideal current source on a tap.
     - minor
     - The ring starts from its own enable and the power-on, with no kick.
     - Covered: ``loop`` has no current source on the ring; the ring starts by itself when the
       first restart resolves it at 50 steps a cycle.
   * - R19
     - ``pump_spur`` uses a fixed Kvco of 400 MHz/V and the preset level.
     - minor
     - Measure Kvco and the lock point in the same command bench.
     - Covered: ``pump_spur`` searches the band nearest 3.0 GHz at vmid on the ring with its
       bias and ``vwin``, finds the lock point, and prints the ``kvco_mhz_per_v`` it measured
       there beside ``spur_dbc``.
   * - R20
     - ``bias_check`` reports a failed start at mismatch samples 1 and 3, and no row holds it.
     - serious
     - Make the bias start on every sample, corner, crossing and supply order, with
       ``startup_ok`` as a row.
     - Covered: the bench had compared three dice in one deck, and the start-up's copy of the
       gate driver did not match the driver. Each supply order is now its own deck, checked
       against its own operating point, and the drivers are long and matched. The own row
       ``startup_ok`` runs five samples at every corner.
   * - R21
     - The ring's gain is 457 to 548 MHz/V, not 400, so the loop crosses over near 1.7 to
       2.0 MHz.
     - minor
     - Set the pump current from the measured gain at each corner.
     - Covered in part: 65 µA from the open-loop arithmetic (``doc/notes/pump.md``). The
       ``model`` bench and ``pump_spur`` print crossover and margin from the measured Kvco and
       pump current (own row ``loop_margin``): 1.57 MHz at tt and 1.46 MHz at fast, but
       1.12 to 1.29 MHz at slow, inside the filter's 1.0 to 2.3 MHz range with about 61°. A
       current trim that holds 1.5 MHz at every corner is on the pending list.
   * - R22
     - The met row ``lock_typical`` regressed: the typical loop's closed run stopped at
       316.95 ns with "timestep too small" on the bench's post-divider load npn, while the same
       deck at a 6.5 ps step ran through and locked.
     - serious
     - Every chained run (``loop``, ``cycles``, ``settle``) retries a numerical stop from the
       same saved state with its maximum step 3 % shorter, at most twice, prints ``retries``
       and takes its figures only from the attempt that finished (``with_retries`` in
       ``sscg/spiceio.py``). The loop now starts from the bias's operating point and a wake
       run, as the ten-cycle runs do, instead of a 2.5 µs power-on (``doc/notes/loop.md``).
     - Covered: the typical ``loop`` locked with no retry in CI: ``locked`` 1, 47.22 mW, settled
       in 0.208 µs, static phase error 24.2 ps, ``retries`` 0 (schematic, CI of d7e9082). On the
       extracted ring it locks over a 128-cycle closed run with one retry of a probe run:
       ``locked`` 1, 46.92 mW, settled in 0.56 µs, static phase error 154 ps
       (``signoff sim`` at tt on 2026-12-23, ``doc/notes/loop.md``).
   * - R23
     - ``cycles`` stopped in its power-on at slow and fast, as the bias's start-up drove its
       outputs; the start state that cured it had not reached main.
     - serious
     - The ten-cycle runs build their start state on main from a power-on with the bias
       disabled, an operating point of the bias, window ladder, preset filter and ring, and a
       30 ns wake run (``Loop.quiet_start`` in ``benches/loop.py``). Notes and pending
       reasons cite only what is on main.
     - Covered: ``cycles`` at tt, slow and fast in CI: ``count_errors`` 0 and ``correction_ok`` 1
       at every corner, ``retries`` 0 (schematic).
   * - R24
     - At fast the divider's first 2/3 cell, clocked by the ring's near-sinusoidal tap, lost its
       swallow bit on every odd modulus, which the divider bench's trapezoid clock hid.
     - serious
     - A CML limiter (``spice/limiter.sp``) between ring tap 2 and the first cell restores
       clean edges; the ``divider`` bench is clocked by the ring on transistors and prints
       ``odd_count_errors`` beside ``count_errors``.
     - Covered: ``divider`` at tt, slow and fast counts every cycle of its modulus sequence at
       3.0 GHz, 3.2 GHz and the ring's top, odd moduli included (own rows ``divider_count``
       and ``divider_p_window``, ``doc/notes/divider.md``, schematic), and ``lock_count``
       at every corner (see R23). Outside the corners, at ss with −40 °C, the chain still
       miscounts at the ring's top, which the pending list holds.
   * - R25
     - Band search accepted ``start`` only when idle and was reset only by ``rst_n``, so a
       software restart during calibration ended in ``cal_fail`` or a wrong band.
     - serious
     - ``band_search`` is held in reset whenever the sequencer is outside PRESET and SEARCH
       (``search_run``), and ``freq_monitor`` abandons a measurement on a restart.
     - Covered: the ``logic`` cases ``restart_in_search`` (ENABLE cleared 300 cycles into
       SEARCH and set two cycles later; it must lock in the expected band with no
       ``cal_fail``) and ``monitor_restart`` (``tests/logic/cases.py``), in the ``logic_bench``
       row (model).
   * - R26
     - The model's ring was a straight line through two levels, extended over 0.2 to 1.0 V:
       its gain stood 621 / 556 / 590 MHz/V against 618 / 452 / 500 MHz/V at the lock point
       in ``pump_spur``, with three times the range above vmid.
     - serious
     - The fit measures the ring at nine levels over 0.35 to 0.80 V in each band used, takes
       the local gain at the lock point for the bandwidth and the noise budget, holds the
       frequency outside the measured range, gives the settling run's behavioural ring the
       same curve, and fails a ramp whose vtune stays outside the window.
     - Covered: the fit prints the gain at both window levels, vmid and the lock point; at
       the lock point it lies within −0.1, +2.4 and −2.1 % of ``pump_spur``'s at tt, slow
       and fast (``doc/notes/model.md``, model fitted to the schematic).
   * - R27
     - The logic bench closed its loops around a typed-in fit (100 µA, −200 ppm/K) against the
       measured 65.7 µA and −534 to −716 ppm/K, and no ramp started hot at slow.
     - serious
     - The cases run on the fit measured at tt, ``tests/cases/logic_fit_tt.json``, generated by
       ``tests/cases/make_logic_fit.py`` and committed with it; the model bench adds a
       125 → −40 °C ramp.
     - Covered: ``logic_bench`` on the measured fit; the hot-start ramp at slow prints fine
       codes 16 to 29 of 31 and no slip, flag or window exit (``doc/notes/model.md``, model).
   * - R28
     - No circuit fault moved a model row: the model's pump fit wired its own detector and pump,
       so the up/down swap in ``sscg_top.sp`` left the model unchanged.
     - serious
     - The pump fit takes ``pfd``, ``cp`` and ``lpf`` from the top, so a swap gives negative
       gains, which the model runs with; the fault ``tests/faults/updn_swap.patch`` is aimed
       at the model row ``drift_lock``.
     - Covered: with the patch applied to a copy the fit measured −63.25 µA and the model slipped
       2373 times over its ramps at tt (``doc/notes/model.md``); in CI the fault's reruns of
       ``model`` at every corner gave pump gains of −63.25, −58.14 and −68.80 µA, no cold lock, and
       2373, 2033 and 2056 slips over the ramps (tt, slow, fast), so ``drift_lock`` failed
       at each. The fault now reruns the shorter ``temp_ramp`` bench for the row
       ``drift_lock_ramp`` at tt (R40): 2159 events there with the patch, 0 without.
   * - R29
     - The jitter estimate added the ring's shared bias noise as independent stage and path
       sources, and its 24 kicks fell in about eight clusters.
     - serious
     - The shared bias devices (bias block, ring mirror and cascode gate, varactor bias) are
       one source through the tail currents and the varactor bias together, over their whole
       spectrum; each stage's own devices add in power; kick phases advance by the golden
       ratio.
     - Covered: ``make budget`` prints the shared bias as one source; the tests
       ``test_equal_sources_of_opposite_sign_cancel`` and the four coherent stages in
       ``tests/test_budget.py``. In CI the estimate is 5.58, 7.72 and 4.95 ps rms at tt, slow and fast (model,
       from simulated sensitivities and device noise).
   * - R30
     - ``supply_deviation`` at slow is the small difference of a varactor path and a load path,
       and its mismatch samples ran only at tt.
     - minor
     - Run ``ring_psr`` with five mismatch samples at slow and fast once, outside CI.
     - Run on the schematic (``doc/notes/supply_mismatch.md``): the worst sample gave 5.39 ps at
       slow and 4.35 ps at fast, inside 6 ps. Run again on the extracted ring: 5.13 ps at slow,
       but 6.12 ps at fast (sample 3, locked at 0.621 V), over 6 ps. The tracking ratio was
       retuned to 0.903 and 0.942 on the extracted ring: 0.942 met 6 ps on every sample at fast,
       slow and tt, but ``ring_bands`` found no operating point at slow with it, so the ring
       stayed at 0.92. On the ring with the filtered varactor-bias tail and the narrowed window
       the five samples at fast give 4.99 to 5.79 ps, inside 6 ps (run e_mmfast at e3e5aa7,
       outside CI, ``doc/notes/supply_window.md``); they were not rerun at slow.
   * - R31
     - CI took 90 minutes, with the loop row late in the order and benches running two or three
       simulations side by side in a full pool.
     - minor
     - The locked rows start with the lock rows; CI runs ``signoff/sscg.toml`` with ``-j 7``
       beside ``signoff/ring.toml`` with ``-j 1``, the model's and noise budget's ngspice run
       one at a time, and CI prints each configuration's wall time and the peak count of
       ngspice processes.
     - Covered: the fresh-clone CI of d7e9082 took 3339 s (55.7 minutes), of which
       ``signoff/sscg.toml`` 3305 s with its faults' reruns (906 s) and ``signoff/ring.toml``
       755 s beside it, with every run going through and at most 10 ngspice processes at a
       time; for its first six minutes one more settling run shared the machine. The aim of
       45 minutes is not met yet: the typical loop alone takes 40 minutes of it, and the
       faults start only when it has ended (``ci_wall_time`` on the pending list).
   * - R32
     - With the retry the typical loop locked, but ``step_error_pct`` was 23.52 % against 20 %:
       the model started from the target frequency with the pump enabled at the first edge.
     - serious
     - The comparison starts the model from the run's measured state (moduli, first error,
       pump enabled 1 ns after the first reference edge, frequency before closure, the kept
       band's two measured points and its settled error), on the fit's measured curve
       (``closure_response`` in ``model/analysis.py``).
     - Covered on the schematic: ``step_error_pct`` 3.43 % at tt in CI of d7e9082 (the whole loop
       against the model fitted at tt); the settling runs give 11.74, 12.33 and 14.82 % at tt, slow
       and fast. Open on the extracted ring: 48.29 % at tt while the run kept band 13 and settled
       154 ps off. That offset came from restarts that held the extracted ring's varactor-bias and
       code-line nodes (now solved anew from the netlist, ``sscg/restart.py``, with tests in
       ``tests/test_loop_chain.py``). The run then keeps band 12 as the model does and settles
       −1.8 ps off, but ``step_error_pct`` was 40.99 % (run loop4, ``doc/notes/loop.md``) until
       the mend of R33.
   * - R33
     - On the extracted ring ``step_agreement_typical`` stood at 40.99 %. The restart held the
       joints between the segments of a split resistor (r_b's one, the tracking resistor's four),
       so the operating point moved vb by only 45 % of its change and vb settled for some 5 ns
       after each restart. The gain probe read 601 MHz/V where the ring has about 670, the preset
       landed 0.10 % slow, and the frequency before closure was read while vb still settled, so
       the model started 0.14 % away from the ring.
     - serious
     - A restart solves anew every group of ring nets whose devices reach only re-solved nets,
       the supplies or each other, found from the flattened netlist (``sscg/restart.py``): the
       joints of r_b, the tracking resistor and the quiet rail's resistor, and vq. The bank line
       of a switched bit is found from its switch. The frequency before closure comes from the
       last two divider edges before the reference starts. The ``divider`` bench restarts its
       ring the same way.
     - Covered: tests in ``tests/test_loop_chain.py`` and ``tests/test_divider.py``; each restarted
       run prints vb's move, and ``probe_vb_move_mv`` is 0.05 mV in run loop5 at tt (extracted
       square layout; 670.7 MHz/V, ``step_error_pct`` 6.88 %) and 0.03 mV in run loop6
       (extracted column layout, commit 82f9a6f; 662.3 MHz/V, ``step_error_pct`` 3.60 %), so
       ``step_agreement_typical`` is met (``doc/notes/loop.md``). The ``divider`` bench with the
       new restart counts right at every corner (``doc/notes/divider.md``).
   * - R34
     - A third of the supply deviation at tt was one wiring capacitance: 50.7 fF from ibias to vcc,
       where the ibias loop, the gate line of every tail, ran 0.6 um beside the vcc loop round the
       whole square. With that capacitor alone moved to vss, ``ring_psr`` at tt fell from 4.12 to
       2.75 ps (fast 4.54 to 4.67 ps). The README gave the larger varactor as the cause.
     - serious
     - vss runs between vcc and the ibias and nbc lines, and vb beside vcc: first as loops in the
       square (ibias to vcc 0.34 fF), then in the bundles and trunks of the column that replaced
       it (R37, 1.76 fF). The README and ``doc/notes/layout.md`` give the cause.
     - Covered: ``make layout`` prints the extracted wiring capacitance from ibias, nbc and vb to
       vcc (``layout/coupling.py``, ``tests/test_coupling.py``). ``ring_psr`` with vtune at vmid
       (extracted, outside CI): 2.64 ps at tt and 4.57 ps at fast on the shielded square
       (ee19b2b), and 2.89, 2.53 and 4.83 ps at tt, slow and fast on the column (7d74948), where
       ``ring_bands`` still meets its rows. The five fast samples were not rerun on either.
   * - R35
     - ``ring_psr`` held vtune at vmid, while drift tracking lets it run over the whole window.
       At the window's low level the extracted column ring gave 6.81 ps at fast (0.445 V,
       against 4.38 ps at the lock point), because the varactor is steepest there and the
       varactor-bias tail, whose gate ``pd`` followed vcc by only about 0.985, steered its share
       of the ripple into vb.
     - serious
     - ``ring_psr`` measures the lock point and both window levels at every corner and judges
       the worst (897558b). The tail's gate takes ``pd`` through a 0.4 MHz low-pass to vcc
       (50 kΩ of rppd in five segments and an 8 pF MIM), and the window is narrowed to 0.475 and
       0.625 V. Three attempts and their causes are in ``doc/notes/supply_window.md``.
     - Covered: ``supply_deviation`` (``ring_psr``, the worst of the three levels) gives 3.50,
       4.47 and 5.19 ps at tt, slow and fast on the extracted ring of 4053b61 (runs e_tt,
       e_slow and e_fast at e70435c), and the five samples at tt 3.27 to 4.21 ps (run e_mm).
       ``ring_push``, the prediction alone, gives 3.08, 5.19 and 5.11 ps. ``ring_bands`` keeps
       its rows at every corner. The varactor fault now reruns ``ring_push`` and is caught at tt and
       fast (9.83 and 10.75 ps on a patched copy).
   * - R36
     - Across the drift window the extracted gain of band 12 ran from 709 MHz/V at 0.475 V to
       about 370 MHz/V at 0.70 V, so at 65.7 µA of pump current the crossover went from 1.77 to
       0.97 MHz at tt and to 0.89 MHz at slow, against the specified 1.5 MHz.
     - minor
     - The window's top is 0.625 V, under the varactor's flat part, with the low level at
       0.475 V (R35). The crossover over a ramp still spans up to 1.7:1, so
       ``loop_bandwidth_trim`` stays on the pending list for a pump current stepped with the
       fine code.
     - Open: ``make temp-ramp`` prints the lowest and highest Kvco and the crossover at each
       over the ramp's locked span. On the extracted ring of 53d930d (model) the ramp at tt
       visits 0.472 to 0.636 V with 451 to 697 MHz/V, a crossover of 1.14 to 1.68 MHz, and at
       slow 0.484 to 0.649 V with 464 to 578 MHz/V, 1.08 to 1.32 MHz (hot start 1.38 to
       1.42 MHz), and at fast 0.464 to 0.625 V with 422 to 789 MHz/V, 1.16 to 2.02 MHz, with
       58° or more of margin (runs d2r_tt, d2r_slow and d2r_fast). The fit's Kvco at the low
       level, vmid and the high level is 698, 608 and 487 MHz/V at tt, 608, 600 and 534 MHz/V
       at slow and 767, 578 and 440 MHz/V at fast.
   * - R37
     - The ``tool:`` reason of ``kit_lvs`` did not hold. The kit's deck extracts a ptap1 or ntap1
       as a device only where the PCell's text marks it, and takes an npn13G2's emitter width
       from its extent in x, so only the HBTs of the two turned sides came out exchanged. Both
       causes lay in the design's choices. Besides, the deck read ``spice/ring.sp``'s x lines as
       calls of subcircuits it does not have, so its schematic held no device at all.
     - serious
     - The ring is a column of four alike slices, with every npn13G2 and MIM in its cell's own
       orientation. ``ring.py`` deletes the tie texts, so both decks take the ties as wires, as
       ``spice/ring.sp`` does, and the kit's deck compares the CDL that ``layout/cdl.py`` writes
       from ``spice/ring.sp``.
     - Covered: ``make layout`` fails unless the kit's deck matches; it matched 339 devices and
       186 nets on the ring of 7b7ad0c, with zero DRC markers (``tests/test_cdl.py``,
       ``doc/notes/layout.md``). ``kit_lvs`` is off the pending list. The missing-via fault still
       fails signoff's ``lvs``, and the kit's deck finds no match on it either.
   * - R38
     - While a search runs, ``SEARCH.CODE`` reads the band under trial (16, 22, 20, 21 at 100,
       500, 900 and 1300 cycles into a search after a restart), where the register map says it
       holds the band of the last search that finished, or its reset value.
     - minor
     - Band search latches its chosen code and final count when a search finishes, and
       ``SEARCH`` reads those; a search cut short leaves them as they were.
     - Covered: the ``logic`` case ``search_readback`` reads ``SEARCH`` 100, 500, 900 and 1300
       cycles into a first search (16 and 0, the reset values) and into a second one after a
       restart (12 and 258, the first search's result, while the trial band runs 16, 14, 12, 13),
       and once each has finished (model, ``doc/notes/logic.md``).
   * - R39
     - The logic misses setup at slow by 3.80 ns in the stock flow (3.32 ns without derate): the
       APB write check in ``sscg_regs`` multiplies the new step by 200,000 and 2,000 and compares
       with the 29-bit ratio, combinationally between paddr and pwdata and both pslverr and the
       write enables. Setup repair took 400 s of a 25-minute run and left a chain of 12
       single-fanout buffers on that path.
     - serious
     - A write to ``NDIV`` or ``DEPTH`` takes two APB wait states while the check runs from
       registers (``doc/registers.md``). The next paths the flow found were then mended too: the
       spread offset STEP × ramp is kept by adding one step a cycle in place of a multiply, and
       the Gray samplers register their decoded counts.
     - Covered: the ``flow`` bench (``flow/run.py``) gives no route violation and slack of 0.495
       and 0.300 ns (setup, hold) at slow and 1.270 and 0.098 ns at fast with a 5 % derate, on
       6,087 cells and 736 flip-flops in 10.7 minutes (run flow2 at 60f6d7d). The ``logic``
       cases ``registers`` and ``profile_triangle`` check the wait states, both bounds at their
       edges and the spread ratio in every cycle.
   * - R40
     - The review's fresh-clone CI of 29732fb took 113.8 minutes of CI's 120, of which the typical
       loop's 128 closed cycles (3,355 s of CPU for the closed run) and, after it, the up/down-swap
       fault's reruns of the whole ``model`` bench at three corners (1,685 s).
     - serious
     - The closed run lasts 72 cycles, sized from the run's own settling (22 to 25 cycles) and the
       32-cycle window, and the loop and ten-cycle benches start from the extracted ring's bands.
       The fault reruns ``temp_ramp`` at tt for the row ``drift_lock_ramp``. KLU runs in the
       settling, output-buffer and fit decks whose operating point it solves. ``ring_psr``
       predicts every vtune level from one held step and makes its 105 ns ripple pairs only
       where the prediction is near the worst, and the divider and spur benches start their
       searches at the corner's own codes.
     - Covered in part: the fresh-clone CI of e3e5aa7 took 88.6 minutes, its sign-off 87.8
       minutes (``signoff/sscg.toml`` 5,269 s with ``-j 8``, its faults' reruns 590 s of that,
       beside ``signoff/ring.toml`` 2,186 s), and printed each configuration's wall time; its
       loop bench took 3,611 s of wall time and 3,746 s of CPU. ``ring_psr`` now runs its ripple
       pairs only at the levels that its step prediction puts within 90 % of the worst, and the
       varactor fault reruns ``ring_push``. The 60 minutes aimed at are not reached: the rows
       need about 32,700 s of CPU on the eight cores (``doc/notes/ci.md``, ``ci_wall_time`` on
       the pending list).
   * - L1
     - A lock detector that judges only the 128-cycle window count passes a loop held 0.3 % off
       frequency: div_clk drifts onto ref_clk's falling edge and stays there, single cycles
       count 0 and 2, and every window still counts 128.
     - serious
     - ``lock_detect`` also requires exactly one div_clk edge in every reference cycle of a
       window.
     - Covered: the ``logic`` case off_frequency raises loss of lock 263 cycles in (model).
   * - L2
     - The settling deck lost its filter preset when its operating point fell back to a
       transient start, and a behavioural divider with no word latency counted 26 false errors
       against the chain's one cycle of ``modreg`` retiming.
     - serious
     - ``bias_en`` is tied to vdd and the bench fails on a transient start; ``beh_divchain``
       adds the retiming latency.
     - Covered: ``settle`` at every corner; the patch ``tests/faults/updn_swap.patch`` (pfd's up
       and down swapped at the pump) gives ``locked = 0`` there (tt, run by hand). The fault in
       ``signoff/sscg.toml`` is aimed at a model row, ``drift_lock_ramp`` (R28, R40).
   * - L3
     - The loop on the repaired blocks did not settle in its 64 cycles: at a given vtune the ring
       slowed by 10 MHz over the closed run, and the loop followed 550 ps behind.
     - serious
     - The bias's output mirrors settle with a time constant of about 0.7 µs. The loop now starts
       from the bias's operating point and a wake run, so they start settled (R22, R23).
     - Covered: the typical ``loop`` locks in CI with a static phase error of 24.2 ps and no
       drift over its last window (``doc/notes/loop.md``).
