# Read arcs at tt_025C_1v80

Run 3ff0cfc946c0. Every entry is the judged value of scenarios A (shared pull-down) and B (quiet neighbours): the later for the read arc and its transition, the earlier for the return to zero and its transition. Times in ns.

| Port | Clock transition index | Load index | Arc | A | B | Judged | Pick |
|---|---|---|---|---|---|---|---|
| 0 | 0 | 0 | cell_rise | 4.8024 | 4.2800 | 4.8024 | A |
| 0 | 0 | 0 | rise_transition | 0.6424 | 1.1551 | 1.1551 | B |
| 0 | 0 | 0 | cell_fall | 3.2099 | 3.3006 | 3.2099 | A |
| 0 | 0 | 0 | fall_transition | 0.3921 | 0.3917 | 0.3917 | B |
| 1 | 0 | 0 | cell_rise | 5.1814 | 4.2481 | 5.1814 | A |
| 1 | 0 | 0 | rise_transition | 1.0766 | 1.5902 | 1.5902 | B |
| 1 | 0 | 0 | cell_fall | 3.1660 | 3.2637 | 3.1660 | A |
| 1 | 0 | 0 | fall_transition | 0.3924 | 0.3921 | 0.3921 | B |
| 0 | 0 | 1 | cell_rise | 4.8327 | 4.8019 | 4.8327 | A |
| 0 | 0 | 1 | rise_transition | 0.6362 | 1.1379 | 1.1379 | B |
| 0 | 0 | 1 | cell_fall | 3.3339 | 3.4246 | 3.3339 | A |
| 0 | 0 | 1 | fall_transition | 0.5373 | 0.5378 | 0.5373 | A |
| 1 | 0 | 1 | cell_rise | 5.2001 | 4.4732 | 5.2001 | A |
| 1 | 0 | 1 | rise_transition | 1.0636 | 1.5676 | 1.5676 | B |
| 1 | 0 | 1 | cell_fall | 3.2899 | 3.3875 | 3.2899 | A |
| 1 | 0 | 1 | fall_transition | 0.5375 | 0.5378 | 0.5375 | A |
| 0 | 0 | 2 | cell_rise | 4.9166 | 4.8802 | 4.9166 | A |
| 0 | 0 | 2 | rise_transition | 0.6225 | 1.1310 | 1.1310 | B |
| 0 | 0 | 2 | cell_fall | 3.6961 | 3.7868 | 3.6961 | A |
| 0 | 0 | 2 | fall_transition | 1.0490 | 1.0494 | 1.0490 | A |
| 1 | 0 | 2 | cell_rise | 5.2760 | 5.2401 | 5.2760 | A |
| 1 | 0 | 2 | rise_transition | 1.0560 | 1.5418 | 1.5418 | B |
| 1 | 0 | 2 | cell_fall | 3.6515 | 3.7491 | 3.6515 | A |
| 1 | 0 | 2 | fall_transition | 1.0475 | 1.0475 | 1.0475 | A |
| 0 | 1 | 0 | cell_rise | 4.8026 | 4.2802 | 4.8026 | A |
| 0 | 1 | 0 | rise_transition | 0.6430 | 1.1554 | 1.1554 | B |
| 0 | 1 | 0 | cell_fall | 3.2105 | 3.3008 | 3.2105 | A |
| 0 | 1 | 0 | fall_transition | 0.3921 | 0.3917 | 0.3917 | B |
| 1 | 1 | 0 | cell_rise | 5.1814 | 4.2478 | 5.1814 | A |
| 1 | 1 | 0 | rise_transition | 1.0775 | 1.5901 | 1.5901 | B |
| 1 | 1 | 0 | cell_fall | 3.1669 | 3.2641 | 3.1669 | A |
| 1 | 1 | 0 | fall_transition | 0.3925 | 0.3923 | 0.3923 | B |
| 0 | 1 | 1 | cell_rise | 4.8331 | 4.8021 | 4.8331 | A |
| 0 | 1 | 1 | rise_transition | 0.6365 | 1.1382 | 1.1382 | B |
| 0 | 1 | 1 | cell_fall | 3.3345 | 3.4248 | 3.3345 | A |
| 0 | 1 | 1 | fall_transition | 0.5373 | 0.5378 | 0.5373 | A |
| 1 | 1 | 1 | cell_rise | 5.2002 | 4.4729 | 5.2002 | A |
| 1 | 1 | 1 | rise_transition | 1.0639 | 1.5679 | 1.5679 | B |
| 1 | 1 | 1 | cell_fall | 3.2908 | 3.3880 | 3.2908 | A |
| 1 | 1 | 1 | fall_transition | 0.5374 | 0.5379 | 0.5374 | A |
| 0 | 1 | 2 | cell_rise | 4.9170 | 4.8805 | 4.9170 | A |
| 0 | 1 | 2 | rise_transition | 0.6230 | 1.1311 | 1.1311 | B |
| 0 | 1 | 2 | cell_fall | 3.6967 | 3.7870 | 3.6967 | A |
| 0 | 1 | 2 | fall_transition | 1.0490 | 1.0494 | 1.0490 | A |
| 1 | 1 | 2 | cell_rise | 5.2762 | 5.2402 | 5.2762 | A |
| 1 | 1 | 2 | rise_transition | 1.0566 | 1.5421 | 1.5421 | B |
| 1 | 1 | 2 | cell_fall | 3.6524 | 3.7495 | 3.6524 | A |
| 1 | 1 | 2 | fall_transition | 1.0475 | 1.0474 | 1.0474 | B |
| 0 | 2 | 0 | cell_rise | 4.8114 | 4.2886 | 4.8114 | A |
| 0 | 2 | 0 | rise_transition | 0.6436 | 1.1558 | 1.1558 | B |
| 0 | 2 | 0 | cell_fall | 3.2209 | 3.3087 | 3.2209 | A |
| 0 | 2 | 0 | fall_transition | 0.3920 | 0.3918 | 0.3918 | B |
| 1 | 2 | 0 | cell_rise | 5.1898 | 4.2553 | 5.1898 | A |
| 1 | 2 | 0 | rise_transition | 1.0791 | 1.5907 | 1.5907 | B |
| 1 | 2 | 0 | cell_fall | 3.1777 | 3.2721 | 3.1777 | A |
| 1 | 2 | 0 | fall_transition | 0.3925 | 0.3921 | 0.3921 | B |
| 0 | 2 | 1 | cell_rise | 4.8420 | 4.8109 | 4.8420 | A |
| 0 | 2 | 1 | rise_transition | 0.6372 | 1.1386 | 1.1386 | B |
| 0 | 2 | 1 | cell_fall | 3.3448 | 3.4327 | 3.3448 | A |
| 0 | 2 | 1 | fall_transition | 0.5374 | 0.5378 | 0.5374 | A |
| 1 | 2 | 1 | cell_rise | 5.2086 | 4.4804 | 5.2086 | A |
| 1 | 2 | 1 | rise_transition | 1.0652 | 1.5689 | 1.5689 | B |
| 1 | 2 | 1 | cell_fall | 3.3016 | 3.3959 | 3.3016 | A |
| 1 | 2 | 1 | fall_transition | 0.5372 | 0.5378 | 0.5372 | A |
| 0 | 2 | 2 | cell_rise | 4.9258 | 4.8893 | 4.9258 | A |
| 0 | 2 | 2 | rise_transition | 0.6240 | 1.1315 | 1.1315 | B |
| 0 | 2 | 2 | cell_fall | 3.7071 | 3.7949 | 3.7071 | A |
| 0 | 2 | 2 | fall_transition | 1.0489 | 1.0494 | 1.0489 | A |
| 1 | 2 | 2 | cell_rise | 5.2845 | 5.2485 | 5.2845 | A |
| 1 | 2 | 2 | rise_transition | 1.0580 | 1.5429 | 1.5429 | B |
| 1 | 2 | 2 | cell_fall | 3.6632 | 3.7575 | 3.6632 | A |
| 1 | 2 | 2 | fall_transition | 1.0475 | 1.0474 | 1.0474 | B |

## Stages of scenario A

From the falling clock edge (50 %) to each stage's 50 % crossing, in ns, and the split between the sense amplifier inputs when s_en crosses 50 %, in V.

| Port | Point | clk_buf | wl_en | wordline | rbl_bl | s_en | dout | split |
|---|---|---|---|---|---|---|---|---|
| 0 | (0, 0) | 0.3408 | 1.0093 | 1.3129 | 2.0229 | 4.7005 | 4.8024 | 0.814 |
| 1 | (0, 0) | 0.3171 | 0.9639 | 1.2719 | 2.3620 | 5.1038 | 5.1814 | 1.249 |
| 0 | (0, 1) | 0.3408 | 1.0093 | 1.3129 | 2.0228 | 4.7004 | 4.8327 | 0.817 |
| 1 | (0, 1) | 0.3171 | 0.9639 | 1.2719 | 2.3619 | 5.1036 | 5.2001 | 1.253 |
| 0 | (0, 2) | 0.3408 | 1.0093 | 1.3129 | 2.0228 | 4.7003 | 4.9166 | 0.819 |
| 1 | (0, 2) | 0.3171 | 0.9639 | 1.2719 | 2.3617 | 5.1035 | 5.2760 | 1.257 |
| 0 | (1, 0) | 0.3415 | 1.0099 | 1.3135 | 2.0233 | 4.7008 | 4.8026 | 0.815 |
| 1 | (1, 0) | 0.3178 | 0.9648 | 1.2727 | 2.3624 | 5.1041 | 5.1814 | 1.250 |
| 0 | (1, 1) | 0.3415 | 1.0099 | 1.3135 | 2.0233 | 4.7007 | 4.8331 | 0.817 |
| 1 | (1, 1) | 0.3178 | 0.9648 | 1.2727 | 2.3623 | 5.1039 | 5.2002 | 1.253 |
| 0 | (1, 2) | 0.3415 | 1.0099 | 1.3135 | 2.0232 | 4.7007 | 4.9170 | 0.820 |
| 1 | (1, 2) | 0.3178 | 0.9648 | 1.2727 | 2.3621 | 5.1037 | 5.2762 | 1.258 |
| 0 | (2, 0) | 0.3509 | 1.0191 | 1.3227 | 2.0323 | 4.7097 | 4.8114 | 0.816 |
| 1 | (2, 0) | 0.3262 | 0.9737 | 1.2817 | 2.3710 | 5.1126 | 5.1898 | 1.251 |
| 0 | (2, 1) | 0.3509 | 1.0191 | 1.3227 | 2.0322 | 4.7097 | 4.8420 | 0.818 |
| 1 | (2, 1) | 0.3262 | 0.9737 | 1.2817 | 2.3709 | 5.1124 | 5.2086 | 1.255 |
| 0 | (2, 2) | 0.3509 | 1.0191 | 1.3227 | 2.0322 | 4.7096 | 4.9258 | 0.820 |
| 1 | (2, 2) | 0.3262 | 0.9737 | 1.2817 | 2.3708 | 5.1122 | 5.2845 | 1.259 |

## Functional check

One read of '1' after a read of '0' and a read of '1', at the middle of the table. Times in ns from the start of the transient; dout must rise after the falling clock edge, fall after the next rising edge, and stay below 10 % of VDD while the clock is high (highest level in V before the read and at the end).

| Deck | Port | Clock falls | dout rises | Clock rises | dout falls | dout before | dout at the end |
|---|---|---|---|---|---|---|---|
| check_tt_025C_1v80_A | 0 | 17.1219 | 21.9553 | 23.1281 | 26.4628 | 0.000 | 0.025 |
| check_tt_025C_1v80_A | 1 | 17.1219 | 22.3230 | 23.1281 | 26.4193 | 0.000 | 0.024 |
| check_tt_025C_1v80_B | 0 | 17.1219 | 21.9245 | 23.1281 | 26.5533 | 0.000 | 0.027 |
| check_tt_025C_1v80_B | 1 | 17.1219 | 21.5962 | 23.1281 | 26.5168 | 0.000 | 0.025 |
