# Budget

CI must end within 60 minutes on two cores. The budget is kept in decks and the measured cost of each. `deck::tests::ci_fits_its_hour` adds up the decks CI runs, at the costs below, and fails when they do not fit the hour: the functional check at every corner of `signoff/sram1k_sample.toml`, the tables and pins of every such corner that `signoff/pending` does not name as not reading, the check at four times the high time of every corner that it does name, and the decks of the tests and faults (`deck::TEST_DECKS`, typed in; design review finding 19 asks for the real plan). `deck::tests::a_read_budget_miss_stands_on_the_pending_list` fails when the read tables miss the plan's 8-minute target and the miss is not listed (or is listed and met).

## Measured cost

Seconds per deck on two cores with both busy, from the clean-clone run of commit d0e7457 below (`taskset -c 0,1`, empty HOME; `seconds` of each cache entry), with shared model cards. A table deck's set-up is shared by its points; a deck of one point pays its whole set-up. Scenario B's replica has 2,138 devices against A's 1,750, so its points cost more. The ff_n40C_1v95 table runs 13 points (the kit's 9, three at 1.5 ns and one at 0.77 ns between), tt_025C_1v80 the kit's 9.

| corner | point of a table deck | deck of one point | pin capacitance deck |
|---|---|---|---|
| tt_025C_1v80 | 47.3 (396 s for scenario A, 456 s for B) | 62.3 and 64.8 (check), 37.5 (point alone) | 182 |
| ff_n40C_1v95 | 69.0 (816 s for A, 980 s for B) | 72.6 and 87.0 (check), 58.6 (point alone) | 188 |
| ss_100C_1v60 (20 ns high) | 96.8 (a deck of two points, 198 s, less the point alone) | 101 (point alone) | |
| ss_n40C_1v40 | | 130 and 82 (check), 182 (the check of A at 56 ns high) | |

The card check of a corner took 5 to 10 s. In the kit's form (commit 14e77e1, the same machine) the tables cost 56.4 s a point at tt_025C_1v80 and 76.9 s at ff_n40C_1v95, a tt point alone 71.5 s, the ff checks 104 and 130 s, and the pin decks 403 and 402 s with 2 ns slots.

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

The clean-clone run of `.ci/run` of commit d0e7457 (`taskset -c 0,1`, empty HOME, `../shared` beside the clone) took 48.2 minutes and ended with SIGNOFF OPEN, every open item on the pending list. Its decks took 68.6 minutes of one core in the clone's cache, so 13.9 minutes went to the rest (building, the unit tests, the extraction, `signoff run` with its fault copies and a worker waiting at the end of a batch), which `deck::CI_OTHER_MINUTES` holds.

| step | decks | measured |
|---|---|---|
| build, with the crates fetched | | 5.2 min |
| unit tests | ngspice cases, the card check and its planted cards at tt, pin decks, one block extracted | 1.6 min |
| deck tests | extraction, the card checks at ff, tt and ss_100C_1v60, the ff check (2), the table decks of scenario A at tt and ff and their last points alone (2), points 0 and 4 at ss_100C_1v60 and point 4 alone | 15.5 min |
| main job | the card checks at tt, ff and ss_n40C_1v40, the check at tt and ss_n40C_1v40 (4; ff's is the tests'), the table decks of scenario B at tt and ff, the pins at tt and ff, the check of ss_n40C_1v40 A at 56 ns high | 20.8 min |
| `signoff run` | the liberty check of the ff library, and two faults in copies: the scenario unit test, and the ff check with the stored states only guided by `.nodeset` (306 s for both faults) | 5.2 min |

`deck::tests::ci_fits_its_hour` counts these decks at the costs above: 22.0 minutes of tables, 13.8 of other decks and 13.9 of the rest, 49.7 minutes against the hour. Earlier clean-clone runs on this machine ran the same decks up to 36 % slower from one run to the next (commit 7064430 against 14e77e1); at that spread this run would have taken about 60 minutes, so the margin is about one such slow run. The full column and Monte Carlo still need cheaper decks: the transient at a largest step of 20 ps and the operating point of every point (20 s at ff_n40C_1v95) are now most of a point's cost.
