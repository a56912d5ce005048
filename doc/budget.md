# Budget

CI must end within 60 minutes on two cores. The budget is kept in decks and the measured cost of each. `deck::tests::ci_fits_its_hour` adds up the decks CI runs, at the costs below, and fails when they do not fit the hour: the functional check at every sample corner, the tables and pins of every sample corner that `signoff/pending` does not name as not reading, and the decks of the tests and faults (`deck::TEST_DECKS`). `deck::tests::a_read_budget_miss_stands_on_the_pending_list` fails when the read tables miss the plan's 8-minute target and the miss is not listed (or is listed and met).

## Measured cost

Seconds per deck on two cores with both busy, from the clean-clone run below (`taskset -c 0,1`, empty HOME). A table deck runs 9 points, and its set-up is shared by them; a deck of one point pays its whole set-up.

| corner | point of a table deck | deck of one point | pin capacitance deck |
|---|---|---|---|
| tt_025C_1v80 | 61 (550 s for scenario A, 538 s for B) | 78 to 87 (check), 63 (point alone) | 382 |
| ff_n40C_1v95 | | 113 and 145 (check, both at once) | |
| ss_100C_1v60 | 96 (868 s for scenario A) | 102 (point alone) | |
| ss_n40C_1v40 | | 122 and 126 (check) | |

Each point starts with `reset`, which costs nothing measurable: a deck of two points at ss_100C_1v60 took 140 s with it and 149 s without it, run beside other decks. The set-up grows about with the square of the number of subcircuit-wrapped kit devices (500 nfets took 7.6 s, 1,000 took 27.7 s), so it is paid once per deck.

The time step was chosen on one tt point against reltol 1e-4 with a 20 ps step (1,333 time points):

| tolerance and largest step | time points | read delay | rise transition |
|---|---|---|---|
| reltol 1e-3, 20 ps (used) | 967 | +1.9 ps | -1 ps |
| reltol 1e-3, 50 ps | | +26 ps | +20 ps |
| reltol 1e-3, 100 ps | 386 | +63 ps | +50 ps |

## CI

The clean-clone run of `.ci/run` (commit f1f331a, `taskset -c 0,1`, empty HOME) took 49.5 minutes. Its main job simulated the tt table of scenario A a second time, because the tests took the grid from typed-in numbers whose last bits differ from the kit's; the tests now take the main job's grid, which saves about 8 minutes of one core.

| step | decks | measured |
|---|---|---|
| build, with the crates fetched | | 5.0 min |
| unit tests | ngspice cases, pin decks, one block extracted | 2.5 min |
| deck tests | extraction, the ff check (2), the loops at tt and ss_100C_1v60 (2 of 9 points) and their last points alone (2) | 17.1 min |
| main job | the check at both sample corners (4), the tt table of scenario B (the one of A a second time, see above), the tt pins | 16.9 min |
| `signoff run` | two faults in copies: the scenario unit test, and the ff check of the tests with the stored states only guided by `.nodeset` (the clean copy found its decks in the cache) | 8.0 min |

`deck::tests::ci_fits_its_hour` counts 43.5 minutes for the same decks without the second tt table. The loop at ss_100C_1v60 is one deck of 14.5 minutes on one core, so the deck tests cannot end sooner than that. The next corner of the sample (ff_n40C_1v95, with 18 points at about 130 s) does not fit beside these decks, so it needs cheaper decks first (shared model cards, fewer device lines).
