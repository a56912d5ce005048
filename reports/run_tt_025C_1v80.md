# Read arcs at tt_025C_1v80

Run 5e2a97480b3e. Every entry is the judged value of scenarios A (shared pull-down) and B (quiet neighbours): the later for the read arc and its transition, the earlier for the return to zero and its transition. Times in ns.

| Port | Clock transition index | Load index | Arc | A | B | Judged | Pick |
|---|---|---|---|---|---|---|---|
| 0 | 0 | 0 | cell_rise | 4.8024 | 4.2800 | 4.8024 | A |
| 0 | 0 | 0 | rise_transition | 0.6424 | 1.1551 | 1.1551 | B |
| 0 | 0 | 0 | cell_fall | 3.2099 | 3.3006 | 3.2099 | A |
| 0 | 0 | 0 | fall_transition | 0.3921 | 0.3917 | 0.3917 | B |
| 1 | 0 | 0 | cell_rise | 5.1814 | 4.2481 | 5.1814 | A |
| 1 | 0 | 0 | rise_transition | 1.0767 | 1.5902 | 1.5902 | B |
| 1 | 0 | 0 | cell_fall | 3.1660 | 3.2637 | 3.1660 | A |
| 1 | 0 | 0 | fall_transition | 0.3924 | 0.3921 | 0.3921 | B |
| 0 | 0 | 1 | cell_rise | 4.8328 | 4.8021 | 4.8328 | A |
| 0 | 0 | 1 | rise_transition | 0.6361 | 1.1378 | 1.1378 | B |
| 0 | 0 | 1 | cell_fall | 3.3339 | 3.4247 | 3.3339 | A |
| 0 | 0 | 1 | fall_transition | 0.5373 | 0.5378 | 0.5373 | A |
| 1 | 0 | 1 | cell_rise | 5.2003 | 4.4735 | 5.2003 | A |
| 1 | 0 | 1 | rise_transition | 1.0635 | 1.5676 | 1.5676 | B |
| 1 | 0 | 1 | cell_fall | 3.2901 | 3.3877 | 3.2901 | A |
| 1 | 0 | 1 | fall_transition | 0.5375 | 0.5378 | 0.5375 | A |
| 0 | 0 | 2 | cell_rise | 4.9168 | 4.8804 | 4.9168 | A |
| 0 | 0 | 2 | rise_transition | 0.6223 | 1.1309 | 1.1309 | B |
| 0 | 0 | 2 | cell_fall | 3.6962 | 3.7870 | 3.6962 | A |
| 0 | 0 | 2 | fall_transition | 1.0490 | 1.0494 | 1.0490 | A |
| 1 | 0 | 2 | cell_rise | 5.2764 | 5.2405 | 5.2764 | A |
| 1 | 0 | 2 | rise_transition | 1.0557 | 1.5417 | 1.5417 | B |
| 1 | 0 | 2 | cell_fall | 3.6518 | 3.7495 | 3.6518 | A |
| 1 | 0 | 2 | fall_transition | 1.0475 | 1.0475 | 1.0475 | A |
| 0 | 1 | 0 | cell_rise | 4.8029 | 4.2806 | 4.8029 | A |
| 0 | 1 | 0 | rise_transition | 0.6427 | 1.1553 | 1.1553 | B |
| 0 | 1 | 0 | cell_fall | 3.2106 | 3.3011 | 3.2106 | A |
| 0 | 1 | 0 | fall_transition | 0.3921 | 0.3918 | 0.3918 | B |
| 1 | 1 | 0 | cell_rise | 5.1821 | 4.2488 | 5.1821 | A |
| 1 | 1 | 0 | rise_transition | 1.0769 | 1.5900 | 1.5900 | B |
| 1 | 1 | 0 | cell_fall | 3.1672 | 3.2646 | 3.1672 | A |
| 1 | 1 | 0 | fall_transition | 0.3925 | 0.3923 | 0.3923 | B |
| 0 | 1 | 1 | cell_rise | 4.8334 | 4.8026 | 4.8334 | A |
| 0 | 1 | 1 | rise_transition | 0.6362 | 1.1380 | 1.1380 | B |
| 0 | 1 | 1 | cell_fall | 3.3347 | 3.4252 | 3.3347 | A |
| 0 | 1 | 1 | fall_transition | 0.5373 | 0.5378 | 0.5373 | A |
| 1 | 1 | 1 | cell_rise | 5.2011 | 4.4743 | 5.2011 | A |
| 1 | 1 | 1 | rise_transition | 1.0634 | 1.5675 | 1.5675 | B |
| 1 | 1 | 1 | cell_fall | 3.2912 | 3.3887 | 3.2912 | A |
| 1 | 1 | 1 | fall_transition | 0.5373 | 0.5379 | 0.5373 | A |
| 0 | 1 | 2 | cell_rise | 4.9174 | 4.8810 | 4.9174 | A |
| 0 | 1 | 2 | rise_transition | 0.6223 | 1.1309 | 1.1309 | B |
| 0 | 1 | 2 | cell_fall | 3.6970 | 3.7875 | 3.6970 | A |
| 0 | 1 | 2 | fall_transition | 1.0489 | 1.0495 | 1.0489 | A |
| 1 | 1 | 2 | cell_rise | 5.2772 | 5.2413 | 5.2772 | A |
| 1 | 1 | 2 | rise_transition | 1.0558 | 1.5417 | 1.5417 | B |
| 1 | 1 | 2 | cell_fall | 3.6530 | 3.7504 | 3.6530 | A |
| 1 | 1 | 2 | fall_transition | 1.0475 | 1.0474 | 1.0474 | B |
| 0 | 2 | 0 | cell_rise | 4.8120 | 4.2896 | 4.8120 | A |
| 0 | 2 | 0 | rise_transition | 0.6430 | 1.1554 | 1.1554 | B |
| 0 | 2 | 0 | cell_fall | 3.2212 | 3.3093 | 3.2212 | A |
| 0 | 2 | 0 | fall_transition | 0.3920 | 0.3917 | 0.3917 | B |
| 1 | 2 | 0 | cell_rise | 5.1911 | 4.2572 | 5.1911 | A |
| 1 | 2 | 0 | rise_transition | 1.0779 | 1.5907 | 1.5907 | B |
| 1 | 2 | 0 | cell_fall | 3.1783 | 3.2732 | 3.1783 | A |
| 1 | 2 | 0 | fall_transition | 0.3926 | 0.3922 | 0.3922 | B |
| 0 | 2 | 1 | cell_rise | 4.8426 | 4.8118 | 4.8426 | A |
| 0 | 2 | 1 | rise_transition | 0.6365 | 1.1382 | 1.1382 | B |
| 0 | 2 | 1 | cell_fall | 3.3452 | 3.4333 | 3.3452 | A |
| 0 | 2 | 1 | fall_transition | 0.5375 | 0.5378 | 0.5375 | A |
| 1 | 2 | 1 | cell_rise | 5.2100 | 4.4827 | 5.2100 | A |
| 1 | 2 | 1 | rise_transition | 1.0644 | 1.5681 | 1.5681 | B |
| 1 | 2 | 1 | cell_fall | 3.3024 | 3.3972 | 3.3024 | A |
| 1 | 2 | 1 | fall_transition | 0.5373 | 0.5377 | 0.5373 | A |
| 0 | 2 | 2 | cell_rise | 4.9266 | 4.8902 | 4.9266 | A |
| 0 | 2 | 2 | rise_transition | 0.6228 | 1.1312 | 1.1312 | B |
| 0 | 2 | 2 | cell_fall | 3.7075 | 3.7957 | 3.7075 | A |
| 0 | 2 | 2 | fall_transition | 1.0490 | 1.0494 | 1.0490 | A |
| 1 | 2 | 2 | cell_rise | 5.2861 | 5.2502 | 5.2861 | A |
| 1 | 2 | 2 | rise_transition | 1.0568 | 1.5424 | 1.5424 | B |
| 1 | 2 | 2 | cell_fall | 3.6641 | 3.7589 | 3.6641 | A |
| 1 | 2 | 2 | fall_transition | 1.0475 | 1.0475 | 1.0475 | A |

## Stages of scenario A

From the falling clock edge (50 %) to each stage's 50 % crossing, in ns, and the split between the sense amplifier inputs when s_en crosses 50 %, in V.

| Port | Point | clk_buf | wl_en | wordline | rbl_bl | s_en | dout | split |
|---|---|---|---|---|---|---|---|---|
| 0 | (0, 0) | 0.3408 | 1.0093 | 1.3129 | 2.0229 | 4.7005 | 4.8024 | 0.815 |
| 1 | (0, 0) | 0.3171 | 0.9639 | 1.2719 | 2.3620 | 5.1038 | 5.1814 | 1.249 |
| 0 | (0, 1) | 0.3408 | 1.0093 | 1.3129 | 2.0229 | 4.7005 | 4.8328 | 0.817 |
| 1 | (0, 1) | 0.3171 | 0.9639 | 1.2719 | 2.3620 | 5.1038 | 5.2003 | 1.253 |
| 0 | (0, 2) | 0.3408 | 1.0093 | 1.3129 | 2.0229 | 4.7005 | 4.9168 | 0.819 |
| 1 | (0, 2) | 0.3171 | 0.9639 | 1.2719 | 2.3620 | 5.1038 | 5.2764 | 1.257 |
| 0 | (1, 0) | 0.3415 | 1.0099 | 1.3135 | 2.0235 | 4.7011 | 4.8029 | 0.815 |
| 1 | (1, 0) | 0.3178 | 0.9648 | 1.2727 | 2.3628 | 5.1046 | 5.1821 | 1.249 |
| 0 | (1, 1) | 0.3415 | 1.0099 | 1.3135 | 2.0235 | 4.7011 | 4.8334 | 0.817 |
| 1 | (1, 1) | 0.3178 | 0.9648 | 1.2727 | 2.3628 | 5.1046 | 5.2011 | 1.253 |
| 0 | (1, 2) | 0.3415 | 1.0099 | 1.3135 | 2.0235 | 4.7011 | 4.9174 | 0.819 |
| 1 | (1, 2) | 0.3178 | 0.9648 | 1.2727 | 2.3628 | 5.1046 | 5.2772 | 1.257 |
| 0 | (2, 0) | 0.3509 | 1.0191 | 1.3227 | 2.0327 | 4.7102 | 4.8120 | 0.815 |
| 1 | (2, 0) | 0.3262 | 0.9737 | 1.2817 | 2.3719 | 5.1137 | 5.1911 | 1.250 |
| 0 | (2, 1) | 0.3509 | 1.0191 | 1.3227 | 2.0327 | 4.7102 | 4.8426 | 0.817 |
| 1 | (2, 1) | 0.3262 | 0.9737 | 1.2817 | 2.3719 | 5.1137 | 5.2100 | 1.253 |
| 0 | (2, 2) | 0.3509 | 1.0191 | 1.3227 | 2.0327 | 4.7102 | 4.9266 | 0.819 |
| 1 | (2, 2) | 0.3262 | 0.9737 | 1.2817 | 2.3719 | 5.1137 | 5.2861 | 1.258 |

## Functional check

At the middle of the table: the operating point is a finished read of '1', the first clock cycle reads a '0' and the second the measured '1'. Times in ns from the start of the transient, levels in V. dout must stay below 10 % of VDD in the read of '0', in the high times and at the end, and rise above 90 % in the read of '1'; both latch nodes of the sense amplifier must be above half VDD at each falling edge.

| Deck | Port | Clock falls | dout rises | Clock rises | dout falls | dout in the read of '0' | dout late in the high time | dout at the end | lowest latch node |
|---|---|---|---|---|---|---|---|---|---|
| check_tt_025C_1v80_A | 0 | 17.1219 | 21.9553 | 23.1281 | 26.4628 | 0.033 | 0.000 | 0.025 | 1.108 |
| check_tt_025C_1v80_A | 1 | 17.1219 | 22.3230 | 23.1281 | 26.4193 | 0.029 | 0.000 | 0.024 | 1.111 |
| check_tt_025C_1v80_B | 0 | 17.1219 | 21.9245 | 23.1281 | 26.5533 | 0.034 | 0.000 | 0.027 | 1.108 |
| check_tt_025C_1v80_B | 1 | 17.1219 | 21.5962 | 23.1281 | 26.5168 | 0.031 | 0.000 | 0.025 | 1.111 |
