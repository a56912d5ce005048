# Functional check cases

`check_ss_n40C_1v40_A.sp` is the functional check deck of scenario A at ss_n40C_1v40 as `axle check` rendered it (middle of the table, phases 14/16/12 ns), and `check_ss_n40C_1v40_A.log` is the log ngspice 45 wrote for it, taken from the simulation cache under the same key.
The deck includes the replica netlist by the absolute path of the run that made it; the tests replay the log and never run the deck.

The log shows the macro's own failure at the lowest corner: every stored state starts as set and every monitor prints a value, dout stays at 1.40 V through the precharge and the read of '0', `latch_bar` stays near 0 V, and the mux output on the side of the '0' rises only to about 0.72 V.
The tests in `src/flow.rs` replay it unchanged, cut, with a monitor dropped and with a start state changed, through a stand-in `ngspice` on the job pool.

`check_ss_100C_1v60_A_18ns.log` and `check_ss_100C_1v60_A_20ns.log` are the logs of the functional check deck of scenario A at ss_100C_1v60 with 18 and 20 ns high (low 16 ns, tail 12 ns), as `axle check --config signoff/sram1k.toml --corner ss_100C_1v60` ran them at the commit that moved the hot corners out of `lib/`, taken from the simulation cache. At 18 ns port 1 latches '1' in the read of '0' (dout reaches 1.60 V), and at 20 ns both ports read. `flow::tests::the_hot_boundary_logs_fail_at_18_ns_and_read_at_20_ns` classifies them.
