# Functional check

Run 981493f2da35. One read deck per corner and scenario at the middle of the table: the operating point is a finished read of '1' with the stored states held, the first clock cycle reads a '0' and the second a '1'. Times in ns after the clock edge.

| Corner | Deck | Port | Verdict | Read | Return to zero |
|---|---|---|---|---|---|
| tt_025C_1v80 | check_tt_025C_1v80_A | 0 | reads | 4.833 | 3.335 |
| tt_025C_1v80 | check_tt_025C_1v80_A | 1 | reads | 5.201 | 3.291 |
| tt_025C_1v80 | check_tt_025C_1v80_B | 0 | reads | 4.803 | 3.425 |
| tt_025C_1v80 | check_tt_025C_1v80_B | 1 | reads | 4.474 | 3.389 |
| ss_100C_1v60 | check_ss_100C_1v60_A | 0 | reads | 8.218 | 6.087 |
| ss_100C_1v60 | check_ss_100C_1v60_A | 1 | reads | 8.938 | 6.026 |
| ss_100C_1v60 | check_ss_100C_1v60_B | 0 | reads | 7.478 | 6.131 |
| ss_100C_1v60 | check_ss_100C_1v60_B | 1 | reads | 7.414 | 6.065 |
| ss_n40C_1v60 | check_ss_n40C_1v60_A | 0 | fails reads_zero, returns_to_zero, latch_restored | | |
| ss_n40C_1v60 | check_ss_n40C_1v60_A | 1 | fails reads_zero, returns_to_zero, latch_restored | | |
| ss_n40C_1v60 | check_ss_n40C_1v60_B | 0 | fails reads_zero, returns_to_zero, latch_restored | | |
| ss_n40C_1v60 | check_ss_n40C_1v60_B | 1 | fails reads_zero, returns_to_zero, latch_restored | | |
| ss_n40C_1v40 | check_ss_n40C_1v40_A | 0 | fails reads_zero, returns_to_zero, latch_restored | | |
| ss_n40C_1v40 | check_ss_n40C_1v40_A | 1 | fails reads_zero, returns_to_zero, latch_restored | | |
| ss_n40C_1v40 | check_ss_n40C_1v40_B | 0 | fails reads_zero, returns_to_zero, latch_restored | | |
| ss_n40C_1v40 | check_ss_n40C_1v40_B | 1 | fails reads_zero, returns_to_zero, latch_restored | | |
| ff_n40C_1v95 | check_ff_n40C_1v95_A | 0 | reads | 3.441 | 2.196 |
| ff_n40C_1v95 | check_ff_n40C_1v95_A | 1 | reads | 3.646 | 2.185 |
| ff_n40C_1v95 | check_ff_n40C_1v95_B | 0 | reads | 3.440 | 2.212 |
| ff_n40C_1v95 | check_ff_n40C_1v95_B | 1 | reads | 3.640 | 2.197 |
| ss_150C_1v60 | check_ss_150C_1v60_A | 0 | reads | 8.161 | 4.701 |
| ss_150C_1v60 | check_ss_150C_1v60_A | 1 | reads | 8.421 | 4.634 |
| ss_150C_1v60 | check_ss_150C_1v60_B | 0 | reads | 7.106 | 4.758 |
| ss_150C_1v60 | check_ss_150C_1v60_B | 1 | reads | 7.066 | 4.680 |

## At 4 times the high time

A corner that fails is checked again with its high time multiplied by 4 (design review finding 20).

| Corner | Verdict |
|---|---|
| ss_n40C_1v60 | never restored: check_ss_n40C_1v60_A fails reads_zero, returns_to_zero, latch_restored again with 56 ns high (check_ss_n40C_1v60_B not run again once one deck failed) |
| ss_n40C_1v40 | never restored: check_ss_n40C_1v40_A fails reads_zero, returns_to_zero, latch_restored again with 56 ns high (check_ss_n40C_1v40_B not run again once one deck failed) |

ss_150C_1v60 lies outside the -40 to 125 C range of the device models: extrapolated.

## ss_n40C_1v40

- check_ss_n40C_1v40_A port 0: dout 1.400 V when the read of '0' starts, up to 1.400 V in it, up to 1.400 V late in the next high time, up to 1.401 V in the read of '1' and 1.400 V at the end; latch 1.400 V and 1.400 V, latch_bar -0.040 V and 0.004 V at the two falling edges; sense amplifier inputs 1.400 V and 0.718 V before the read of '0'
- check_ss_n40C_1v40_A port 1: dout 1.400 V when the read of '0' starts, up to 1.400 V in it, up to 1.400 V late in the next high time, up to 1.401 V in the read of '1' and 1.400 V at the end; latch 1.400 V and 1.400 V, latch_bar -0.040 V and -0.005 V at the two falling edges; sense amplifier inputs 1.400 V and 0.720 V before the read of '0'
- check_ss_n40C_1v40_B port 0: dout 1.400 V when the read of '0' starts, up to 1.400 V in it, up to 1.400 V late in the next high time, up to 1.401 V in the read of '1' and 1.400 V at the end; latch 1.400 V and 1.400 V, latch_bar -0.040 V and 0.019 V at the two falling edges; sense amplifier inputs 1.400 V and 0.717 V before the read of '0'
- check_ss_n40C_1v40_B port 1: dout 1.400 V when the read of '0' starts, up to 1.400 V in it, up to 1.400 V late in the next high time, up to 1.401 V in the read of '1' and 1.400 V at the end; latch 1.400 V and 1.400 V, latch_bar -0.039 V and 0.006 V at the two falling edges; sense amplifier inputs 1.400 V and 0.720 V before the read of '0'

## ss_n40C_1v60

- check_ss_n40C_1v60_A port 0: dout 1.600 V when the read of '0' starts, up to 1.601 V in it, up to 1.600 V late in the next high time, up to 1.601 V in the read of '1' and 1.600 V at the end; latch 1.600 V and 1.600 V, latch_bar 0.032 V and 0.214 V at the two falling edges; sense amplifier inputs 1.600 V and 0.874 V before the read of '0'
- check_ss_n40C_1v60_A port 1: dout 1.600 V when the read of '0' starts, up to 1.601 V in it, up to 1.600 V late in the next high time, up to 1.601 V in the read of '1' and 1.600 V at the end; latch 1.600 V and 1.600 V, latch_bar 0.033 V and 0.199 V at the two falling edges; sense amplifier inputs 1.600 V and 0.874 V before the read of '0'
- check_ss_n40C_1v60_B port 0: dout 1.600 V when the read of '0' starts, up to 1.601 V in it, up to 1.600 V late in the next high time, up to 1.601 V in the read of '1' and 1.600 V at the end; latch 1.600 V and 1.600 V, latch_bar 0.032 V and 0.213 V at the two falling edges; sense amplifier inputs 1.600 V and 0.874 V before the read of '0'
- check_ss_n40C_1v60_B port 1: dout 1.600 V when the read of '0' starts, up to 1.601 V in it, up to 1.600 V late in the next high time, up to 1.601 V in the read of '1' and 1.600 V at the end; latch 1.600 V and 1.600 V, latch_bar 0.033 V and 0.196 V at the two falling edges; sense amplifier inputs 1.600 V and 0.874 V before the read of '0'
