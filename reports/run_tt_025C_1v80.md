# Read arcs at tt_025C_1v80

Run af1926a6a229. Every entry is the judged value of scenarios A (shared pull-down) and B (quiet neighbours): the later for the read arc and its transition, the earlier for the return to zero and its transition. Times in ns.

| Port | Clock transition index | Load index | Arc | A | B | Judged | Pick |
|---|---|---|---|---|---|---|---|
| 0 | 0 | 0 | cell_rise | 5.0350 | 4.6564 | 5.0350 | A |
| 0 | 0 | 0 | rise_transition | 0.8228 | 1.2943 | 1.2943 | B |
| 0 | 0 | 0 | cell_fall | 3.1941 | 3.2725 | 3.1941 | A |
| 0 | 0 | 0 | fall_transition | 0.6059 | 0.6064 | 0.6059 | A |
| 1 | 0 | 0 | cell_rise | 4.9534 | 4.3631 | 4.9534 | A |
| 1 | 0 | 0 | rise_transition | 1.1999 | 1.6796 | 1.6796 | B |
| 1 | 0 | 0 | cell_fall | 3.0088 | 3.0845 | 3.0088 | A |
| 1 | 0 | 0 | fall_transition | 0.4624 | 0.4621 | 0.4621 | B |
| 0 | 0 | 1 | cell_rise | 5.0551 | 5.0160 | 5.0551 | A |
| 0 | 0 | 1 | rise_transition | 0.8215 | 1.2870 | 1.2870 | B |
| 0 | 0 | 1 | cell_fall | 3.2862 | 3.3647 | 3.2862 | A |
| 0 | 0 | 1 | fall_transition | 0.7354 | 0.7361 | 0.7354 | A |
| 1 | 0 | 1 | cell_rise | 5.2926 | 4.5722 | 5.2926 | A |
| 1 | 0 | 1 | rise_transition | 1.1861 | 1.6604 | 1.6604 | B |
| 1 | 0 | 1 | cell_fall | 3.1112 | 3.1869 | 3.1112 | A |
| 1 | 0 | 1 | fall_transition | 0.5944 | 0.5944 | 0.5944 | A |
| 0 | 0 | 2 | cell_rise | 5.1336 | 5.0945 | 5.1336 | A |
| 0 | 0 | 2 | rise_transition | 0.8465 | 1.3044 | 1.3044 | B |
| 0 | 0 | 2 | cell_fall | 3.6098 | 3.6885 | 3.6098 | A |
| 0 | 0 | 2 | fall_transition | 1.2218 | 1.2219 | 1.2218 | A |
| 1 | 0 | 2 | cell_rise | 5.3675 | 5.3228 | 5.3675 | A |
| 1 | 0 | 2 | rise_transition | 1.1861 | 1.6460 | 1.6460 | B |
| 1 | 0 | 2 | cell_fall | 3.4444 | 3.5201 | 3.4444 | A |
| 1 | 0 | 2 | fall_transition | 1.0822 | 1.0822 | 1.0822 | B |
| 0 | 1 | 0 | cell_rise | 5.0356 | 4.6570 | 5.0356 | A |
| 0 | 1 | 0 | rise_transition | 0.8224 | 1.2942 | 1.2942 | B |
| 0 | 1 | 0 | cell_fall | 3.1951 | 3.2733 | 3.1951 | A |
| 0 | 1 | 0 | fall_transition | 0.6059 | 0.6064 | 0.6059 | A |
| 1 | 1 | 0 | cell_rise | 4.9545 | 4.3640 | 4.9545 | A |
| 1 | 1 | 0 | rise_transition | 1.1999 | 1.6797 | 1.6797 | B |
| 1 | 1 | 0 | cell_fall | 3.0097 | 3.0851 | 3.0097 | A |
| 1 | 1 | 0 | fall_transition | 0.4624 | 0.4621 | 0.4621 | B |
| 0 | 1 | 1 | cell_rise | 5.0558 | 5.0169 | 5.0558 | A |
| 0 | 1 | 1 | rise_transition | 0.8215 | 1.2870 | 1.2870 | B |
| 0 | 1 | 1 | cell_fall | 3.2872 | 3.3655 | 3.2872 | A |
| 0 | 1 | 1 | fall_transition | 0.7354 | 0.7362 | 0.7354 | A |
| 1 | 1 | 1 | cell_rise | 5.2932 | 4.5731 | 5.2932 | A |
| 1 | 1 | 1 | rise_transition | 1.1862 | 1.6606 | 1.6606 | B |
| 1 | 1 | 1 | cell_fall | 3.1121 | 3.1875 | 3.1121 | A |
| 1 | 1 | 1 | fall_transition | 0.5944 | 0.5945 | 0.5944 | A |
| 0 | 1 | 2 | cell_rise | 5.1344 | 5.0952 | 5.1344 | A |
| 0 | 1 | 2 | rise_transition | 0.8465 | 1.3044 | 1.3044 | B |
| 0 | 1 | 2 | cell_fall | 3.6108 | 3.6893 | 3.6108 | A |
| 0 | 1 | 2 | fall_transition | 1.2218 | 1.2219 | 1.2218 | A |
| 1 | 1 | 2 | cell_rise | 5.3684 | 5.3238 | 5.3684 | A |
| 1 | 1 | 2 | rise_transition | 1.1862 | 1.6461 | 1.6461 | B |
| 1 | 1 | 2 | cell_fall | 3.4453 | 3.5207 | 3.4453 | A |
| 1 | 1 | 2 | fall_transition | 1.0822 | 1.0822 | 1.0822 | A |
| 0 | 2 | 0 | cell_rise | 5.0453 | 4.6668 | 5.0453 | A |
| 0 | 2 | 0 | rise_transition | 0.8229 | 1.2938 | 1.2938 | B |
| 0 | 2 | 0 | cell_fall | 3.2044 | 3.2805 | 3.2044 | A |
| 0 | 2 | 0 | fall_transition | 0.6057 | 0.6063 | 0.6057 | A |
| 1 | 2 | 0 | cell_rise | 4.9626 | 4.3730 | 4.9626 | A |
| 1 | 2 | 0 | rise_transition | 1.2002 | 1.6810 | 1.6810 | B |
| 1 | 2 | 0 | cell_fall | 3.0206 | 3.0939 | 3.0206 | A |
| 1 | 2 | 0 | fall_transition | 0.4620 | 0.4623 | 0.4620 | A |
| 0 | 2 | 1 | cell_rise | 5.0656 | 5.0263 | 5.0656 | A |
| 0 | 2 | 1 | rise_transition | 0.8215 | 1.2869 | 1.2869 | B |
| 0 | 2 | 1 | cell_fall | 3.2965 | 3.3727 | 3.2965 | A |
| 0 | 2 | 1 | fall_transition | 0.7355 | 0.7361 | 0.7355 | A |
| 1 | 2 | 1 | cell_rise | 5.3026 | 4.5822 | 5.3026 | A |
| 1 | 2 | 1 | rise_transition | 1.1868 | 1.6612 | 1.6612 | B |
| 1 | 2 | 1 | cell_fall | 3.1230 | 3.1963 | 3.1230 | A |
| 1 | 2 | 1 | fall_transition | 0.5947 | 0.5948 | 0.5947 | A |
| 0 | 2 | 2 | cell_rise | 5.1443 | 5.1052 | 5.1443 | A |
| 0 | 2 | 2 | rise_transition | 0.8466 | 1.3046 | 1.3046 | B |
| 0 | 2 | 2 | cell_fall | 3.6201 | 3.6965 | 3.6201 | A |
| 0 | 2 | 2 | fall_transition | 1.2219 | 1.2221 | 1.2219 | A |
| 1 | 2 | 2 | cell_rise | 5.3780 | 5.3336 | 5.3780 | A |
| 1 | 2 | 2 | rise_transition | 1.1869 | 1.6468 | 1.6468 | B |
| 1 | 2 | 2 | cell_fall | 3.4562 | 3.5294 | 3.4562 | A |
| 1 | 2 | 2 | fall_transition | 1.0824 | 1.0822 | 1.0822 | B |

## Stages of scenario A

From the falling clock edge (50 %) to each stage's 50 % crossing, in ns, and the split between the sense amplifier inputs when s_en crosses 50 %, in V.

| Port | Point | clk_buf | wl_en | wordline | rbl_bl | s_en | dout | split |
|---|---|---|---|---|---|---|---|---|
| 0 | (0, 0) | 0.3420 | 1.0105 | 1.3131 | 2.1684 | 4.9033 | 5.0350 | 1.035 |
| 1 | (0, 0) | 0.3186 | 0.9662 | 1.2733 | 2.4271 | 5.1941 | 4.9534 | 1.365 |
| 0 | (0, 1) | 0.3420 | 1.0105 | 1.3131 | 2.1684 | 4.9033 | 5.0551 | 1.036 |
| 1 | (0, 1) | 0.3186 | 0.9662 | 1.2733 | 2.4271 | 5.1941 | 5.2926 | 1.367 |
| 0 | (0, 2) | 0.3420 | 1.0105 | 1.3131 | 2.1684 | 4.9033 | 5.1336 | 1.037 |
| 1 | (0, 2) | 0.3186 | 0.9662 | 1.2733 | 2.4271 | 5.1941 | 5.3675 | 1.370 |
| 0 | (1, 0) | 0.3427 | 1.0113 | 1.3139 | 2.1691 | 4.9040 | 5.0356 | 1.035 |
| 1 | (1, 0) | 0.3194 | 0.9672 | 1.2743 | 2.4281 | 5.1951 | 4.9545 | 1.365 |
| 0 | (1, 1) | 0.3427 | 1.0113 | 1.3139 | 2.1691 | 4.9040 | 5.0558 | 1.036 |
| 1 | (1, 1) | 0.3194 | 0.9672 | 1.2743 | 2.4281 | 5.1951 | 5.2932 | 1.367 |
| 0 | (1, 2) | 0.3427 | 1.0113 | 1.3139 | 2.1691 | 4.9040 | 5.1344 | 1.037 |
| 1 | (1, 2) | 0.3194 | 0.9672 | 1.2743 | 2.4281 | 5.1951 | 5.3684 | 1.370 |
| 0 | (2, 0) | 0.3520 | 1.0212 | 1.3239 | 2.1791 | 4.9139 | 5.0453 | 1.036 |
| 1 | (2, 0) | 0.3278 | 0.9769 | 1.2839 | 2.4377 | 5.2048 | 4.9626 | 1.365 |
| 0 | (2, 1) | 0.3520 | 1.0212 | 1.3239 | 2.1791 | 4.9139 | 5.0656 | 1.037 |
| 1 | (2, 1) | 0.3278 | 0.9769 | 1.2839 | 2.4377 | 5.2048 | 5.3026 | 1.367 |
| 0 | (2, 2) | 0.3520 | 1.0212 | 1.3239 | 2.1791 | 4.9139 | 5.1443 | 1.038 |
| 1 | (2, 2) | 0.3278 | 0.9769 | 1.2839 | 2.4377 | 5.2048 | 5.3780 | 1.371 |

## Functional check

At the middle of the table: the operating point is a finished read of '1', the first clock cycle reads a '0' and the second the measured '1'. Times in ns from the start of the transient, levels in V. dout must stay below 10 % of VDD in the read of '0', in the high times and at the end, and rise above 90 % in the read of '1'; both latch nodes of the sense amplifier must be above half VDD at each falling edge.

| Deck | Port | Clock falls | dout rises | Clock rises | dout falls | dout in the read of '0' | dout late in the high time | dout at the end | lowest latch node |
|---|---|---|---|---|---|---|---|---|---|
| check_tt_025C_1v80_A | 0 | 17.1219 | 22.1777 | 23.1281 | 26.4153 | 0.034 | 0.000 | 0.023 | 1.114 |
| check_tt_025C_1v80_A | 1 | 17.1219 | 22.4151 | 23.1281 | 26.2402 | 0.032 | 0.000 | 0.021 | 1.119 |
| check_tt_025C_1v80_B | 0 | 17.1219 | 22.1388 | 23.1281 | 26.4936 | 0.036 | 0.000 | 0.024 | 1.114 |
| check_tt_025C_1v80_B | 1 | 17.1219 | 21.6950 | 23.1281 | 26.3156 | 0.034 | 0.000 | 0.021 | 1.118 |
