# Pin deck cases

Every log here was written by ngspice 45 in batch mode from the deck beside it, run the way the job pool runs it:

```
OMP_NUM_THREADS=1 ngspice -b -o NAME.log NAME.sp
```

The decks measure two pins the way `decks/pins.sp` does, on plain capacitors of 7.2 fF (`addr0[3]`) and 3.6 fF (`clk0`) at 1.8 V.

| Deck | What ngspice does |
|------|-------------------|
| `good.sp` | both charges printed, -1.296e-14 C and -6.48e-15 C |
| `missing.sp` | no result line for `addr0[3]` |
| `garbled.sp` | the `addr0[3]` measure integrates `i(vnone)`, a source the circuit does not have, so its result line has an empty value |
| `positive.sp` | `clk0` falls, so its source takes the charge back and the integral is positive |
| `outside.sp` | the `addr0[3]` window lies past the end of the analysis |

Note that ngspice prints 0 for a window past the end, with no error and exit status 0.
The deck reader only sees a number, so a charge that is not positive must fail on its own.

The folder `models/` holds a small model library with a `tt` section, two binned cards of one device and a parameter that the cards scale by, for the card reader tests.
Its `ff` section includes a file that does not exist.
