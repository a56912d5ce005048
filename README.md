# AXLE

AXLE re-characterises the sky130 dual-port SRAM macro `sky130_sram_1kbyte_1rw1r_32x256_8` at the corners of a sensor chip. It extracts the macro's blocks from the kit's layout with Magic, builds a critical-path replica of the read (the hybrid method of the FabMem thesis), simulates it in ngspice and writes Liberty for the corners whose models pass the accuracy gates.

## Set-up

On a fresh machine with the tools below on `PATH`, from the repository's root:

```sh
cargo run --release            # characterise the CI sample and write build/lib/*.lib
cargo test --release           # the tests, which .ci/run calls
```

The first command reads the corners of `signoff/sram1k_sample.toml`, the configuration that CI signs off: tt_025C_1v80 and ss_n40C_1v40 from the locked sample limits, and ff_n40C_1v95, which the configuration adds with the values of the locked release limits. It extracts the blocks and the flattened layout of the whole macro, sets the capacitance of every path net, dout bit and input pin against the whole macro's totals in `tests/cases/whole/totals.txt` (`reports/capacitance.md`; `axle totals` writes that file), builds the replica netlists and the full column netlists (the reference built by connectivity, doc/method.md), binds them to shared model cards that it checks against the kit's own form at every corner, simulates the start levels that every read deck of a corner and scenario includes as `.nodeset`, runs the functional check, checks a corner that fails again with its high time four times as long, runs the read margin Monte Carlo at every corner that reads and whose phases in `decks/read.toml` ask for it (`margin = true`), runs the table and pin decks on two workers with the full column at one point off the grid (the unseen point), sets the tables and the replica against the full column there (`reports/unseen_CORNER.md`), sets the tables and the pin capacitances against the whole macro's transistor-level run committed under `tests/cases/whole/` (`reports/reference_CORNER.md`; a corner that would get a library without such a file fails the run), and writes the Liberty files and the run reports in `reports/`. A corner that `signoff/pending` lists as left out gets no pin decks and no library file; one left out that the list does not name yet gets its library in `build/left_out/`. It fails when a corner is left out or does not read and `signoff/pending` does not list it with its reason, and when a deck cannot run: a non-zero exit of ngspice, a log cut short, a transient that stopped, a start state other than the one set or a garbled cache entry is an error naming the deck, never a verdict on the macro. Simulation results are cached under `build/cache/`, keyed by the decks' text with the build folder's path taken out and by the contents of every file they include, so a second run, or a copy of the project with its build folder, only simulates what changed.

A corner gets a library only when its tables and replica come within 5 % or 2 ps of the full column at the unseen point, its tables within 5 % or 2 ps and its pin capacitances within 5 % of the whole macro, and its read margin passes the rule of the method notes (Read margin), and the library then carries the clock phases of its tables as `min_pulse_width` of both clocks. CI runs the margin with 50 samples of port 1's read of '0' after '1' (`--margin-samples 50 --margin-ports 1 --margin-reads zero`, the defaults); a release passes `--margin-samples 200 --margin-ports 0,1 --margin-reads zero,one`. `axle margin` runs the margin study alone at every corner of a configuration and writes `reports/margin_CORNER.md`, and with `--margin-nominal` it runs the benches once without mismatch.

`--config signoff/sram1k.toml` takes every corner of the release instead, and `--corner NAME` (repeated) some of them; a release runs one or two corners at a time. `axle check --config signoff/sram1k.toml` runs the functional check alone at every corner and writes `reports/check_sram1k.md`. The libraries of `lib/` come from such runs and name the run that made them. `axle column` writes the full column netlists alone, and `axle unseen` runs the unseen-point comparison at every corner of a configuration that gets a library; `signoff` runs it as its bench `unseen`, one corner at a time (SIGNOFF_CORNER), with the full column built under the hierarchy of the netlist it names. `axle whole extract` flattens the macro's layout and extracts it with Magic into `build/whole`, and `axle whole read --scenario A,B` and `axle whole pins` simulate the whole macro's read and eight of its input pins, writing `reports/whole_CORNER.md` and the figures under `tests/cases/whole/` that the gate reads (about 83 minutes of one core a scenario at ff_n40C_1v95; not run by CI). `axle compare OLD_BUILD` compares every read and pin deck that another build folder's cache and this one's both hold, value by value, and writes `reports/decks_compared.md`.

The tests share `build/` with the main job. Besides the unit tests they check the shared model cards at ff_n40C_1v95 and tt_025C_1v80 and simulate the start levels at ff_n40C_1v95, simulate the replica's functional check at ff_n40C_1v95 (whose check deck of scenario A also prints the waveforms that drive the margin benches), the table deck of scenario A at ff_n40C_1v95 with its last point alone, and the replica against the full column at the unseen point of ff_n40C_1v95, scenario A (the command of the doubled pull-down fault). The main job then finds those decks in the cache. `tests/verilog.rs` compiles the behavioural model of `verilog/` with Icarus and runs a write, read, write, read sequence on both ports. doc/budget.md gives the measured time of each step of `.ci/run`.

## Tools

| tool | use |
|---|---|
| Rust (cargo 1.95) | builds `axle` |
| ngspice 45 | every simulation |
| Icarus Verilog (`iverilog`, `vvp`) | compiles and runs the behavioural model in the tests |
| Magic 8.3 | extraction of the blocks, the bit cell tiles and the flattened whole macro |
| OpenSTA (`sta`) and Yosys | read the written Liberty in the tests |
| the sky130A kit under `PDK_ROOT` (default `/opt/pdk`) | layout, SPICE, models and the shipped Liberty |
| `signoff` | the project's sign-off |

`signoff` is the project's sign-off and a tool the project needs: `signoff run signoff/sram1k_sample.toml` judges what CI has just built. Only a last line of SIGNOFF PASS is signed off. Items that are not met yet stand in `signoff/pending`, each with its reason.

## Crates

`anyhow`, `clap`, `indicatif`, `liberty-db`, `minijinja`, `rayon`, `serde`, `serde_json`, `sha2` and `toml` were all served by the registry. `liberty-db` reads the shipped Liberty; it takes the kit's `capacitive_load_unit (1, pF)` and `resistance_unit` only as untyped attributes, so `src/liberty.rs` reads those two from its attribute map. The Liberty files are written by our own writer, because `liberty-db`'s writer adds attributes that the kit's file does not have and cannot place comments.

## Layout

| path | contents |
|---|---|
| `src/` | the `axle` crate |
| `decks/` | ngspice deck templates and the clock phases of each corner |
| `tcl/` | the Magic extraction template |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `lib/` | committed Liberty files, generated by `axle`, each naming its run |
| `reports/` | run reports and the kit-median report, generated by `cargo run --release` and `axle check` |
| `doc/` | method notes, budget and the design review |
| `verilog/` | the behavioural model of the macro for `signoff` and Icarus |
| `tests/cases/`, `tests/fixtures/`, `tests/faults/` | test inputs we wrote, files taken from elsewhere, and the patches of the planted faults |
