# Functional check

Run cd025b64573c. One read deck per corner and scenario at the middle of the table: the operating point is a finished read of '1' with the stored states held, the first clock cycle reads a '0' and the second a '1'. Times in ns after the clock edge.

| Corner | Deck | Port | Verdict | Read | Return to zero |
|---|---|---|---|---|---|
| ss_100C_1v60 | check_ss_100C_1v60_A | 0 | reads | 8.218 | 6.087 |
| ss_100C_1v60 | check_ss_100C_1v60_A | 1 | reads | 8.938 | 6.026 |
| ss_100C_1v60 | check_ss_100C_1v60_B | 0 | reads | 7.478 | 6.131 |
| ss_100C_1v60 | check_ss_100C_1v60_B | 1 | reads | 7.414 | 6.065 |
| ss_150C_1v60 | check_ss_150C_1v60_A | 0 | reads | 8.161 | 4.701 |
| ss_150C_1v60 | check_ss_150C_1v60_A | 1 | reads | 8.421 | 4.634 |
| ss_150C_1v60 | check_ss_150C_1v60_B | 0 | reads | 7.106 | 4.758 |
| ss_150C_1v60 | check_ss_150C_1v60_B | 1 | reads | 7.066 | 4.680 |

ss_150C_1v60 lies outside the -40 to 125 C range of the device models: extrapolated.
