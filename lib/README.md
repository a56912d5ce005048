# Committed libraries

Generated files: each Liberty file here was written by `axle` (`cargo run --release`, or `axle --config signoff/sram1k.toml --corner NAME` for a corner outside the CI sample), and its header names the run that made it. Do not edit them; run `axle` again.

| file | corner | run | command |
|---|---|---|---|
| `sky130_sram_1kbyte_1rw1r_32x256_8_FF_1p95V_n40C.lib` | ff_n40C_1v95 | 31675510be2b | `axle --config signoff/sram1k.toml --corner ff_n40C_1v95 --margin-samples 200 --margin-ports 0,1 --margin-reads zero,one --workers 6` at the commit that adds it (reports/run_ff_n40C_1v95.md); its tables came within 0.66 of the limit of the full column at the unseen point (reports/unseen_ff_n40C_1v95.md), within 0.86 of the limit of the whole macro's transistor-level run and its pins within 1.9 % of the whole macro's (reports/reference_ff_n40C_1v95.md); its read margin passed the rule on both ports and both reads over 200 samples (reports/margin_ff_n40C_1v95.md), and it carries `min_pulse_width` of 5.5 ns high and 6 ns low on both clocks; CI characterises the same corner with the sample's other corners and 50 samples of one read path, so its run has another name, and `signoff run signoff/sram1k_sample.toml` judges its library |

A corner whose library misses an accuracy gate, where the macro does not read, or where it reads only nominally (its read margin misses the rule or has not run) has no file here and stands in `signoff/pending`. The libraries of ss_100C_1v60 and ss_150C_1v60 (run e38df2ff7934) were removed for that reason: the replica reads there only from 20 and 42 ns high, and no margin shows that a macro reads at those corners.
