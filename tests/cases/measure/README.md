# Measurement cases

Every log here was written by ngspice 45 in batch mode, run the way the job pool runs it:

```
OMP_NUM_THREADS=1 ngspice -b -o NAME.log NAME.sp
```

We take the log with `-o` because ngspice then writes its error messages in order with the echoed results.
With stdout and stderr redirected to one file instead, the errors of a point come out ahead of lines they follow.

| Deck | What ngspice does |
|------|-------------------|
| `two_points.sp` | sky130 inverter at 5 fF and 20 fF in one `.control` loop, all eight results printed |
| `rc_two_points.sp` | RC step at 1k and 2k, a fast deck for the pool tests |
| `no_crossing.sp` | point 1 runs at 0.5 V supply, so `WHEN` and `TRIG ... TARG` at 0.9 V find no crossing |
| `model_bin.sp` | `sky130_fd_pr__special_nfet_latch` at L=0.30, which no bin covers |
| `timestep.sp` | hard step into a stiff load, the transient stops with "Timestep too small" |
| `timestep_value.sp` | the same stop, after the measured edge, so a value is printed |
| `no_vector.sp` | a measure of `v(nosuch)`, a node the circuit does not have |
| `no_section.sp` | the inverter of `two_points.sp` with the model section `xx`, which the library does not have; ngspice stops before any analysis and exits with status 1 |

## What a failed measure looks like

A `meas` that finds no crossing prints `Error: measure NAME when(WHEN) : out of interval` (or `trig(TARG)` for a `TRIG ... TARG` measure) and then echoes the command followed by `failed!`.
The vector is not created, so the later `echo "axle $&point NAME = $&NAME"` prints `Error: &NAME: no such variable.` and a result line with an empty value.
The loop goes on with the next point and ngspice exits with status 0, so the exit status alone never shows a failed measure.

A transient that stops early prints `Timestep too small` and `tran simulation(s) aborted`, and the loop also goes on.
A measure can still succeed on the part that was simulated, so the reader fails the deck on the message itself.

Every deck ends its control section with `echo "axle end"`, so a log without that line was cut short.

A model bin error ends the run before any analysis, with `could not find a valid modelname` after the expanded device line and exit status 1.
