# Replica against the full column, tt_025C_1v80

Run 76ebc524f783. One point off the table grid in both axes and in the last interval of each: clock transition 0.0225 ns, load 0.01722 pF. `table` sets the Liberty tables' interpolation against the judged value of the full column's scenarios A and B (the later read, the earlier return to zero), and `table, replica` against that of the replica's own runs at the point, which is the interpolation error alone; A and B set each scenario's replica run against its full column. The limit of a time is the larger of 5 % of the full column's value and 2 ps, that of the split at the sense amplifier inputs when s_en crosses 50 % is 5 %. Times in ns, splits in mV.

| Port | Arc | Against | Ours | Full column | Error | Limit | Error over limit |
|---|---|---|---|---|---|---|---|
| 0 | cell_rise | table | 4.8800 | 4.8797 | 0.0004 | 0.2440 | 0.00 |
| 0 | cell_rise | table, replica | 4.8800 | 4.8812 | 0.0012 | 0.2441 | 0.00 |
| 0 | rise_transition | table | 1.1346 | 1.1227 | 0.0119 | 0.0561 | 0.21 |
| 0 | rise_transition | table, replica | 1.1346 | 1.1244 | 0.0102 | 0.0562 | 0.18 |
| 0 | cell_fall | table | 3.5211 | 3.5382 | 0.0171 | 0.1769 | 0.10 |
| 0 | cell_fall | table, replica | 3.5211 | 3.5337 | 0.0126 | 0.1767 | 0.07 |
| 0 | fall_transition | table | 0.7932 | 0.8013 | 0.0081 | 0.0401 | 0.20 |
| 0 | fall_transition | table, replica | 0.7932 | 0.8009 | 0.0077 | 0.0400 | 0.19 |
| 0 | cell_rise | A | 4.8812 | 4.8797 | 0.0015 | 0.2440 | 0.01 |
| 0 | rise_transition | A | 0.6290 | 0.6284 | 0.0006 | 0.0314 | 0.02 |
| 0 | cell_fall | A | 3.5337 | 3.5382 | 0.0045 | 0.1769 | 0.03 |
| 0 | fall_transition | A | 0.8014 | 0.8013 | 0.0001 | 0.0401 | 0.00 |
| 0 | split | A | 818.5330 | 818.6040 | 0.0710 | 40.9302 | 0.00 |
| 0 | cell_rise | B | 4.8468 | 4.8456 | 0.0012 | 0.2423 | 0.00 |
| 0 | rise_transition | B | 1.1244 | 1.1227 | 0.0017 | 0.0561 | 0.03 |
| 0 | cell_fall | B | 3.6231 | 3.6276 | 0.0045 | 0.1814 | 0.02 |
| 0 | fall_transition | B | 0.8009 | 0.8013 | 0.0004 | 0.0401 | 0.01 |
| 0 | split | B | 1410.7300 | 1411.4200 | 0.6900 | 70.5710 | 0.01 |
| 1 | cell_rise | table | 5.2436 | 5.2443 | 0.0007 | 0.2622 | 0.00 |
| 1 | cell_rise | table, replica | 5.2436 | 5.2434 | 0.0003 | 0.2622 | 0.00 |
| 1 | rise_transition | table | 1.5549 | 1.5397 | 0.0152 | 0.0770 | 0.20 |
| 1 | rise_transition | table, replica | 1.5549 | 1.5439 | 0.0110 | 0.0772 | 0.14 |
| 1 | cell_fall | table | 3.4777 | 3.4902 | 0.0126 | 0.1745 | 0.07 |
| 1 | cell_fall | table, replica | 3.4777 | 3.4904 | 0.0128 | 0.1745 | 0.07 |
| 1 | fall_transition | table | 0.7924 | 0.8011 | 0.0087 | 0.0401 | 0.22 |
| 1 | fall_transition | table, replica | 0.7924 | 0.8008 | 0.0084 | 0.0400 | 0.21 |
| 1 | cell_rise | A | 5.2434 | 5.2443 | 0.0009 | 0.2622 | 0.00 |
| 1 | rise_transition | A | 1.0509 | 1.0465 | 0.0044 | 0.0523 | 0.08 |
| 1 | cell_fall | A | 3.4904 | 3.4902 | 0.0002 | 0.1745 | 0.00 |
| 1 | fall_transition | A | 0.8008 | 0.8011 | 0.0003 | 0.0401 | 0.01 |
| 1 | split | A | 1256.2200 | 1252.9800 | 3.2400 | 62.6490 | 0.05 |
| 1 | cell_rise | B | 5.2005 | 5.2019 | 0.0014 | 0.2601 | 0.01 |
| 1 | rise_transition | B | 1.5439 | 1.5397 | 0.0042 | 0.0770 | 0.05 |
| 1 | cell_fall | B | 3.5865 | 3.5861 | 0.0004 | 0.1793 | 0.00 |
| 1 | fall_transition | B | 0.8008 | 0.8012 | 0.0004 | 0.0401 | 0.01 |
| 1 | split | B | 1636.9500 | 1636.9700 | 0.0200 | 81.8485 | 0.00 |

## Error histograms

Rows of each arc by error over the limit.

| Arc | up to 0.25 | 0.25 to 0.5 | 0.5 to 0.75 | 0.75 to 1 | over 1 |
|---|---|---|---|---|---|
| cell_rise | 8 | 0 | 0 | 0 | 0 |
| rise_transition | 8 | 0 | 0 | 0 | 0 |
| cell_fall | 8 | 0 | 0 | 0 | 0 |
| fall_transition | 8 | 0 | 0 | 0 | 0 |
| split | 4 | 0 | 0 | 0 | 0 |
