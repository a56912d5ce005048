# Replica against the full column, ff_n40C_1v95

Run 31675510be2b. One point off the table grid in both axes and in the last interval of each: clock transition 0.7700 ns, load 0.01722 pF. `table` sets the Liberty tables' interpolation against the judged value of the full column's scenarios A and B (the later read, the earlier return to zero), and `table, replica` against that of the replica's own runs at the point, which is the interpolation error alone; A and B set each scenario's replica run against its full column. The limit of a time is the larger of 5 % of the full column's value and 2 ps, that of the split at the sense amplifier inputs when s_en crosses 50 % is 5 %. Times in ns, splits in mV.

| Port | Arc | Against | Ours | Full column | Error | Limit | Error over limit |
|---|---|---|---|---|---|---|---|
| 0 | cell_rise | table | 3.7270 | 3.7456 | 0.0186 | 0.1873 | 0.10 |
| 0 | cell_rise | table, replica | 3.7270 | 3.7449 | 0.0179 | 0.1872 | 0.10 |
| 0 | rise_transition | table | 1.0550 | 1.0411 | 0.0139 | 0.0521 | 0.27 |
| 0 | rise_transition | table, replica | 1.0550 | 1.0505 | 0.0045 | 0.0525 | 0.09 |
| 0 | cell_fall | table | 2.2095 | 2.2495 | 0.0401 | 0.1125 | 0.36 |
| 0 | cell_fall | table, replica | 2.2095 | 2.2304 | 0.0210 | 0.1115 | 0.19 |
| 0 | fall_transition | table | 0.4847 | 0.4938 | 0.0090 | 0.0247 | 0.37 |
| 0 | fall_transition | table, replica | 0.4847 | 0.4852 | 0.0005 | 0.0243 | 0.02 |
| 0 | cell_rise | A | 3.7449 | 3.7456 | 0.0007 | 0.1873 | 0.00 |
| 0 | rise_transition | A | 0.7619 | 0.7565 | 0.0054 | 0.0378 | 0.14 |
| 0 | cell_fall | A | 2.2304 | 2.2495 | 0.0191 | 0.1125 | 0.17 |
| 0 | fall_transition | A | 0.4852 | 0.4938 | 0.0086 | 0.0247 | 0.35 |
| 0 | split | A | 1393.6600 | 1390.1100 | 3.5500 | 69.5055 | 0.05 |
| 0 | cell_rise | B | 3.7311 | 3.7319 | 0.0008 | 0.1866 | 0.00 |
| 0 | rise_transition | B | 1.0505 | 1.0411 | 0.0094 | 0.0521 | 0.18 |
| 0 | cell_fall | B | 2.2439 | 2.2631 | 0.0192 | 0.1132 | 0.17 |
| 0 | fall_transition | B | 0.4853 | 0.4938 | 0.0085 | 0.0247 | 0.34 |
| 0 | split | B | 1785.1200 | 1782.8500 | 2.2700 | 89.1425 | 0.03 |
| 1 | cell_rise | table | 3.8446 | 3.8604 | 0.0158 | 0.1930 | 0.08 |
| 1 | cell_rise | table, replica | 3.8446 | 3.8618 | 0.0172 | 0.1931 | 0.09 |
| 1 | rise_transition | table | 1.2519 | 1.2173 | 0.0347 | 0.0609 | 0.57 |
| 1 | rise_transition | table, replica | 1.2519 | 1.2454 | 0.0065 | 0.0623 | 0.11 |
| 1 | cell_fall | table | 2.1149 | 2.1718 | 0.0569 | 0.1086 | 0.52 |
| 1 | cell_fall | table, replica | 2.1149 | 2.1387 | 0.0238 | 0.1069 | 0.22 |
| 1 | fall_transition | table | 0.4120 | 0.4215 | 0.0094 | 0.0211 | 0.45 |
| 1 | fall_transition | table, replica | 0.4120 | 0.4132 | 0.0012 | 0.0207 | 0.06 |
| 1 | cell_rise | A | 3.8618 | 3.8604 | 0.0014 | 0.1930 | 0.01 |
| 1 | rise_transition | A | 0.9695 | 0.9385 | 0.0310 | 0.0469 | 0.66 |
| 1 | cell_fall | A | 2.1387 | 2.1718 | 0.0331 | 0.1086 | 0.30 |
| 1 | fall_transition | A | 0.4132 | 0.4220 | 0.0088 | 0.0211 | 0.42 |
| 1 | split | A | 1609.3400 | 1593.9200 | 15.4200 | 79.6960 | 0.19 |
| 1 | cell_rise | B | 3.8412 | 3.8416 | 0.0004 | 0.1921 | 0.00 |
| 1 | rise_transition | B | 1.2454 | 1.2173 | 0.0281 | 0.0609 | 0.46 |
| 1 | cell_fall | B | 2.1463 | 2.1797 | 0.0334 | 0.1090 | 0.31 |
| 1 | fall_transition | B | 0.4132 | 0.4215 | 0.0083 | 0.0211 | 0.39 |
| 1 | split | B | 1884.4600 | 1879.8000 | 4.6600 | 93.9900 | 0.05 |

## Error histograms

Rows of each arc by error over the limit.

| Arc | up to 0.25 | 0.25 to 0.5 | 0.5 to 0.75 | 0.75 to 1 | over 1 |
|---|---|---|---|---|---|
| cell_rise | 8 | 0 | 0 | 0 | 0 |
| rise_transition | 4 | 2 | 2 | 0 | 0 |
| cell_fall | 4 | 3 | 1 | 0 | 0 |
| fall_transition | 2 | 6 | 0 | 0 | 0 |
| split | 4 | 0 | 0 | 0 | 0 |
