# Replica against the full column, ff_n40C_1v95

Run 5e2a97480b3e. One point off the table grid in both axes and in the last interval of each: clock transition 0.7700 ns, load 0.01722 pF. `table` sets the Liberty tables' interpolation against the judged value of the full column's scenarios A and B (the later read, the earlier return to zero), and `table, replica` against that of the replica's own runs at the point, which is the interpolation error alone; A and B set each scenario's replica run against its full column. The limit of a time is the larger of 5 % of the full column's value and 2 ps, that of the split at the sense amplifier inputs when s_en crosses 50 % is 5 %. Times in ns, splits in mV.

| Port | Arc | Against | Ours | Full column | Error | Limit | Error over limit |
|---|---|---|---|---|---|---|---|
| 0 | cell_rise | table | 3.5798 | 3.5987 | 0.0189 | 0.1799 | 0.11 |
| 0 | cell_rise | table, replica | 3.5798 | 3.5982 | 0.0184 | 0.1799 | 0.10 |
| 0 | rise_transition | table | 0.9497 | 0.9433 | 0.0064 | 0.0472 | 0.14 |
| 0 | rise_transition | table, replica | 0.9497 | 0.9429 | 0.0068 | 0.0471 | 0.15 |
| 0 | cell_fall | table | 2.2972 | 2.3249 | 0.0277 | 0.1162 | 0.24 |
| 0 | cell_fall | table, replica | 2.2972 | 2.3232 | 0.0260 | 0.1162 | 0.22 |
| 0 | fall_transition | table | 0.4082 | 0.4103 | 0.0021 | 0.0205 | 0.10 |
| 0 | fall_transition | table, replica | 0.4082 | 0.4101 | 0.0019 | 0.0205 | 0.09 |
| 0 | cell_rise | A | 3.5982 | 3.5987 | 0.0005 | 0.1799 | 0.00 |
| 0 | rise_transition | A | 0.6392 | 0.6404 | 0.0012 | 0.0320 | 0.04 |
| 0 | cell_fall | A | 2.3232 | 2.3249 | 0.0017 | 0.1162 | 0.01 |
| 0 | fall_transition | A | 0.4101 | 0.4103 | 0.0002 | 0.0205 | 0.01 |
| 0 | split | A | 1237.6800 | 1240.2300 | 2.5500 | 62.0115 | 0.04 |
| 0 | cell_rise | B | 3.5891 | 3.5900 | 0.0009 | 0.1795 | 0.01 |
| 0 | rise_transition | B | 0.9429 | 0.9433 | 0.0004 | 0.0472 | 0.01 |
| 0 | cell_fall | B | 2.3366 | 2.3386 | 0.0020 | 0.1169 | 0.02 |
| 0 | fall_transition | B | 0.4102 | 0.4103 | 0.0001 | 0.0205 | 0.00 |
| 0 | split | B | 1683.0900 | 1685.7200 | 2.6300 | 84.2860 | 0.03 |
| 1 | cell_rise | table | 3.7815 | 3.7985 | 0.0170 | 0.1899 | 0.09 |
| 1 | cell_rise | table, replica | 3.7815 | 3.7978 | 0.0163 | 0.1899 | 0.09 |
| 1 | rise_transition | table | 1.1943 | 1.1859 | 0.0085 | 0.0593 | 0.14 |
| 1 | rise_transition | table, replica | 1.1943 | 1.1876 | 0.0067 | 0.0594 | 0.11 |
| 1 | cell_fall | table | 2.2858 | 2.3111 | 0.0253 | 0.1156 | 0.22 |
| 1 | cell_fall | table, replica | 2.2858 | 2.3121 | 0.0263 | 0.1156 | 0.23 |
| 1 | fall_transition | table | 0.4091 | 0.4114 | 0.0023 | 0.0206 | 0.11 |
| 1 | fall_transition | table, replica | 0.4091 | 0.4111 | 0.0020 | 0.0206 | 0.10 |
| 1 | cell_rise | A | 3.7978 | 3.7985 | 0.0007 | 0.1899 | 0.00 |
| 1 | rise_transition | A | 0.8966 | 0.8953 | 0.0013 | 0.0448 | 0.03 |
| 1 | cell_fall | A | 2.3121 | 2.3111 | 0.0010 | 0.1156 | 0.01 |
| 1 | fall_transition | A | 0.4112 | 0.4114 | 0.0002 | 0.0206 | 0.01 |
| 1 | split | A | 1531.4600 | 1530.4500 | 1.0100 | 76.5225 | 0.01 |
| 1 | cell_rise | B | 3.7858 | 3.7865 | 0.0007 | 0.1893 | 0.00 |
| 1 | rise_transition | B | 1.1876 | 1.1859 | 0.0017 | 0.0593 | 0.03 |
| 1 | cell_fall | B | 2.3211 | 2.3200 | 0.0011 | 0.1160 | 0.01 |
| 1 | fall_transition | B | 0.4111 | 0.4115 | 0.0004 | 0.0206 | 0.02 |
| 1 | split | B | 1840.7100 | 1841.1400 | 0.4300 | 92.0570 | 0.00 |

## Error histograms

Rows of each arc by error over the limit.

| Arc | up to 0.25 | 0.25 to 0.5 | 0.5 to 0.75 | 0.75 to 1 | over 1 |
|---|---|---|---|---|---|
| cell_rise | 8 | 0 | 0 | 0 | 0 |
| rise_transition | 8 | 0 | 0 | 0 | 0 |
| cell_fall | 8 | 0 | 0 | 0 | 0 |
| fall_transition | 8 | 0 | 0 | 0 | 0 |
| split | 4 | 0 | 0 | 0 | 0 |
