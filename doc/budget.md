# Budget

CI must end within 60 minutes on two cores. The budget is kept in transients per deck and the measured cost of each deck. `deck::tests::ci_fits_its_hour` fails when every deck CI would run if both sample corners passed their functional check, at the costs below, does not fit the hour; `deck::tests::a_read_budget_miss_stands_on_the_pending_list` fails when the read tables miss the plan's 8-minute target and the miss is not listed (or is listed and met).

## Measured cost

Set-up and transient of one deck with one ngspice thread, replica of scenario B (2,138 device lines, 6,102 capacitors), on the development machine (8 cores, other runs beside it):

| deck | set-up | simulated | transient | per simulated ns |
|---|---|---|---|---|
| tt_025C_1v80, two-cycle read, one point | 15 s | 25 ns | 41 s | 1.6 s |
| ss_n40C_1v40, two-cycle read, one point | 18 s | 72 ns | 122 s | 1.7 s |
| tt_025C_1v80, one-cycle read (not used) | 15 s | 14.6 ns | 25 s | 1.7 s |
| pin capacitance, one corner (57 pins, 1,420 devices) | 85 s | 114 ns | 457 s | 4.0 s |

The set-up grows about with the square of the number of subcircuit-wrapped kit devices (500 nfets took 7.6 s, 1,000 took 27.7 s); one deck runs every point of a corner and scenario, so it is paid once per deck.

On CI's two cores (a clean clone run with `taskset -c 0,1`, both cores busy) the decks of tt_025C_1v80 took: functional check 108 s and 124 s, read tables 538 s and 557 s (9 points, so 60 s a point with the set-up), pin capacitance 446 s. The ss_n40C_1v40 costs used by the test are scaled from tt by the ratio measured on the development machine (2.98 for a read, 1.0 for the pins): 178 s a read point and 452 s for the pins.

The time step was chosen on one tt point against reltol 1e-4 with a 20 ps step (1,333 time points):

| tolerance and largest step | time points | read delay | rise transition |
|---|---|---|---|
| reltol 1e-3, 20 ps (used) | 967 | +1.9 ps | -1 ps |
| reltol 1e-3, 50 ps | | +26 ps | +20 ps |
| reltol 1e-3, 100 ps | 386 | +63 ps | +50 ps |

## CI

The clean-clone run of `.ci/run` on two cores took 37.5 minutes, with a second build of the binary (3.3 minutes) that a common feature resolution (`resolver = "1"`) now avoids.

| step | count | target (two cores) | measured |
|---|---|---|---|
| build and unit tests (with the extraction: 14 blocks, two tiles, three bit cells) | | 5 + 2 min | 8.9 min |
| functional check | 4 transients | | about 7 min |
| read tables | 18 transients per corner that passes its check | 8 min | 9.3 min (tt only) |
| pin capacitance | 1 deck per corner that passes its check | | 7.4 min (tt only) |
| `signoff run` (the fault copy builds and tests) | | 15 min | 2.5 min |

The dry-run count of read transients is 20 a corner, 40 for the two sample corners. At the costs above that is 40 minutes of two cores against the plan's 8 minutes for the read tables; the miss stands on the pending list. With the pin decks and the other steps it comes to 59 minutes, inside the hour but with no room for another corner, so the next cells and corners need cheaper decks (shared model cards, fewer device lines).
