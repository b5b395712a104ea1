# CI's wall time

CI runs both configurations side by side on the machine's eight cores (`.ci/run`): `signoff/sscg.toml` with `-j 8` beside `signoff/ring.toml` with `-j 1`. The ring's configuration ends after about a third of CI, and with `-j 7` its core then stood idle. Each run is one bench at one corner or mismatch sample, `signoff` starts them in the order of the rows (the locked rows first), and a configuration's fault reruns start only once every other run of that configuration has ended. A CI run past 120 minutes lands nothing.

## Where the time goes

The table gives each bench's ngspice CPU a run as measured on this machine, most of it while it also carried four to twenty other simulations, so the figures are those of a loaded machine, as in CI. The runs named in it are `signoff sim signoff/sscg.toml BENCH --corner CORNER --out build/NAME` of 2026-12-23 on the extracted ring: loop6 and the cyc runs at slow and fast at 82f9a6f, tr_tt, settle_klu and outbuf_klu on the tree of 8dbd5f4, and the runs cyc_tt0, bias_tt0, bias_tt5 (five samples), bias_slow0, bias_fast0, psc_tt0, psc_slow0 and psc_fast0 at 938f25c. The `divider` and `pump_spur` runs div_tt1, div_slow1, div_fast1, spur_tt1, spur_slow1 and spur_fast1 were made on 938f25c with the cuts below (landed as 3e322b9 and 8b322a4).

| Bench | Runs in CI | CPU a run (s) | CPU in all (s) | Measured in |
|---|---|---|---|---|
| `ring_psr` | 3 corners, 5 samples | 875 at tt; about 1,260 at slow and 1,500 at fast; 664 to 854 a sample at tt | 7,500 | run f_tt at b0ac1d7; runs e_slow and e_fast at e70435c less their six supply steps (about 270 s); run e_mm for the samples |
| `divider` | 3, two simulations at a time | 1,273, 1,291, 1,467 | 4,030 | runs div_tt1, div_slow1, div_fast1 |
| `model` | 3 | about 1,220 (fit 540, budget 480, model runs 200) | 3,700 | `doc/notes/model.md`, `doc/notes/noise.md`, run tr_tt for the fit |
| `loop` | tt | 3,099, of which the closed run 2,452, and the model's fit beside it | 3,750 | run loop6 |
| `cycles` | 3 | 783, 731, 1,046 | 2,560 | runs cyc_tt0, cyc_slow, cyc_fast |
| `settle` | 3 | about 870 (fit 540, settling deck 329) | 2,600 | run settle_klu at tt |
| `bias_check` | 3 corners, 5 samples | 18 to 23 (104 for the five samples) | 170 | runs bias_tt0, bias_slow0, bias_fast0, bias_tt5 |
| `pump_spur` | 3 corners, 5 samples | 126, 111, 117; a sample about as tt | 1,000 | runs spur_tt1, spur_slow1, spur_fast1 |
| `ring_bands` | 3, and 3 more in `signoff/ring.toml` | 543, 581, 675 | 3,600 | runs d2s_tt, d2s_slow, d2s_fast at 53d930d under Sparse; 458 s at tt under KLU before (run rb_tt0) |
| `flow` | once, two cores | 996 | 1,000 | its `minutes` comment |
| `prescaler` | 3 | 95, 105, 115 | 320 | runs psc_tt0, psc_slow0, psc_fast0 |
| `temp_ramp` | tt | 560 | 560 | run tr_tt |
| `ring_push` | 3, and 3 more as the varactor fault's rerun | 225, 269, 345 | 840 | runs d2p_tt, d2p_slow, d2p_fast at 4053b61 |
| `logic`, `outbuf` | 1 and 3 | 150, 6 | 170 | `doc/notes/logic.md`, run outbuf_klu |
| kit DRC of the ring | once | 936 | 936 | the review's fresh-clone CI of 29732fb |

The rows of both configurations need about 32,700 s of CPU, at least 68 minutes on eight cores with every core busy from the first minute. The typical loop's bench ends after about 50 minutes (3,025 s of wall time in run loop6), so it no longer sets the end. The faults then rerun `ring_push` at three corners (225 to 372 s each, side by side), `temp_ramp` at tt (560 s) and `logic` (150 s), so the fault phase lasts as long as `temp_ramp`, about 10 minutes.

The fresh-clone CI of e3e5aa7 on 2026-12-24 (`.ci/run` with `../shared` beside it and an empty HOME) took 88.6 minutes in all. Its sign-off took 87.8 minutes: `signoff/sscg.toml` 5,269 s with `-j 8`, of which the three faults' reruns 590 s, beside `signoff/ring.toml` 2,186 s with `-j 1`. The typical loop's bench took 3,611 s of wall time and 3,746 s of CPU in it. The last rows to end were the `model` bench's, which start after the supply and spur rows in the order of the locked limits and take about 20 minutes each. Beside that CI, at the lowest priority, ran five mismatch samples of `ring_psr` at fast and a release run of `signoff/ring.toml`, and during the faults' reruns a second release run of `signoff/ring.toml` at normal priority, so the peak count of ngspice processes that CI printed includes three of theirs under 'elsewhere' and up to three under 'ring'.

## What was cut

- The typical loop's closed run lasts 72 reference cycles instead of 128, sized from its own settling (`doc/notes/loop.md`), and the bench starts from the extracted ring's band rather than walking from band 17. The bench took 4,292 s of CPU in run loop5 with 96 cycles, and 3,099 s (3,025 s of wall time) in run loop6 with 72.
- `ring_psr` predicts the deviation at the three vtune levels from one held vcc step (two runs of about 13 ns a level) and makes its two 105 ns runs, with and without ripple, only at the levels predicted within 90 % of the worst, so one level at tt and fast and two at slow instead of three everywhere. The supply steps by source group and the ripple at f0, f0/2 and 50 MHz, which no row judges, moved to `make ring-psr` (`PSR_DETAIL=1`). A corner took 875 s at tt (run f_tt) against 1,265 s with the steps and the extra frequencies (run e_tt), and a mismatch sample 664 to 854 s (run e_mm) against about 1,700 s. The row figures at tt were the same in both runs.
- The varactor fault reruns `ring_push`, the step prediction alone at the three levels, instead of `ring_psr` at three corners (about 2,300 s each).
- The up/down-swap fault reruns `temp_ramp` at tt for the row `drift_lock_ramp` (560 s of CPU) instead of the whole `model` bench at three corners (about 25 minutes of wall time in CI).
- The `cycles` bench starts from the extracted ring's bands, which saves four to six probe runs of about 90 s at each corner.
- KLU is on in the settling deck, the output buffer's deck and the fit's pump and divider decks. Each of them runs with it, but on a loaded machine the saving was within the spread of the CPU times. The fit's ring decks and the noise budget's decks hold the bias block, whose transient operating point fails under KLU at tt, and the power-on decks start at zero supply, where KLU fails the operating point too.
- The divider's search for each clock starts where its own search ended on the extracted ring, so one start run finds each clock instead of two or three. Every figure stayed the same at all three corners, and the bench makes seven ngspice runs instead of nine, ten and eight at tt, slow and fast. The dropped start runs took 70 to 80 s each. Its CPU went from 1,289, 1,639 and 1,603 s (runs div_tt0 at 938f25c, div_slow and div_fast at 5d04d2f, on the same circuit) to 1,273, 1,291 and 1,467 s. At tt the saving was hidden by the remaining runs taking longer on a busier machine. On the ring with the filtered varactor-bias tail (67e94ba) the tables still found each clock at tt in one start run (run div_tt2: 1,261 s, no count error, P margin 710.5 ps), and the walk of `pump_spur` kept bands 13, 5 and 23 in two runs each (runs spur_tt2, spur_slow2, spur_fast2: 118, 119 and 163 s).
- `pump_spur` trims its band by a walk from the corner's code instead of a binary search over all 32 codes. That is two ring runs of about 14 s instead of five or six, and every figure at tt is unchanged (157 s in run spur_tt0, 126 s in run spur_tt1). It saves about 30 s at each of its eight runs.
- The divider's rows, whose runs are the longest of the project's own and run two simulations each, come before the shorter project rows.

## What is left

CI still runs well past the 30 minutes that the specification aims at. The rows' CPU is now spread over the `divider` sequences, the fits that the `model`, `settle`, `loop` and `temp_ramp` benches each make for themselves, the `ring_psr` ripple pairs and the two configurations' `ring_bands`, with no bench above a quarter of it.

The fit is still made by each bench that needs it: eight fits of about 540 s for three corners. A fit kept in the run folder and read by the other benches would save about 2,700 s, but benches here share no results, since each run must measure what it prints, and the benches that wait on it would hold signoff's slots idle. Shorter runs in `ring_bands` (6.5 instead of 7.5 periods after the third rise) were tried at tt. They moved the band edges by at most 0.016 % (high_ghz 4.4100 to 4.4102 GHz, overlap unchanged at 5.16 %) and cut the time points by 10 %, which was within the spread of the CPU times on a loaded machine (458 s before, 491 s after), so the bench was left as it was. Runs of 5.5 periods left no margin after the seventh rise and failed in the fine bank's deck.
