# Committed libraries

Generated files: each Liberty file here was written by `axle` (`cargo run --release`, or `axle --config signoff/sram1k.toml --corner NAME` for a corner outside the CI sample), and its header names the run that made it. Do not edit them; run `axle` again.

| file | corner | run | command |
|---|---|---|---|
| `sky130_sram_1kbyte_1rw1r_32x256_8_FF_1p95V_n40C.lib` | ff_n40C_1v95 | 76ce0d53ab63 | the main job with ff_n40C_1v95 alone, run from a clone of commit 285a9cf with a limits file holding only that corner (the read decks are those of this commit); CI characterises the same corner and `signoff run signoff/sram1k_sample.toml` judges its library |
| `sky130_sram_1kbyte_1rw1r_32x256_8_SS_1p6V_100C.lib` | ss_100C_1v60 | cd7c7c6b98ab | `axle --config signoff/sram1k.toml --corner ss_100C_1v60` at commit 48af4a6, with 20 ns high (reports/run_ss_100C_1v60.md) |
| `sky130_sram_1kbyte_1rw1r_32x256_8_SS_1p6V_150C.lib` | ss_150C_1v60, extrapolated | d9e0e843921f | `axle --config signoff/sram1k.toml --corner ss_150C_1v60`, built from the commit that adds `step_ps`, with 56 ns high and a largest step of 19.9 ps (reports/run_ss_150C_1v60.md) |

A corner whose library misses an accuracy gate, or where the macro does not read, has no file here and stands in `signoff/pending`.
