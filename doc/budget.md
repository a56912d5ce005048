# Budget

CI must end within 60 minutes on two cores. The budget is kept in decks and the measured cost of each. `deck::tests::ci_fits_its_hour` adds up the decks CI runs, at the costs below, and fails when they do not fit the hour: the functional check at every corner of `signoff/sram1k_sample.toml`, the tables and pins of every such corner that `signoff/pending` does not name as not reading, the check at four times the high time of every corner that it does name, and the decks of the tests and faults (`deck::TEST_DECKS`, typed in; design review finding 19 asks for the real plan). `deck::tests::a_read_budget_miss_stands_on_the_pending_list` fails when the read tables miss the plan's 8-minute target and the miss is not listed (or is listed and met).

## Measured cost

Seconds per deck on two cores with both busy, from the clean-clone run of commit 14e77e1 below (`taskset -c 0,1`, empty HOME; `seconds` of each cache entry). A table deck runs 9 points, and its set-up is shared by them; a deck of one point pays its whole set-up. Scenario B's replica has 2,138 devices against A's 1,750, so its points cost more.

| corner | point of a table deck | deck of one point | pin capacitance deck |
|---|---|---|---|
| tt_025C_1v80 | 56.4 (448 s for scenario A, 568 s for B) | 82.5 and 78.9 (check), 71.5 (point alone) | 403 |
| ff_n40C_1v95 | 76.9 (616 s for A, 768 s for B) | 104 and 130 (check), 101 (point alone) | 402 |
| ss_100C_1v60 (20 ns high) | 117.9 (a deck of two points, 229 s, less the point alone) | 111 (point alone) | |
| ss_n40C_1v40 | | 133 and 139 (check), 177 (the check of A at 56 ns high) | |

Each point starts with `reset`, and so solves its operating point again. Where Newton's first attempt converges that costs a few seconds (tt_025C_1v80: 69 iterations). At ff_n40C_1v95 it does not, and source stepping takes about 2,500 iterations and 20 s of the point (`gminsteps=0`; gmin stepping took 61 s).

## Set-up with shared model cards

The decks bind every transistor to a shared card (doc/method.md, Shared model cards). Set-up of one deck, measured with ngspice's `rusage` on one core:

| netlist | kit's form | shared cards |
|---|---|---|
| replica of scenario A at ss_100C_1v60: load, subcircuit and parameter expansion | 35.5 s (27.5 s of it expansion) | 7.6 s (6.4 s of it reading the kit's library) |
| the same, again at every point after `reset` | 15.4 s | 0.15 s |
| replica of scenario A at ff_n40C_1v95, a point's transient (run side by side) | 50.7 s | 49.4 s, with the transistors grouped by card (59.4 s in the netlist's order) |

The pin netlist and the full column were not measured on their own; the full column is not built yet. A one-point deck at ff_n40C_1v95, with an extra operating point in both, took 99 s with shared cards against 133 s in the kit's form, side by side on one core each.

The time step was chosen on one tt point against reltol 1e-4 with a 20 ps step (1,333 time points):

| tolerance and largest step | time points | read delay | rise transition |
|---|---|---|---|
| reltol 1e-3, 20 ps (used) | 967 | +1.9 ps | -1 ps |
| reltol 1e-3, 50 ps | | +26 ps | +20 ps |
| reltol 1e-3, 100 ps | 386 | +63 ps | +50 ps |

## CI

The clean-clone run of `.ci/run` of commit 14e77e1 (`taskset -c 0,1`, empty HOME, `../shared` beside the clone) took 56.6 minutes and ended with SIGNOFF OPEN, every open item on the pending list. The decks took 80 minutes of one core (76 in the clone's cache, about 4 in the fault's patched copy), so 16.6 minutes went to the rest, which `deck::CI_OTHER_MINUTES` holds.

| step | decks | measured |
|---|---|---|
| build, with the crates fetched | | 4.9 min |
| unit tests | ngspice cases, pin decks, one block extracted | 2.7 min |
| deck tests | extraction, the ff check (2), the table decks of scenario A at tt and ff (9 points each) and their last points alone (2), points 0 and 4 at ss_100C_1v60 and point 4 alone | 16.5 min |
| main job | the check at tt and ss_n40C_1v40 (4; ff's is the tests'), the table decks of scenario B at tt and ff, the pins at tt and ff, the check of ss_n40C_1v40 A at 56 ns high | 27.6 min |
| `signoff run` | the liberty check of the ff library, and two faults in copies: the scenario unit test, and the ff check with the stored states only guided by `.nodeset` (a build of 2.4 minutes and the two ff checks, 132 s) | 5.0 min |

In that run the main job gave its workers the pins first: one worker ended its pins and the check at 56 ns high 6 minutes before the other ended the ff table of scenario B. The main job now hands out the table decks first, then the pins, then the checks at the longer high time, which at the costs above ends the batch about 2.7 minutes sooner; that is not measured yet. The run before it (commit 48af4a6, before `gminsteps=0`) was stopped in its main job: the ff table of scenario A alone had taken 1,127 s.

The clean-clone run of commit 7064430, the same decks with the tables handed out first, took 60.4 minutes on the same machine: build 3.8, unit tests 2.7, deck tests 18.1, main job 29.1, `signoff run` 6.9 (its fault copy built in 3.4 minutes against 2.4). Every deck ran 15 to 36 % slower than in the run before (the tt table of scenario A 565 s against 448, the ff table of B 960 against 768, the pins 424 and 455 against 403 and 402), so the spread between runs on one machine is larger than the margin to the hour. That miss stands in `signoff/pending` as `axle:budget:ci_hour`.

`deck::tests::ci_fits_its_hour` counts these decks at the costs above: 20.0 minutes of tables, 20.2 of other decks and 16.6 of the rest, 56.8 minutes against the hour. That leaves no room for the next step: the clock-transition index of issue 10, the full column and Monte Carlo need cheaper decks first (shared model cards, fewer device lines, one operating point per deck).
