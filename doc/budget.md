# Budget

CI must end within 60 minutes on two cores. The budget is kept in decks and the measured cost of each. `deck::tests::ci_fits_its_hour` adds up the decks CI runs, at the costs below, and fails when they do not fit the hour: the start levels and the functional check at every corner of `signoff/sram1k_sample.toml`, the tables and pins of every such corner that `signoff/pending` does not name as not reading, the check at four times the high time of every corner that it does name, and the decks of the tests and faults (`deck::TEST_DECKS` and `deck::TEST_STARTS`, typed in; design review finding 19 asks for the real plan). `deck::tests::a_read_budget_miss_stands_on_the_pending_list` fails when the read tables miss the plan's 8-minute target and the miss is not listed (or is listed and met).

## Measured cost

Seconds per deck on two cores with both busy, from the clean-clone run of commit eb54432 below (`taskset -c 0,1`, empty HOME; `seconds` of each cache entry), with shared model cards, start levels, KLU and the measured vectors saved. A table deck's set-up is shared by its points; a deck of one point pays its whole set-up. Scenario B's replica has 2,138 devices against A's 1,750, so its points cost more. The ff_n40C_1v95 table runs 13 points (the kit's 9, three at 1.5 ns and one at 0.77 ns between), tt_025C_1v80 the kit's 9.

| corner | start levels | point of a table deck | deck of one point | pin capacitance deck |
|---|---|---|---|---|
| tt_025C_1v80 | 11.3 and 17.3 | 46.6 (353 s for scenario A, 486 s for B) | 51.4 and 74.5 (check), 53.7 (point alone) | 192 |
| ff_n40C_1v95 | 14.0 and 21.1 | 52.0 (551 s for A, 800 s for B) | 60.7 and 63.6 (check), 70.8 (point alone) | 236 |
| ss_100C_1v60 (20 ns high) | 16.9 and 64.4 | 163 (a deck of two points, 245 s, less the point alone) | 81.7 (point alone) | |
| ss_n40C_1v40 | 15.5 and 15.5 | | 128 and 110 (check), 146 (the check of A at 56 ns high) | |

The build took 7.2 minutes in this run against 4.2 to 5.2 minutes in the runs of the last issue, with the same crates and compiler, so this machine ran slower on this day, and the costs above are not to be set against those of earlier days. The comparison below was therefore run side by side.

## Start levels, KLU and saved vectors

The last table point of the kit's grid (40 ps, 27.56 fF) as a deck of one point, in the form before the change (commit 6e61f68: no start levels, the default solver, every vector saved) and after it, each on a core of its own (cores 2 to 5, while CI ran on cores 0 and 1), with ngspice's `rusage` after the transient. The operating point is the analysis time less the transient's.

| deck | elapsed before | elapsed after | operating point before | after | transient before | after | factor and solve before | after |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80, A | 86.9 | 64.1 | 6.8 s (69 iterations) | 0.4 s (7) | 67.9 | 51.0 | 16.4 | 6.0 |
| tt_025C_1v80, B | 97.8 | 70.0 | 8.3 s (53) | 0.5 s (7) | 77.2 | 58.2 | 18.1 | 6.4 |
| ff_n40C_1v95, A | 121.8 | 67.7 | 40.0 s (source stepping) | 0.6 s (7) | 70.2 | 53.0 | 16.3 | 6.0 |
| ff_n40C_1v95, B | 152.3 | 69.0 | 43.5 s (source stepping) | 0.6 s (7) | 96.1 | 55.9 | 25.3 | 5.8 |

A point of a table deck costs its operating point and its transient, so a point at ff_n40C_1v95 went from 110 and 140 s to 54 and 57 s (2.1 and 2.5 times), and at tt_025C_1v80 from 75 and 85 s to 51 and 59 s (1.45 times). The rest of the transient is device evaluation, about 40 s a point, which the change does not touch. In the comparison of reports/decks_compared.md, where both forms ran on eight busy cores, the table decks went from 1,386 and 1,627 s to 619 and 849 s at ff_n40C_1v95 and from 567 and 699 s to 504 and 583 s at tt_025C_1v80, and the pin decks from 262 and 274 s to 193 and 225 s.

## Set-up with shared model cards

The decks bind every transistor to a shared card (doc/method.md, Shared model cards). Set-up of one deck, measured with ngspice's `rusage` on one core:

| netlist | kit's form | shared cards |
|---|---|---|
| replica of scenario A at ss_100C_1v60: load, subcircuit and parameter expansion | 35.5 s (27.5 s of it expansion) | 7.6 s (6.4 s of it reading the kit's library) |
| the same, again at every point after `reset` | 15.4 s | 0.15 s |
| replica of scenario A at ff_n40C_1v95, a point's transient (run side by side) | 50.7 s | 49.4 s, with the transistors grouped by card (59.4 s in the netlist's order) |

The pin netlist was not measured on its own; the full column is measured in Full column below.

The time step was chosen on one tt point against reltol 1e-4 with a 20 ps step (1,333 time points):

| tolerance and largest step | time points | read delay | rise transition |
|---|---|---|---|
| reltol 1e-3, 20 ps (used) | 967 | +1.9 ps | -1 ps |
| reltol 1e-3, 50 ps | | +26 ps | +20 ps |
| reltol 1e-3, 100 ps | 386 | +63 ps | +50 ps |

## CI

The clean-clone run of `.ci/run` of commit eb54432 (`taskset -c 0,1`, empty HOME, `../shared` beside the clone, nothing else running) took 55.8 minutes and ended with SIGNOFF OPEN, every open item on the pending list. Its decks took 65.3 minutes of one core in the clone's cache, so 23.1 minutes went to the rest (building, the unit tests, the extraction, `signoff run` with its fault copies and a worker waiting at the end of a batch), which `deck::CI_OTHER_MINUTES` holds.

| step | decks | measured |
|---|---|---|
| build, with the crates fetched | | 7.2 min |
| unit tests and extraction | ngspice cases, the card check and its planted cards at tt, pin decks, one block extracted, then the extraction | 3.3 min |
| deck tests | the card checks at ff, tt and ss_100C_1v60, the start levels there (6), the table decks of scenario A at tt and ff and their last points alone (2), points 0 and 4 at ss_100C_1v60 and point 4 alone, the ff check (2) | 16.5 min |
| main job | the card check and start levels of ss_n40C_1v40 (2), the check at tt and ss_n40C_1v40 (4; ff's is the tests'), the table decks of scenario B at tt and ff, the pins at tt and ff, the check of ss_n40C_1v40 A at 56 ns high | 21.3 min |
| `signoff run` | the liberty check of the ff library, and two faults in copies: the scenario unit test, and the ff start levels and check with the stored states only guided by `.nodeset` | 7.5 min |

`deck::tests::ci_fits_its_hour` counts these decks at the costs above: 18.3 minutes of tables, 15.5 of other decks and 23.1 of the rest, 56.8 minutes against the hour. In the deck tests one worker waited about 4 minutes for the other's last deck, because the job pool handed out decks by halves of the list rather than in its order; the pool of commit b01b443 hands each free worker the next deck of the list, and in its run below the wait was 77 s. The full column and Monte Carlo still need cheaper decks: the transient at a largest step of 20 ps is now most of a point's cost.

The clean-clone run of commit 26f6366, alone on the machine like that of eb54432, took 48.6 minutes (SIGNOFF OPEN, faults 2 of 2 caught). Its table decks took 353 and 490 s at tt_025C_1v80 and 540 and 759 s at ff_n40C_1v95, 0 to 5 % under the costs above, so the rest of the 7.2 minutes it saved lies outside the table decks (the pool's order and the speed of the machine); the costs above are kept.

## The same day, before and after

The clean-clone runs of commit b01b443 (cores 0 and 1) and of commit 6e61f68, the last before the start levels (cores 4 and 5), were started together on the same machine. Both ended green with SIGNOFF OPEN: b01b443 in 57.0 minutes and 6e61f68 in 79.0 minutes. The run of 6e61f68 ran its last 22 minutes alone, so the decks below are those that ran while both did.

| deck | 6e61f68 | b01b443 |
|---|---|---|
| table of scenario A, tt_025C_1v80 (9 points) | 661.5 s, 73.5 s a point | 440.3 s, 48.9 s a point |
| table of scenario A, ff_n40C_1v95 (13 points) | 1,417.4 s, 109.0 s a point | 711.4 s, 54.7 s a point |
| table of scenario B, tt_025C_1v80 | 797.0 s, 88.6 s a point | 496.7 s, 55.2 s a point |
| checks at tt_025C_1v80 | 75.1 and 98.5 s | 55.1 and 61.2 s |
| checks at ff_n40C_1v95 | 122.5 and 131.8 s | 41.7 and 50.4 s |
| checks at ss_n40C_1v40 | 159.6 and 178.0 s | 124.3 and 136.4 s |
| points 0 and 4 at ss_100C_1v60, and point 4 alone | 287.1 and 176.0 s | 248.1 and 106.3 s |

## Read margin

The margin study adds two decks to CI, both at ff_n40C_1v95: the Monte Carlo of port 1's read of '0' after '1', 50 samples in two decks of 25 (13 trials a sample, each a reset and a transient of one bench of 56 devices to the end of the read's low phase), and the DC Monte Carlo of the thresholds. The waveforms that drive the benches come from the check deck of scenario A, which CI runs anyway and which now also saves and prints the bench nets.

| deck | cost | measured in |
|---|---|---|
| margin decks, 25 samples each | 418 s each, 16.7 s a sample | the clean-clone run of f0c9a65, CI alone on the machine for this part (393 and 394 s in the run of 95a31ce, with four other runs beside it) |
| threshold deck, 50 samples | 12.1 s | the same run |
| check deck of scenario A with the bench waveforms | 69.2 s | the same run (48.2 s without them in the quiet run of 26f6366) |
| a sample of both ports and both reads at ff_n40C_1v95 (a release) | 117 s (2,858 to 2,935 s a deck of 25) | the release run 1fb5b048f72a, four workers on a busy machine; its 200 samples took 6.5 hours of one core |
| a sample of both ports and both reads at ss_100C_1v60, 20 ns high | about 320 s | stopped after 4 of 25 samples a deck |
| a trial's reset of the two benches | 0.36 s | ngspice's `rusage`, ss_100C_1v60 |

A trial at ff_n40C_1v95 costs about 1.2 s on a busy core, of which the reset is 0.36 s; before the trials were reset, a sample's parse took 2 s and its 13 trials 0.95 s each, about the same in all. The 26 trials of a release sample run both benches and end the read of '1' after '0' a cycle later, hence 117 s. The four paths at CI's 50 samples would cost about 49 minutes of two cores at the release's 117 s a sample, which is why CI runs one path (pending list).

The clean-clone run of 95a31ce (`taskset -c 0,1`, empty HOME) ended green with SIGNOFF OPEN in 73.0 minutes, but four release runs shared the machine for all of it, and every deck took 1.3 to 1.8 times its cost in the quiet run of 26f6366 (the table of scenario A at ff_n40C_1v95 774 s against 540 s, the check at tt 82 s against 45 s). Its decks took 47.6 minutes of two cores against 30.3. That run shows that CI is green, not how long it takes.

The clean-clone run of f0c9a65 (`taskset -c 0,1`, empty HOME) shared the machine with the last 14 minutes of the release run at ff_n40C_1v95 and then ran alone. It ended green with SIGNOFF OPEN in 70.4 minutes. Its decks that ran alone still took 1.1 to 1.5 times their cost in the run of 26f6366 (the checks at tt_025C_1v80 64 and 74 s against 45 and 50 s, the table of scenario B at ff_n40C_1v95 874 s against 759 s), and the start levels and card checks, which mostly read the model library, 1.6 to 2.1 times, so this machine ran about 1.4 times slower than on the day of 26f6366. The build took 9.3 minutes, the unit tests 3.2 and the deck tests 19.7. `deck::tests::ci_fits_its_hour` counts the margin at 16.7 s a sample, the other decks at the costs above and the time outside the decks from the run of 26f6366 (18.3 minutes, so `deck::CI_OTHER_MINUTES` went from 23.1 to 18.3), and comes to 59.6 minutes; at this day's speed the same plan took 70.4 minutes, over the hour.

## Full column

The full column (doc/method.md, Full column) runs at the unseen point of every corner that gets a library: in CI, ff_n40C_1v95, both scenarios, one start-level deck and one read deck each. Its decks were timed in the runs of this issue on this machine.

| deck | cost | measured in |
|---|---|---|
| start levels, ff_n40C_1v95, A and B | 60.6 and 72.2 s | side by side on two cores, the rest of the machine idle |
| read deck at the unseen point, ff_n40C_1v95, A and B | 340.2 and 373.0 s, then 334.1 and 398.6 s (mean 361.5 s) | runs dd02a6dd8062 and 76ebc524f783, six decks at once on eight cores, where the replica's table decks cost 51.3 s a point against the 52.0 s of CI's costs |
| read deck at the unseen point, tt_025C_1v80, A and B | 271.0 and 288.7 s, then 320.0 and 373.9 s | the same runs; not in CI |

A full-column read deck costs about seven replica points: 11,161 and 12,927 devices against 1,750 and 2,138 device lines. Without the start guess, the start-level deck at ff_n40C_1v95 had gone to source stepping and had not finished after 4 minutes.

Set-up of one deck at tt_025C_1v80 (load, subcircuit and parameter expansion, to the first line of the control section), on a core of its own while runs used the others:

| netlist | kit's form | shared cards |
|---|---|---|
| replica, scenario A (1,750 device lines) | 28.7 s | 8.4 s |
| full column, scenario A (11,037 devices) | 733.6 s | 13.6 s |

The whole macro (about 150,000 devices) is not run. At the full column's cost of about 300 s a read transient for 11,000 devices, its transient at tt would take about 70 minutes of one core, and its set-up on shared cards, which grows about linearly, a few minutes; in the kit's form its set-up alone would take hours, as the front end grows faster than linearly.

`signoff`'s arcs check reads each of the 64 dout bits on its own, about 495 transients a corner on a stub. At the full column's cost of a read transient that would be about 41 hours of one core per corner, and the macro view holds more devices still. The timed `signoff run --only logic,arcs` on the macro view is not run, because the macro view is not built (`axle:macro_view`).

## CI with the full column

The full column added to CI two start-level decks, two read decks, the unseen point in each table deck of ff_n40C_1v95 and the doubled pull-down fault. To keep the hour:

- The gate runs only where a library is written. tt_025C_1v80, which misses the kit median, gets no unseen point, no full column and no pin decks (`signoff/pending` names it left out), so its tables serve the kit-median report only.
- The point between the added clock transitions of ff_n40C_1v95 moved into the last load interval and is the unseen point, so one simulated point serves both checks.
- The deck tests no longer run the pair of points at ss_100C_1v60 (the corner where the order of points was first seen, 465 s of decks) or the last point alone at tt_025C_1v80; the same test at ff_n40C_1v95 stays.
- The paired replica and full-column point of the fault runs at ff_n40C_1v95, where its full-column deck is the main job's. At tt_025C_1v80 the planted replica does not read on port 0, so the fault would fail there on a missing edge rather than on a value.
- The cost of a margin sample is 12.1 s (300.3 and 305.1 s for the two decks of 25 samples in run dd02a6dd8062), measured in the same runs as the full column; the 16.7 s before came from the slow day of the run of f0c9a65.
- Cache keys no longer hold the build folder's path, so the clean copies in which `signoff` runs each fault's command find every deck in the cache, and the bench `unseen` finds the main job's decks.

`deck::tests::ci_fits_its_hour` counts 59.5 minutes at these costs (tables 18.3, other decks 22.9, the rest 18.3). The rest still holds the builds of two fault copies, not three.

The clean-clone run of commit af8d0de (`taskset -c 0,1`, empty HOME, nothing else heavy on the machine) ended green with SIGNOFF PASS in 69.4 minutes, over the hour:

| step | measured |
|---|---|
| build, with the crates fetched | 7.3 min |
| unit tests | 2.4 min |
| deck tests (the ff check, the loop at ff with its point alone, the paired point with the full column's start and read decks of scenario A) | 18.1 min |
| main job | about 28.6 min |
| `signoff run`, of which the three faults 12.2 min | about 13 min |

The full column's decks cost 62.4 and 102.1 s (start levels) and 307.6 and 304.5 s (read decks), under the costs counted above. The faults took 12.2 minutes against 7.5 in the run of 26f6366: each patched copy builds the crate again in its own folder (4.7 to 5.1 minutes each), while their clean copies now find every deck in the cache (the ff check in 22.6 s, the paired point in 25.9 s, against 57.9 s before). The start-level deck of the full column's scenario B ran alone for 102 s, because scenario A's was already in the cache from the deck tests, so one worker waited. The run of f7f0623 took 57 minutes on the external CI against about 70 minutes for the run of f0c9a65 here, so this machine ran CI about 1.2 times slower then; the hour was shown again by the run of 03e13a6 (Wiring of the whole macro).

## Wiring of the whole macro

The capacitance of every labelled net now comes from Magic's extraction of the flattened macro (doc/method.md, Wiring of the whole macro). That extraction (`build/extract/whole.ext`, 136 MB) runs on one thread beside the blocks' extractions on the other: in the clean-clone run of commit 03e13a6 below the blocks and tiles took 1.1 minutes and the flattened macro 5.2 minutes, so the extraction ends about 4 minutes later than the blocks alone would. Reading it, with the assembly's capacitance check, takes about 4 s a command. The fourth fault (`flat_partition`, a unit test of the partition of the capacitors) runs no deck. The whole macro's runs (doc/method.md, Whole macro) are not part of CI: its read took 82 and 89 s of set-up, 2,885 and 2,829 s for the operating point and 2,003 and 2,001 s for the transient in scenarios A and B, side by side (run ae4d741eafcd, reports/whole_ff_n40C_1v95.md), and its pin deck 72 s of set-up, 2,250 s for the operating point and 976 s for the transient (run da991b1953ba).

The clean-clone run of commit 03e13a6 (`taskset -c 0,1`, empty HOME, `../shared` beside the clone) ended green with SIGNOFF PASS in 47.7 minutes, while the release run of the same commit held six ngspice processes on the machine's other six cores for all of it:

| step | measured |
|---|---|
| build, with the crates fetched | 4.8 min |
| unit tests, with the extraction | 5.9 min |
| deck tests | 12.0 min |
| main job | 17.7 min |
| `signoff run`, of which the four faults 6.9 min | 7.4 min |

Its decks took 43.3 minutes of one core in the clone's cache, against 65.3 in the run of eb54432. The table decks took 172 and 223 s at tt_025C_1v80 and 263 and 333 s at ff_n40C_1v95 (13 points, 20 and 26 s a point, against the 52.0 s counted above), the full column's read decks 338 and 363 s, the margin's two decks of 25 samples 175 s each (7.0 s a sample) and the pin deck at ff_n40C_1v95 83 s. `deck::tests::ci_fits_its_hour` still counts the costs above, so its 59.5 minutes overstate this run.

The clean-clone run of commit 56e6ee0 (`taskset -c 0,1`, empty HOME, `../shared` copied beside the clone, nothing else heavy on the machine) ended green with SIGNOFF PASS, faults 4 of 4, in 43.1 minutes:

| step | measured |
|---|---|
| build, with the crates fetched | 4.1 min |
| unit tests, with the extraction (ended 3.7 minutes into them) | 4.2 min |
| deck tests | 11.6 min |
| main job | 15.7 min |
| `signoff run`, of which the four faults 7.1 min | 7.6 min |

Its decks took 39.3 minutes of one core. The commit after it changes only this file.

The external CI failed on bd1bc98 in its unit tests (two tests ran the extraction at once; commit 7cfb853 mends it). The clean-clone runs of 7cfb853, one on `taskset -c 0,1` and one on `taskset -c 2,3`, side by side, each with an empty HOME and `../shared` copied beside the clone, both ended green with SIGNOFF PASS, faults 4 of 4, in 40.8 and 41.0 minutes. The steps of the run on cores 0 and 1, from the times its output prints (the main job is the rest of the wall time):

| step | measured |
|---|---|
| build, with the crates fetched | 3.6 min |
| unit tests, with the extraction | 3.9 min |
| deck tests | 11.1 min |
| main job | 14.9 min |
| `signoff run`, of which the four faults 6.4 min | 7.3 min |

After a last read of the change, commit 9492ce9 moved the extraction's lock into the extraction and elaborates the macro once a process (`axle replica` 13.4 s before, 7.4 s after, on the eight-core machine with the extraction in place). Its clean-clone run (`taskset -c 0,1`, empty HOME, `../shared` copied beside the clone, nothing else heavy on cores 0 and 1) ended green with SIGNOFF PASS, faults 4 of 4, in 43.3 minutes, 2.5 minutes more than the runs of 7cfb853 side by side; the deck tests and the faults, which the change does not touch, took 0.9 and 1.0 minutes of that more:

| step | measured |
|---|---|
| build, with the crates fetched | 3.7 min |
| unit tests, with the extraction | 3.6 min |
| deck tests | 12.1 min |
| main job | 15.8 min |
| `signoff run`, of which the four faults 7.4 min | 8.1 min |

The commit after it changes only this file.
