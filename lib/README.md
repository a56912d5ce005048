# Committed libraries

Generated files: each Liberty file here was written by `axle` (`cargo run --release`, or `axle --config signoff/sram1k.toml --corner NAME` for a corner outside the CI sample), and its header names the run that made it. Do not edit them; run `axle` again.

| file | corner | run | command |
|---|---|---|---|
| `sky130_sram_1kbyte_1rw1r_32x256_8_FF_1p95V_n40C.lib` | ff_n40C_1v95 | e38df2ff7934 | `axle --config signoff/sram1k.toml --corner ff_n40C_1v95 --corner ss_100C_1v60 --corner ss_150C_1v60 --workers 7` at the commit that adds the shared model cards and the clock-transition index to 1.5 ns (reports/run_ff_n40C_1v95.md); CI characterises the same corner with the sample's other corners, so its run has another name, and `signoff run signoff/sram1k_sample.toml` judges its library |

A corner whose library misses an accuracy gate, where the macro does not read, or where it reads only nominally (its read margin misses the rule or has not run) has no file here and stands in `signoff/pending`. The libraries of ss_100C_1v60 and ss_150C_1v60 (run e38df2ff7934) were removed for that reason: the replica reads there only from 20 and 42 ns high, and no margin shows that a macro reads at those corners.
