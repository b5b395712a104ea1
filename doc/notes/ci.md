# CI's wall time

CI runs both configurations side by side on the machine's eight cores (`.ci/run`): `signoff/sscg.toml` with `-j 7` beside `signoff/ring.toml` with `-j 1`. Each run is one bench at one corner or mismatch sample, `signoff` starts them in the order of the rows (the locked rows first), and a configuration's fault reruns start only once every other run of that configuration has ended. A CI run past 120 minutes lands nothing.

## Where the time goes

The table gives each bench's ngspice CPU a run as measured on this machine, most of it while it also carried four to twenty other simulations, so the figures are those of a loaded machine, as in CI. The runs named in it are `signoff sim signoff/sscg.toml BENCH --corner CORNER --out build/NAME` of 2026-12-23 on the extracted ring: loop6 and the cyc runs at slow and fast at 82f9a6f, tr_tt, settle_klu and outbuf_klu on the tree of 8dbd5f4, and the runs cyc_tt0, bias_tt0, bias_tt5 (five samples), bias_slow0, bias_fast0, psc_tt0, psc_slow0 and psc_fast0 at 938f25c. The `divider` and `pump_spur` runs div_tt1, div_slow1, div_fast1, spur_tt1, spur_slow1 and spur_fast1 were made on 938f25c with the cuts below (landed as 3e322b9 and 8b322a4).

| Bench | Runs in CI | CPU a run (s) | CPU in all (s) | Measured in |
|---|---|---|---|---|
| `ring_psr` | 3 corners, 5 samples | 2,259 at fast; about 1,700 a sample | 15,300 | its `minutes` comment at 897558b; the sample's estimated from the corner's, less the supply steps and the vdd ripple |
| `divider` | 3, two simulations at a time | 1,273, 1,291, 1,467 | 4,030 | runs div_tt1, div_slow1, div_fast1 |
| `model` | 3 | about 1,220 (fit 540, budget 480, model runs 200) | 3,700 | `doc/notes/model.md`, `doc/notes/noise.md`, run tr_tt for the fit |
| `loop` | tt | 3,099, of which the closed run 2,452, and the model's fit beside it | 3,750 | run loop6 |
| `cycles` | 3 | 783, 731, 1,046 | 2,560 | runs cyc_tt0, cyc_slow, cyc_fast |
| `settle` | 3 | about 870 (fit 540, settling deck 329) | 2,600 | run settle_klu at tt |
| `bias_check` | 3 corners, 5 samples | 18 to 23 (104 for the five samples) | 170 | runs bias_tt0, bias_slow0, bias_fast0, bias_tt5 |
| `pump_spur` | 3 corners, 5 samples | 126, 111, 117; a sample about as tt | 1,000 | runs spur_tt1, spur_slow1, spur_fast1 |
| `ring_bands` | 3, and 3 more in `signoff/ring.toml` | 540 to 780 | 4,000 | its `minutes` comment; 458 s at tt under KLU (run rb_tt0) and 543 s under Sparse (53d930d) |
| `flow` | once, two cores | 996 | 1,000 | its `minutes` comment |
| `prescaler` | 3 | 95, 105, 115 | 320 | runs psc_tt0, psc_slow0, psc_fast0 |
| `temp_ramp` | tt | 560 | 560 | run tr_tt |
| `ring_push` | 3 | 240 to 360 | 900 | its `minutes` comment |
| `logic`, `outbuf` | 1 and 3 | 150, 6 | 170 | `doc/notes/logic.md`, run outbuf_klu |
| kit DRC of the ring | once | 936 | 936 | the review's fresh-clone CI of 29732fb |

The rows of both configurations need about 41,000 s of CPU, which is at least 85 minutes on eight cores even with every core busy from the first minute. Against the earlier 44,600 s, the cuts below saved about 700 s, `ring_push` adds about 900 s, and the rest is `bias_check`, `pump_spur` and `prescaler` measured again, which had been counted at two to fifteen times their cost. The loop is no longer what sets the end: its bench ends after about 50 minutes (3,025 s of wall time in run loop6), and the rows go on for about as long again on the other cores. The faults then rerun `temp_ramp` at tt (560 s), `logic` (150 s) and `ring_psr` at three corners (about 2,300 s each, side by side), so the fault phase lasts as long as one `ring_psr` corner, about 38 minutes.

A schedule of these runs in row order, seven at a time beside the ring's configuration one at a time, with the cores shared evenly among the simulations, ends the rows after about 98 minutes and CI's sign-off after about 135 minutes, over CI's 120. With `ring_psr` at its cost before the three vtune levels (about 900 s a corner and 650 s a sample) the same schedule ends after about 94 minutes.

## What was cut

- The typical loop's closed run lasts 72 reference cycles instead of 128, sized from its own settling (`doc/notes/loop.md`), and the bench starts from the extracted ring's band rather than walking from band 17. The bench took 4,292 s of CPU in run loop5 with 96 cycles, and 3,099 s (3,025 s of wall time) in run loop6 with 72.
- The up/down-swap fault reruns `temp_ramp` at tt for the row `drift_lock_ramp` (560 s of CPU) instead of the whole `model` bench at three corners (about 25 minutes of wall time in CI).
- The `cycles` bench starts from the extracted ring's bands, which saves four to six probe runs of about 90 s at each corner.
- KLU is on in the settling deck, the output buffer's deck and the fit's pump and divider decks. Each of them runs with it, but on a loaded machine the saving was within the spread of the CPU times. The fit's ring decks and the noise budget's decks hold the bias block, whose transient operating point fails under KLU at tt, and the power-on decks start at zero supply, where KLU fails the operating point too.
- The divider's search for each clock starts where its own search ended on the extracted ring, so one start run finds each clock instead of two or three. Every figure stayed the same at all three corners, and the bench makes seven ngspice runs instead of nine, ten and eight at tt, slow and fast. The dropped start runs took 70 to 80 s each. Its CPU went from 1,289, 1,639 and 1,603 s (runs div_tt0 at 938f25c, div_slow and div_fast at 5d04d2f, on the same circuit) to 1,273, 1,291 and 1,467 s. At tt the saving was hidden by the remaining runs taking longer on a busier machine. On the ring with the filtered varactor-bias tail (67e94ba) the tables still found each clock at tt in one start run (run div_tt2: 1,261 s, no count error, P margin 710.5 ps), and the walk of `pump_spur` kept bands 13, 5 and 23 in two runs each (runs spur_tt2, spur_slow2, spur_fast2: 118, 119 and 163 s).
- `pump_spur` trims its band by a walk from the corner's code instead of a binary search over all 32 codes. That is two ring runs of about 14 s instead of five or six, and every figure at tt is unchanged (157 s in run spur_tt0, 126 s in run spur_tt1). It saves about 30 s at each of its eight runs.
- The divider's rows, whose runs are the longest of the project's own and run two simulations each, come before the shorter project rows.

## What is left

`ring_psr` now takes about a third of the rows' CPU, and its fault's reruns set the length of the fault phase. Aiming the varactor fault at a row held at fast alone would save two of those reruns' CPU, but the phase would still last one `ring_psr` corner; only a shorter bench for that fault shortens it. The rows would still need about 93 minutes of the eight cores, against the 60 minutes aimed at: the remaining cuts must come from the benches' CPU (the `ring_psr` levels and samples, the `divider` sequences, the fits that four benches at tt each make for themselves), not from the order of the runs.

The fit is still made by each bench that needs it: eight fits of about 540 s for three corners. A fit kept in the run folder and read by the other benches would save about 2,700 s, but benches here share no results, since each run must measure what it prints, and the benches that wait on it would hold signoff's slots idle. Shorter runs in `ring_bands` (6.5 instead of 7.5 periods after the third rise) were tried at tt. They moved the band edges by at most 0.016 % (high_ghz 4.4100 to 4.4102 GHz, overlap unchanged at 5.16 %) and cut the time points by 10 %, which was within the spread of the CPU times on a loaded machine (458 s before, 491 s after), so the bench was left as it was. Runs of 5.5 periods left no margin after the seventh rise and failed in the fine bank's deck.
