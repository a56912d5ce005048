# Functional check

Run 7dc7c2816ce8. One read deck per corner and scenario at the middle of the table: the operating point is a finished read of '1' with the stored states held, the first clock cycle reads a '0' and the second a '1'. Times in ns after the clock edge.

| Corner | Deck | Port | Verdict | Read | Return to zero |
|---|---|---|---|---|---|
| tt_025C_1v80 | check_tt_025C_1v80_A | 0 | reads | 5.056 | 3.287 |
| tt_025C_1v80 | check_tt_025C_1v80_A | 1 | reads | 5.293 | 3.112 |
| tt_025C_1v80 | check_tt_025C_1v80_B | 0 | reads | 5.017 | 3.365 |
| tt_025C_1v80 | check_tt_025C_1v80_B | 1 | reads | 4.573 | 3.187 |
| ss_100C_1v60 | check_ss_100C_1v60_A | 0 | reads | 8.535 | 6.196 |
| ss_100C_1v60 | check_ss_100C_1v60_A | 1 | reads | 8.757 | 5.799 |
| ss_100C_1v60 | check_ss_100C_1v60_B | 0 | reads | 7.823 | 6.244 |
| ss_100C_1v60 | check_ss_100C_1v60_B | 1 | reads | 7.482 | 5.823 |
| ss_n40C_1v60 | check_ss_n40C_1v60_A | 0 | fails reads_zero, returns_to_zero, latch_restored | | |
| ss_n40C_1v60 | check_ss_n40C_1v60_A | 1 | fails reads_zero, returns_to_zero, latch_restored | | |
| ss_n40C_1v60 | check_ss_n40C_1v60_B | 0 | fails reads_zero, returns_to_zero, latch_restored | | |
| ss_n40C_1v60 | check_ss_n40C_1v60_B | 1 | fails reads_zero, returns_to_zero, latch_restored | | |
| ss_n40C_1v40 | check_ss_n40C_1v40_A | 0 | fails reads_zero, returns_to_zero, latch_restored | | |
| ss_n40C_1v40 | check_ss_n40C_1v40_A | 1 | fails reads_zero, returns_to_zero, latch_restored | | |
| ss_n40C_1v40 | check_ss_n40C_1v40_B | 0 | fails reads_zero, returns_to_zero, latch_restored | | |
| ss_n40C_1v40 | check_ss_n40C_1v40_B | 1 | fails reads_zero, returns_to_zero, latch_restored | | |
| ff_n40C_1v95 | check_ff_n40C_1v95_A | 0 | reads | 3.589 | 2.119 |
| ff_n40C_1v95 | check_ff_n40C_1v95_A | 1 | reads | 3.710 | 2.023 |
| ff_n40C_1v95 | check_ff_n40C_1v95_B | 0 | reads | 3.581 | 2.135 |
| ff_n40C_1v95 | check_ff_n40C_1v95_B | 1 | reads | 3.696 | 2.034 |

## At 4 times the high time

A corner that fails is checked again with its high time multiplied by 4 (design review finding 20).

| Corner | Verdict |
|---|---|
| ss_n40C_1v60 | never restored: check_ss_n40C_1v60_A fails reads_zero, returns_to_zero, latch_restored again with 56 ns high (check_ss_n40C_1v60_B not run again once one deck failed) |
| ss_n40C_1v40 | never restored: check_ss_n40C_1v40_A fails reads_zero, returns_to_zero, latch_restored again with 56 ns high (check_ss_n40C_1v40_B not run again once one deck failed) |

## ss_n40C_1v40

- check_ss_n40C_1v40_A port 0: dout 1.400 V when the read of '0' starts, up to 1.400 V in it, up to 1.400 V late in the next high time, up to 1.401 V in the read of '1' and 1.400 V at the end; latch 1.400 V and 1.400 V, latch_bar -0.040 V and 0.011 V at the two falling edges; sense amplifier inputs 1.400 V and 0.719 V before the read of '0'
- check_ss_n40C_1v40_A port 1: dout 1.400 V when the read of '0' starts, up to 1.406 V in it, up to 1.400 V late in the next high time, up to 1.401 V in the read of '1' and 1.400 V at the end; latch 1.400 V and 1.400 V, latch_bar -0.039 V and 0.005 V at the two falling edges; sense amplifier inputs 1.400 V and 0.723 V before the read of '0'
- check_ss_n40C_1v40_B port 0: dout 1.400 V when the read of '0' starts, up to 1.400 V in it, up to 1.400 V late in the next high time, up to 1.401 V in the read of '1' and 1.400 V at the end; latch 1.400 V and 1.400 V, latch_bar -0.040 V and 0.022 V at the two falling edges; sense amplifier inputs 1.400 V and 0.719 V before the read of '0'
- check_ss_n40C_1v40_B port 1: dout 1.400 V when the read of '0' starts, up to 1.411 V in it, up to 1.400 V late in the next high time, up to 1.401 V in the read of '1' and 1.400 V at the end; latch 1.400 V and 1.400 V, latch_bar -0.039 V and 0.014 V at the two falling edges; sense amplifier inputs 1.400 V and 0.723 V before the read of '0'

## ss_n40C_1v60

- check_ss_n40C_1v60_A port 0: dout 1.600 V when the read of '0' starts, up to 1.601 V in it, up to 1.600 V late in the next high time, up to 1.601 V in the read of '1' and 1.600 V at the end; latch 1.600 V and 1.600 V, latch_bar 0.037 V and 0.218 V at the two falling edges; sense amplifier inputs 1.600 V and 0.874 V before the read of '0'
- check_ss_n40C_1v60_A port 1: dout 1.600 V when the read of '0' starts, up to 1.611 V in it, up to 1.600 V late in the next high time, up to 1.601 V in the read of '1' and 1.600 V at the end; latch 1.600 V and 1.600 V, latch_bar 0.040 V and 0.202 V at the two falling edges; sense amplifier inputs 1.600 V and 0.875 V before the read of '0'
- check_ss_n40C_1v60_B port 0: dout 1.600 V when the read of '0' starts, up to 1.600 V in it, up to 1.600 V late in the next high time, up to 1.601 V in the read of '1' and 1.600 V at the end; latch 1.600 V and 1.600 V, latch_bar 0.037 V and 0.219 V at the two falling edges; sense amplifier inputs 1.600 V and 0.874 V before the read of '0'
- check_ss_n40C_1v60_B port 1: dout 1.600 V when the read of '0' starts, up to 1.600 V in it, up to 1.600 V late in the next high time, up to 1.601 V in the read of '1' and 1.600 V at the end; latch 1.600 V and 1.600 V, latch_bar 0.040 V and 0.204 V at the two falling edges; sense amplifier inputs 1.600 V and 0.875 V before the read of '0'
