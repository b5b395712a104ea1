# CI's wall time

CI runs both configurations side by side on the machine's eight cores (`.ci/run`): `signoff/sscg.toml` with `-j 7` beside `signoff/ring.toml` with `-j 1`. Each run is one bench at one corner or mismatch sample, `signoff` starts them in the order of the rows (the locked rows first), and a configuration's fault reruns start only once every other run of that configuration has ended. A CI run past 120 minutes lands nothing.

## Where the time goes

The table gives each bench's ngspice CPU a run as measured on this machine, most of it while it also carried four to twenty other simulations, so the figures are those of a loaded machine, as in CI. The runs named in it are `signoff sim signoff/sscg.toml BENCH --corner CORNER --out build/NAME` of 2026-12-23 on the extracted ring: loop6 and the three cyc runs at 82f9a6f, the three div runs at 5d04d2f, and tr_tt, settle_klu and outbuf_klu on the tree of 8dbd5f4.

| Bench | Runs in CI | CPU a run (s) | CPU in all (s) | Measured in |
|---|---|---|---|---|
| `ring_psr` | 3 corners, 5 samples | 2,259 at fast; about 1,700 a sample | 15,300 | its `minutes` comment at 897558b; the sample's estimated from the corner's, less the supply steps and the vdd ripple |
| `divider` | 3, two simulations at a time | 1,272, 1,639, 1,603 | 4,500 | runs div_tt, div_slow, div_fast (`doc/notes/divider.md`) |
| `model` | 3 | about 1,220 (fit 540, budget 480, model runs 200) | 3,700 | `doc/notes/model.md`, `doc/notes/noise.md`, run tr_tt for the fit |
| `loop` | tt | 3,099, of which the closed run 2,452, and the model's fit beside it | 3,750 | run loop6 |
| `cycles` | 3 | 681, 731, 1,046 | 2,460 | runs cyc_tt, cyc_slow, cyc_fast |
| `settle` | 3 | about 870 (fit 540, settling deck 329) | 2,600 | run settle_klu at tt |
| `bias_check` | 3 corners, 5 samples | about 300 (six runs of 46 to 49 s) | 2,400 | `doc/notes/bias.md` |
| `pump_spur` | 3 corners, 5 samples | about 300 | 2,400 | its `minutes` comment |
| `ring_bands` | 3, and 3 more in `signoff/ring.toml` | 540 to 780 | 4,000 | its `minutes` comment |
| `flow` | once, two cores | 996 | 1,000 | its `minutes` comment |
| `prescaler` | 3 | about 280 | 840 | its `minutes` comment |
| `temp_ramp` | tt | 560 | 560 | run tr_tt |
| `logic`, `outbuf` | 1 and 3 | 150, 6 | 170 | `doc/notes/logic.md`, run outbuf_klu |
| kit DRC of the ring | once | 936 | 936 | the review's fresh-clone CI of 29732fb |

The rows of both configurations need about 44,600 s of CPU, which is at least 93 minutes on eight cores even with every core busy from the first minute. The loop is no longer what sets the end: its bench ends after about 50 minutes (3,025 s of wall time in run loop6), and the rows go on for about as long again on the other cores. The faults then rerun `temp_ramp` at tt (560 s), `logic` (150 s) and `ring_psr` at three corners (about 2,300 s each, side by side), so the fault phase lasts as long as one `ring_psr` corner, about 38 minutes.

A schedule of these runs in row order, seven at a time beside the ring's configuration one at a time, with the cores shared evenly among the simulations, ends the rows after about 98 minutes and CI's sign-off after about 135 minutes, over CI's 120. With `ring_psr` at its cost before the three vtune levels (about 900 s a corner and 650 s a sample) the same schedule ends after about 94 minutes.

## What was cut

- The typical loop's closed run lasts 72 reference cycles instead of 128, sized from its own settling (`doc/notes/loop.md`), and the bench starts from the extracted ring's band rather than walking from band 17. The bench took 4,292 s of CPU in run loop5 with 96 cycles, and 3,099 s (3,025 s of wall time) in run loop6 with 72.
- The up/down-swap fault reruns `temp_ramp` at tt for the row `drift_lock_ramp` (560 s of CPU) instead of the whole `model` bench at three corners (about 25 minutes of wall time in CI).
- The `cycles` bench starts from the extracted ring's bands, which saves four to six probe runs of about 90 s at each corner.
- KLU is on in the settling deck, the output buffer's deck and the fit's pump and divider decks. Each of them runs with it, but on a loaded machine the saving was within the spread of the CPU times. The fit's ring decks and the noise budget's decks hold the bias block, whose transient operating point fails under KLU at tt, and the power-on decks start at zero supply, where KLU fails the operating point too.
- The divider's rows, whose runs are the longest of the project's own and run two simulations each, come before the shorter project rows.

## What is left

`ring_psr` now takes about a third of the rows' CPU, and its fault's reruns set the length of the fault phase. Aiming the varactor fault at a row held at fast alone would save two of those reruns' CPU, but the phase would still last one `ring_psr` corner; only a shorter bench for that fault shortens it. The rows would still need about 93 minutes of the eight cores, against the 60 minutes aimed at: the remaining cuts must come from the benches' CPU (the `ring_psr` levels and samples, the `divider` sequences, the fits that four benches at tt each make for themselves), not from the order of the runs.
