# Budget

CI must end within 60 minutes on two cores. The budget is kept in transients per deck and the measured cost of one transient of each netlist, and `deck::tests::ci_fits_its_budget` fails when the read transients of the sample corners, at the costs below, exceed what CI can give them.

## Measured cost

Measured on this machine with ngspice 45, one thread per run, the replica of scenario B (2,138 device lines, 6,102 capacitors) and the two-cycle read deck at the middle table point.

| corner | set-up (subcircuit expansion) | simulated time | transient | per simulated ns |
|---|---|---|---|---|
| tt_025C_1v80 | 15 s | 25 ns | 41 s | 1.6 s |
| ss_n40C_1v40 | 18 s | 72 ns | 122 s | 1.7 s |

The set-up grows about with the square of the number of subcircuit-wrapped kit devices: 500 nfets took 7.6 s and 1,000 took 27.7 s. It is paid once per deck, because one deck runs every point of a corner and scenario. A one-cycle deck that measured the first read after the operating point took 24.6 s at tt (14.6 ns simulated), but it is not used (see the method notes).

The time step was chosen on one tt point against reltol 1e-4 and a 20 ps step (1,333 time points):

| tolerance and largest step | time points | read delay | rise transition |
|---|---|---|---|
| reltol 1e-3, 20 ps (used) | 967 | +1.9 ps | -1 ps |
| reltol 1e-3, 50 ps | | +26 ps | +20 ps |
| reltol 1e-3, 100 ps | 386 | +63 ps | +50 ps |

## CI

| step | count | target (two cores) | measured |
|---|---|---|---|
| build and unit tests | | 5 min | |
| extraction of 14 blocks, two tiles and three bit cells | 19 Magic runs | 2 min | 1.3 min |
| functional check | 4 transients (2 corners, 2 scenarios) | | |
| read tables | 18 transients per corner that passes its check | 8 min | |
| pin capacitance | 1 transient per corner | 2 min | |
| `signoff run` | | 15 min | |

The dry-run count of read transients is 20 a corner (both scenarios, the check and 9 table points), 40 for the two sample corners. At the measured costs that is 54 minutes of one core, 27 minutes on two, against the 8-minute target of the plan for the read tables; the miss stands on the pending list. It fits the 31 minutes of two cores that CI leaves after the other steps' targets.
