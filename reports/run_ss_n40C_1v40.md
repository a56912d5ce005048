# Read at ss_n40C_1v40

Run af1926a6a229. The functional check (at the middle of the table, both ports, scenarios A and B: a read of '0' after the '1' of the operating point, then a read of '1') started from the stored states as set and ran to its end, and the macro did not read, so no table was characterised at this corner.

| Deck | Port | Fails | Levels |
|---|---|---|---|
| check_ss_n40C_1v40_A | 0 | reads_zero, returns_to_zero, latch_restored | dout 1.400 V when the read of '0' starts, up to 1.400 V in it, up to 1.400 V late in the next high time, up to 1.401 V in the read of '1' and 1.400 V at the end; latch 1.400 V and 1.400 V, latch_bar -0.040 V and 0.011 V at the two falling edges; sense amplifier inputs 1.400 V and 0.719 V before the read of '0' |
| check_ss_n40C_1v40_A | 1 | reads_zero, returns_to_zero, latch_restored | dout 1.400 V when the read of '0' starts, up to 1.406 V in it, up to 1.400 V late in the next high time, up to 1.401 V in the read of '1' and 1.400 V at the end; latch 1.400 V and 1.400 V, latch_bar -0.039 V and 0.005 V at the two falling edges; sense amplifier inputs 1.400 V and 0.723 V before the read of '0' |
| check_ss_n40C_1v40_B | 0 | reads_zero, returns_to_zero, latch_restored | dout 1.400 V when the read of '0' starts, up to 1.400 V in it, up to 1.400 V late in the next high time, up to 1.401 V in the read of '1' and 1.400 V at the end; latch 1.400 V and 1.400 V, latch_bar -0.040 V and 0.022 V at the two falling edges; sense amplifier inputs 1.400 V and 0.719 V before the read of '0' |
| check_ss_n40C_1v40_B | 1 | reads_zero, returns_to_zero, latch_restored | dout 1.400 V when the read of '0' starts, up to 1.411 V in it, up to 1.400 V late in the next high time, up to 1.401 V in the read of '1' and 1.400 V at the end; latch 1.400 V and 1.400 V, latch_bar -0.039 V and 0.014 V at the two falling edges; sense amplifier inputs 1.400 V and 0.723 V before the read of '0' |

## At 4 times the high time

The failed decks run again with the high time multiplied by 4 and the rest as before (design review finding 20): never restored: check_ss_n40C_1v40_A fails reads_zero, returns_to_zero, latch_restored again with 56 ns high (check_ss_n40C_1v40_B not run again once one deck failed).
