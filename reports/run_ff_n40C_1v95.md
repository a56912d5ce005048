# Read arcs at ff_n40C_1v95

Run 31675510be2b. Every entry is the judged value of scenarios A (shared pull-down) and B (quiet neighbours): the later for the read arc and its transition, the earlier for the return to zero and its transition. Times in ns.

| Port | Clock transition index | Load index | Arc | A | B | Judged | Pick |
|---|---|---|---|---|---|---|---|
| 0 | 0 | 0 | cell_rise | 3.5729 | 3.5684 | 3.5729 | A |
| 0 | 0 | 0 | rise_transition | 0.7315 | 1.0275 | 1.0275 | B |
| 0 | 0 | 0 | cell_fall | 2.0737 | 2.0898 | 2.0737 | A |
| 0 | 0 | 0 | fall_transition | 0.3019 | 0.3017 | 0.3017 | B |
| 1 | 0 | 0 | cell_rise | 3.6961 | 3.6852 | 3.6961 | A |
| 1 | 0 | 0 | rise_transition | 0.9577 | 1.2420 | 1.2420 | B |
| 1 | 0 | 0 | cell_fall | 1.9708 | 1.9813 | 1.9708 | A |
| 1 | 0 | 0 | fall_transition | 0.2287 | 0.2282 | 0.2282 | B |
| 0 | 0 | 1 | cell_rise | 3.5880 | 3.5799 | 3.5880 | A |
| 0 | 0 | 1 | rise_transition | 0.7378 | 1.0300 | 1.0300 | B |
| 0 | 0 | 1 | cell_fall | 2.1196 | 2.1357 | 2.1196 | A |
| 0 | 0 | 1 | fall_transition | 0.3637 | 0.3634 | 0.3634 | B |
| 1 | 0 | 1 | cell_rise | 3.7094 | 3.6949 | 3.7094 | A |
| 1 | 0 | 1 | rise_transition | 0.9563 | 1.2384 | 1.2384 | B |
| 1 | 0 | 1 | cell_fall | 2.0227 | 2.0333 | 2.0227 | A |
| 1 | 0 | 1 | fall_transition | 0.2920 | 0.2921 | 0.2920 | A |
| 0 | 0 | 2 | cell_rise | 3.6510 | 3.6326 | 3.6510 | A |
| 0 | 0 | 2 | rise_transition | 0.7883 | 1.0739 | 1.0739 | B |
| 0 | 0 | 2 | cell_fall | 2.2794 | 2.2956 | 2.2794 | A |
| 0 | 0 | 2 | fall_transition | 0.6057 | 0.6058 | 0.6057 | A |
| 1 | 0 | 2 | cell_rise | 3.7641 | 3.7398 | 3.7641 | A |
| 1 | 0 | 2 | rise_transition | 0.9862 | 1.2599 | 1.2599 | B |
| 1 | 0 | 2 | cell_fall | 2.1888 | 2.1994 | 2.1888 | A |
| 1 | 0 | 2 | fall_transition | 0.5325 | 0.5325 | 0.5325 | A |
| 0 | 1 | 0 | cell_rise | 3.5739 | 3.5693 | 3.5739 | A |
| 0 | 1 | 0 | rise_transition | 0.7318 | 1.0278 | 1.0278 | B |
| 0 | 1 | 0 | cell_fall | 2.0733 | 2.0894 | 2.0733 | A |
| 0 | 1 | 0 | fall_transition | 0.3019 | 0.3021 | 0.3019 | A |
| 1 | 1 | 0 | cell_rise | 3.6969 | 3.6861 | 3.6969 | A |
| 1 | 1 | 0 | rise_transition | 0.9578 | 1.2426 | 1.2426 | B |
| 1 | 1 | 0 | cell_fall | 1.9713 | 1.9819 | 1.9713 | A |
| 1 | 1 | 0 | fall_transition | 0.2287 | 0.2283 | 0.2283 | B |
| 0 | 1 | 1 | cell_rise | 3.5888 | 3.5805 | 3.5888 | A |
| 0 | 1 | 1 | rise_transition | 0.7380 | 1.0304 | 1.0304 | B |
| 0 | 1 | 1 | cell_fall | 2.1192 | 2.1353 | 2.1192 | A |
| 0 | 1 | 1 | fall_transition | 0.3638 | 0.3638 | 0.3638 | A |
| 1 | 1 | 1 | cell_rise | 3.7104 | 3.6957 | 3.7104 | A |
| 1 | 1 | 1 | rise_transition | 0.9566 | 1.2379 | 1.2379 | B |
| 1 | 1 | 1 | cell_fall | 2.0232 | 2.0338 | 2.0232 | A |
| 1 | 1 | 1 | fall_transition | 0.2919 | 0.2921 | 0.2919 | A |
| 0 | 1 | 2 | cell_rise | 3.6518 | 3.6334 | 3.6518 | A |
| 0 | 1 | 2 | rise_transition | 0.7882 | 1.0737 | 1.0737 | B |
| 0 | 1 | 2 | cell_fall | 2.2790 | 2.2952 | 2.2790 | A |
| 0 | 1 | 2 | fall_transition | 0.6058 | 0.6058 | 0.6058 | B |
| 1 | 1 | 2 | cell_rise | 3.7650 | 3.7406 | 3.7650 | A |
| 1 | 1 | 2 | rise_transition | 0.9864 | 1.2597 | 1.2597 | B |
| 1 | 1 | 2 | cell_fall | 2.1894 | 2.1999 | 2.1894 | A |
| 1 | 1 | 2 | fall_transition | 0.5325 | 0.5325 | 0.5325 | A |
| 0 | 2 | 0 | cell_rise | 3.5812 | 3.5769 | 3.5812 | A |
| 0 | 2 | 0 | rise_transition | 0.7314 | 1.0273 | 1.0273 | B |
| 0 | 2 | 0 | cell_fall | 2.0809 | 2.0966 | 2.0809 | A |
| 0 | 2 | 0 | fall_transition | 0.3018 | 0.3021 | 0.3018 | A |
| 1 | 2 | 0 | cell_rise | 3.7044 | 3.6942 | 3.7044 | A |
| 1 | 2 | 0 | rise_transition | 0.9574 | 1.2412 | 1.2412 | B |
| 1 | 2 | 0 | cell_fall | 1.9767 | 1.9868 | 1.9767 | A |
| 1 | 2 | 0 | fall_transition | 0.2287 | 0.2282 | 0.2282 | B |
| 0 | 2 | 1 | cell_rise | 3.5964 | 3.5885 | 3.5964 | A |
| 0 | 2 | 1 | rise_transition | 0.7376 | 1.0305 | 1.0305 | B |
| 0 | 2 | 1 | cell_fall | 2.1267 | 2.1424 | 2.1267 | A |
| 0 | 2 | 1 | fall_transition | 0.3637 | 0.3639 | 0.3637 | A |
| 1 | 2 | 1 | cell_rise | 3.7181 | 3.7032 | 3.7181 | A |
| 1 | 2 | 1 | rise_transition | 0.9558 | 1.2389 | 1.2389 | B |
| 1 | 2 | 1 | cell_fall | 2.0286 | 2.0387 | 2.0286 | A |
| 1 | 2 | 1 | fall_transition | 0.2920 | 0.2922 | 0.2920 | A |
| 0 | 2 | 2 | cell_rise | 3.6595 | 3.6411 | 3.6595 | A |
| 0 | 2 | 2 | rise_transition | 0.7885 | 1.0741 | 1.0741 | B |
| 0 | 2 | 2 | cell_fall | 2.2866 | 2.3024 | 2.2866 | A |
| 0 | 2 | 2 | fall_transition | 0.6058 | 0.6058 | 0.6058 | B |
| 1 | 2 | 2 | cell_rise | 3.7728 | 3.7486 | 3.7728 | A |
| 1 | 2 | 2 | rise_transition | 0.9866 | 1.2602 | 1.2602 | B |
| 1 | 2 | 2 | cell_fall | 2.1948 | 2.2048 | 2.1948 | A |
| 1 | 2 | 2 | fall_transition | 0.5325 | 0.5325 | 0.5325 | A |
| 0 | 3 | 0 | cell_rise | 3.7795 | 3.7755 | 3.7795 | A |
| 0 | 3 | 0 | rise_transition | 0.7371 | 1.0334 | 1.0334 | B |
| 0 | 3 | 0 | cell_fall | 2.0865 | 2.0996 | 2.0865 | A |
| 0 | 3 | 0 | fall_transition | 0.3019 | 0.3020 | 0.3019 | A |
| 1 | 3 | 0 | cell_rise | 3.9030 | 3.8924 | 3.9030 | A |
| 1 | 3 | 0 | rise_transition | 0.9634 | 1.2466 | 1.2466 | B |
| 1 | 3 | 0 | cell_fall | 1.9832 | 1.9901 | 1.9832 | A |
| 1 | 3 | 0 | fall_transition | 0.2283 | 0.2277 | 0.2277 | B |
| 0 | 3 | 1 | cell_rise | 3.7947 | 3.7870 | 3.7947 | A |
| 0 | 3 | 1 | rise_transition | 0.7430 | 1.0360 | 1.0360 | B |
| 0 | 3 | 1 | cell_fall | 2.1324 | 2.1455 | 2.1324 | A |
| 0 | 3 | 1 | fall_transition | 0.3637 | 0.3638 | 0.3637 | A |
| 1 | 3 | 1 | cell_rise | 3.9166 | 3.9015 | 3.9166 | A |
| 1 | 3 | 1 | rise_transition | 0.9619 | 1.2439 | 1.2439 | B |
| 1 | 3 | 1 | cell_fall | 2.0351 | 2.0419 | 2.0351 | A |
| 1 | 3 | 1 | fall_transition | 0.2915 | 0.2919 | 0.2915 | A |
| 0 | 3 | 2 | cell_rise | 3.8576 | 3.8395 | 3.8576 | A |
| 0 | 3 | 2 | rise_transition | 0.7935 | 1.0793 | 1.0793 | B |
| 0 | 3 | 2 | cell_fall | 2.2922 | 2.3054 | 2.2922 | A |
| 0 | 3 | 2 | fall_transition | 0.6058 | 0.6058 | 0.6058 | A |
| 1 | 3 | 2 | cell_rise | 3.9711 | 3.9468 | 3.9711 | A |
| 1 | 3 | 2 | rise_transition | 0.9921 | 1.2648 | 1.2648 | B |
| 1 | 3 | 2 | cell_fall | 2.2011 | 2.2080 | 2.2011 | A |
| 1 | 3 | 2 | fall_transition | 0.5322 | 0.5323 | 0.5322 | A |

## Between the added clock transitions

The clock-transition index adds 1.5 ns to the kit's, up to 1.5 ns, the largest clock transition of the flops of sky130_fd_sc_hd__ff_n40C_1v95.lib. At the middle of each added interval, at the middle load, and for the last added interval in the middle of the last load interval (the unseen point), the judged value of scenarios A and B is simulated and set against the table's bilinear interpolation; the limit is the larger of 5 % and 2 ps. Times in ns.

| Port | Clock transition | Load (pF) | Arc | Table | Simulated | Error | Limit | |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.7700 | 0.01722 | cell_rise | 3.7270 | 3.7449 | 0.0179 | 0.1872 | within |
| 0 | 0.7700 | 0.01722 | rise_transition | 1.0550 | 1.0505 | 0.0045 | 0.0525 | within |
| 0 | 0.7700 | 0.01722 | cell_fall | 2.2095 | 2.2304 | 0.0210 | 0.1115 | within |
| 0 | 0.7700 | 0.01722 | fall_transition | 0.4847 | 0.4852 | 0.0005 | 0.0243 | within |
| 1 | 0.7700 | 0.01722 | cell_rise | 3.8446 | 3.8618 | 0.0172 | 0.1931 | within |
| 1 | 0.7700 | 0.01722 | rise_transition | 1.2519 | 1.2454 | 0.0065 | 0.0623 | within |
| 1 | 0.7700 | 0.01722 | cell_fall | 2.1149 | 2.1387 | 0.0238 | 0.1069 | within |
| 1 | 0.7700 | 0.01722 | fall_transition | 0.4120 | 0.4132 | 0.0012 | 0.0207 | within |

## Stages of scenario A

From the falling clock edge (50 %) to each stage's 50 % crossing, in ns, and the split between the sense amplifier inputs when s_en crosses 50 %, in V.

| Port | Point | clk_buf | wl_en | wordline | rbl_bl | s_en | dout | split |
|---|---|---|---|---|---|---|---|---|
| 0 | (0, 0) | 0.2622 | 0.7624 | 0.9851 | 1.5122 | 3.4888 | 3.5729 | 1.388 |
| 1 | (0, 0) | 0.2423 | 0.7286 | 0.9556 | 1.6439 | 3.6315 | 3.6961 | 1.604 |
| 0 | (0, 1) | 0.2622 | 0.7624 | 0.9851 | 1.5122 | 3.4888 | 3.5880 | 1.389 |
| 1 | (0, 1) | 0.2423 | 0.7286 | 0.9556 | 1.6439 | 3.6315 | 3.7094 | 1.606 |
| 0 | (0, 2) | 0.2622 | 0.7624 | 0.9851 | 1.5122 | 3.4888 | 3.6510 | 1.391 |
| 1 | (0, 2) | 0.2423 | 0.7286 | 0.9556 | 1.6439 | 3.6315 | 3.7641 | 1.608 |
| 0 | (1, 0) | 0.2627 | 0.7632 | 0.9858 | 1.5129 | 3.4896 | 3.5739 | 1.388 |
| 1 | (1, 0) | 0.2430 | 0.7294 | 0.9566 | 1.6449 | 3.6324 | 3.6969 | 1.604 |
| 0 | (1, 1) | 0.2627 | 0.7632 | 0.9858 | 1.5129 | 3.4896 | 3.5888 | 1.389 |
| 1 | (1, 1) | 0.2430 | 0.7294 | 0.9566 | 1.6449 | 3.6324 | 3.7104 | 1.606 |
| 0 | (1, 2) | 0.2627 | 0.7632 | 0.9858 | 1.5129 | 3.4896 | 3.6518 | 1.391 |
| 1 | (1, 2) | 0.2430 | 0.7294 | 0.9566 | 1.6449 | 3.6324 | 3.7650 | 1.608 |
| 0 | (2, 0) | 0.2701 | 0.7707 | 0.9936 | 1.5206 | 3.4971 | 3.5812 | 1.388 |
| 1 | (2, 0) | 0.2501 | 0.7373 | 0.9645 | 1.6526 | 3.6403 | 3.7044 | 1.604 |
| 0 | (2, 1) | 0.2701 | 0.7707 | 0.9936 | 1.5206 | 3.4971 | 3.5964 | 1.389 |
| 1 | (2, 1) | 0.2501 | 0.7373 | 0.9645 | 1.6526 | 3.6403 | 3.7181 | 1.606 |
| 0 | (2, 2) | 0.2701 | 0.7707 | 0.9936 | 1.5206 | 3.4971 | 3.6595 | 1.391 |
| 1 | (2, 2) | 0.2501 | 0.7373 | 0.9645 | 1.6526 | 3.6402 | 3.7728 | 1.608 |
| 0 | (3, 0) | 0.4683 | 0.9690 | 1.1920 | 1.7191 | 3.6956 | 3.7795 | 1.394 |
| 1 | (3, 0) | 0.4483 | 0.9355 | 1.1628 | 1.8509 | 3.8386 | 3.9030 | 1.608 |
| 0 | (3, 1) | 0.4683 | 0.9690 | 1.1920 | 1.7191 | 3.6956 | 3.7947 | 1.395 |
| 1 | (3, 1) | 0.4483 | 0.9355 | 1.1628 | 1.8509 | 3.8386 | 3.9166 | 1.609 |
| 0 | (3, 2) | 0.4683 | 0.9690 | 1.1920 | 1.7191 | 3.6956 | 3.8576 | 1.397 |
| 1 | (3, 2) | 0.4483 | 0.9355 | 1.1628 | 1.8509 | 3.8386 | 3.9711 | 1.612 |

## Functional check

At the middle of the table: the operating point is a finished read of '1', the first clock cycle reads a '0' and the second the measured '1'. Times in ns from the start of the transient, levels in V. dout must stay below 10 % of VDD in the read of '0', in the high times and at the end, and rise above 90 % in the read of '1'; both latch nodes of the sense amplifier must be above half VDD at each falling edge.

| Deck | Port | Clock falls | dout rises | Clock rises | dout falls | dout in the read of '0' | dout late in the high time | dout at the end | lowest latch node |
|---|---|---|---|---|---|---|---|---|---|
| check_ff_n40C_1v95_A | 0 | 17.1219 | 20.7107 | 23.1281 | 25.2473 | 0.028 | 0.000 | 0.012 | 1.267 |
| check_ff_n40C_1v95_A | 1 | 17.1219 | 20.8323 | 23.1281 | 25.1513 | 0.027 | 0.000 | 0.011 | 1.271 |
| check_ff_n40C_1v95_B | 0 | 17.1219 | 20.7024 | 23.1281 | 25.2634 | 0.029 | 0.000 | 0.012 | 1.267 |
| check_ff_n40C_1v95_B | 1 | 17.1219 | 20.8176 | 23.1281 | 25.1619 | 0.028 | 0.000 | 0.011 | 1.270 |
