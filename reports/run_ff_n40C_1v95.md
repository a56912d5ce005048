# Read arcs at ff_n40C_1v95

Run 5e2a97480b3e. Every entry is the judged value of scenarios A (shared pull-down) and B (quiet neighbours): the later for the read arc and its transition, the earlier for the return to zero and its transition. Times in ns.

| Port | Clock transition index | Load index | Arc | A | B | Judged | Pick |
|---|---|---|---|---|---|---|---|
| 0 | 0 | 0 | cell_rise | 3.4176 | 3.4227 | 3.4227 | B |
| 0 | 0 | 0 | rise_transition | 0.6216 | 0.9393 | 0.9393 | B |
| 0 | 0 | 0 | cell_fall | 2.1288 | 2.1453 | 2.1288 | A |
| 0 | 0 | 0 | fall_transition | 0.2158 | 0.2168 | 0.2158 | A |
| 1 | 0 | 0 | cell_rise | 3.6255 | 3.6250 | 3.6255 | A |
| 1 | 0 | 0 | rise_transition | 0.8912 | 1.1900 | 1.1900 | B |
| 1 | 0 | 0 | cell_fall | 2.1177 | 2.1312 | 2.1177 | A |
| 1 | 0 | 0 | fall_transition | 0.2176 | 0.2167 | 0.2167 | B |
| 0 | 0 | 1 | cell_rise | 3.4404 | 3.4395 | 3.4404 | A |
| 0 | 0 | 1 | rise_transition | 0.6245 | 0.9368 | 0.9368 | B |
| 0 | 0 | 1 | cell_fall | 2.1944 | 2.2108 | 2.1944 | A |
| 0 | 0 | 1 | fall_transition | 0.2841 | 0.2835 | 0.2835 | B |
| 1 | 0 | 1 | cell_rise | 3.6449 | 3.6393 | 3.6449 | A |
| 1 | 0 | 1 | rise_transition | 0.8890 | 1.1863 | 1.1863 | B |
| 1 | 0 | 1 | cell_fall | 2.1834 | 2.1969 | 2.1834 | A |
| 1 | 0 | 1 | fall_transition | 0.2843 | 0.2850 | 0.2843 | A |
| 0 | 0 | 2 | cell_rise | 3.5065 | 3.4918 | 3.5065 | A |
| 0 | 0 | 2 | rise_transition | 0.6600 | 0.9601 | 0.9601 | B |
| 0 | 0 | 2 | cell_fall | 2.3780 | 2.3944 | 2.3780 | A |
| 0 | 0 | 2 | fall_transition | 0.5329 | 0.5330 | 0.5329 | A |
| 1 | 0 | 2 | cell_rise | 3.7016 | 3.6844 | 3.7016 | A |
| 1 | 0 | 2 | rise_transition | 0.9109 | 1.1991 | 1.1991 | B |
| 1 | 0 | 2 | cell_fall | 2.3673 | 2.3807 | 2.3673 | A |
| 1 | 0 | 2 | fall_transition | 0.5335 | 0.5337 | 0.5335 | A |
| 0 | 1 | 0 | cell_rise | 3.4180 | 3.4232 | 3.4232 | B |
| 0 | 1 | 0 | rise_transition | 0.6217 | 0.9394 | 0.9394 | B |
| 0 | 1 | 0 | cell_fall | 2.1306 | 2.1464 | 2.1306 | A |
| 0 | 1 | 0 | fall_transition | 0.2159 | 0.2167 | 0.2159 | A |
| 1 | 1 | 0 | cell_rise | 3.6261 | 3.6256 | 3.6261 | A |
| 1 | 1 | 0 | rise_transition | 0.8912 | 1.1900 | 1.1900 | B |
| 1 | 1 | 0 | cell_fall | 2.1195 | 2.1317 | 2.1195 | A |
| 1 | 1 | 0 | fall_transition | 0.2174 | 0.2166 | 0.2166 | B |
| 0 | 1 | 1 | cell_rise | 3.4409 | 3.4399 | 3.4409 | A |
| 0 | 1 | 1 | rise_transition | 0.6245 | 0.9369 | 0.9369 | B |
| 0 | 1 | 1 | cell_fall | 2.1961 | 2.2120 | 2.1961 | A |
| 0 | 1 | 1 | fall_transition | 0.2841 | 0.2836 | 0.2836 | B |
| 1 | 1 | 1 | cell_rise | 3.6455 | 3.6399 | 3.6455 | A |
| 1 | 1 | 1 | rise_transition | 0.8891 | 1.1864 | 1.1864 | B |
| 1 | 1 | 1 | cell_fall | 2.1852 | 2.1974 | 2.1852 | A |
| 1 | 1 | 1 | fall_transition | 0.2844 | 0.2850 | 0.2844 | A |
| 0 | 1 | 2 | cell_rise | 3.5069 | 3.4923 | 3.5069 | A |
| 0 | 1 | 2 | rise_transition | 0.6601 | 0.9602 | 0.9602 | B |
| 0 | 1 | 2 | cell_fall | 2.3798 | 2.3956 | 2.3798 | A |
| 0 | 1 | 2 | fall_transition | 0.5329 | 0.5330 | 0.5329 | A |
| 1 | 1 | 2 | cell_rise | 3.7022 | 3.6850 | 3.7022 | A |
| 1 | 1 | 2 | rise_transition | 0.9108 | 1.1991 | 1.1991 | B |
| 1 | 1 | 2 | cell_fall | 2.3691 | 2.3812 | 2.3691 | A |
| 1 | 1 | 2 | fall_transition | 0.5335 | 0.5336 | 0.5335 | A |
| 0 | 2 | 0 | cell_rise | 3.4243 | 3.4291 | 3.4291 | B |
| 0 | 2 | 0 | rise_transition | 0.6233 | 0.9386 | 0.9386 | B |
| 0 | 2 | 0 | cell_fall | 2.1362 | 2.1524 | 2.1362 | A |
| 0 | 2 | 0 | fall_transition | 0.2157 | 0.2167 | 0.2157 | A |
| 1 | 2 | 0 | cell_rise | 3.6347 | 3.6343 | 3.6347 | A |
| 1 | 2 | 0 | rise_transition | 0.8908 | 1.1903 | 1.1903 | B |
| 1 | 2 | 0 | cell_fall | 2.1240 | 2.1365 | 2.1240 | A |
| 1 | 2 | 0 | fall_transition | 0.2174 | 0.2172 | 0.2172 | B |
| 0 | 2 | 1 | cell_rise | 3.4469 | 3.4460 | 3.4469 | A |
| 0 | 2 | 1 | rise_transition | 0.6244 | 0.9362 | 0.9362 | B |
| 0 | 2 | 1 | cell_fall | 2.2017 | 2.2180 | 2.2017 | A |
| 0 | 2 | 1 | fall_transition | 0.2841 | 0.2835 | 0.2835 | B |
| 1 | 2 | 1 | cell_rise | 3.6541 | 3.6486 | 3.6541 | A |
| 1 | 2 | 1 | rise_transition | 0.8887 | 1.1866 | 1.1866 | B |
| 1 | 2 | 1 | cell_fall | 2.1896 | 2.2022 | 2.1896 | A |
| 1 | 2 | 1 | fall_transition | 0.2845 | 0.2850 | 0.2845 | A |
| 0 | 2 | 2 | cell_rise | 3.5129 | 3.4982 | 3.5129 | A |
| 0 | 2 | 2 | rise_transition | 0.6606 | 0.9605 | 0.9605 | B |
| 0 | 2 | 2 | cell_fall | 2.3853 | 2.4016 | 2.3853 | A |
| 0 | 2 | 2 | fall_transition | 0.5330 | 0.5329 | 0.5329 | B |
| 1 | 2 | 2 | cell_rise | 3.7109 | 3.6937 | 3.7109 | A |
| 1 | 2 | 2 | rise_transition | 0.9105 | 1.1993 | 1.1993 | B |
| 1 | 2 | 2 | cell_fall | 2.3735 | 2.3860 | 2.3735 | A |
| 1 | 2 | 2 | fall_transition | 0.5335 | 0.5337 | 0.5335 | A |
| 0 | 3 | 0 | cell_rise | 3.6239 | 3.6296 | 3.6296 | B |
| 0 | 3 | 0 | rise_transition | 0.6278 | 0.9410 | 0.9410 | B |
| 0 | 3 | 0 | cell_fall | 2.1436 | 2.1559 | 2.1436 | A |
| 0 | 3 | 0 | fall_transition | 0.2160 | 0.2158 | 0.2158 | B |
| 1 | 3 | 0 | cell_rise | 3.8329 | 3.8326 | 3.8329 | A |
| 1 | 3 | 0 | rise_transition | 0.8946 | 1.1925 | 1.1925 | B |
| 1 | 3 | 0 | cell_fall | 2.1326 | 2.1401 | 2.1326 | A |
| 1 | 3 | 0 | fall_transition | 0.2177 | 0.2165 | 0.2165 | B |
| 0 | 3 | 1 | cell_rise | 3.6469 | 3.6461 | 3.6469 | A |
| 0 | 3 | 1 | rise_transition | 0.6290 | 0.9395 | 0.9395 | B |
| 0 | 3 | 1 | cell_fall | 2.2091 | 2.2214 | 2.2091 | A |
| 0 | 3 | 1 | fall_transition | 0.2836 | 0.2840 | 0.2836 | A |
| 1 | 3 | 1 | cell_rise | 3.8523 | 3.8478 | 3.8523 | A |
| 1 | 3 | 1 | rise_transition | 0.8931 | 1.1892 | 1.1892 | B |
| 1 | 3 | 1 | cell_fall | 2.1982 | 2.2058 | 2.1982 | A |
| 1 | 3 | 1 | fall_transition | 0.2848 | 0.2849 | 0.2848 | A |
| 0 | 3 | 2 | cell_rise | 3.7125 | 3.6979 | 3.7125 | A |
| 0 | 3 | 2 | rise_transition | 0.6632 | 0.9628 | 0.9628 | B |
| 0 | 3 | 2 | cell_fall | 2.3927 | 2.4050 | 2.3927 | A |
| 0 | 3 | 2 | fall_transition | 0.5329 | 0.5329 | 0.5329 | A |
| 1 | 3 | 2 | cell_rise | 3.9087 | 3.8920 | 3.9087 | A |
| 1 | 3 | 2 | rise_transition | 0.9155 | 1.2023 | 1.2023 | B |
| 1 | 3 | 2 | cell_fall | 2.3821 | 2.3896 | 2.3821 | A |
| 1 | 3 | 2 | fall_transition | 0.5339 | 0.5335 | 0.5335 | B |

## Between the added clock transitions

The clock-transition index adds 1.5 ns to the kit's, up to 1.5 ns, the largest clock transition of the flops of sky130_fd_sc_hd__ff_n40C_1v95.lib. At the middle of each added interval, at the middle load, and for the last added interval in the middle of the last load interval (the unseen point), the judged value of scenarios A and B is simulated and set against the table's bilinear interpolation; the limit is the larger of 5 % and 2 ps. Times in ns.

| Port | Clock transition | Load (pF) | Arc | Table | Simulated | Error | Limit | |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.7700 | 0.01722 | cell_rise | 3.5798 | 3.5982 | 0.0184 | 0.1799 | within |
| 0 | 0.7700 | 0.01722 | rise_transition | 0.9497 | 0.9429 | 0.0068 | 0.0471 | within |
| 0 | 0.7700 | 0.01722 | cell_fall | 2.2972 | 2.3232 | 0.0260 | 0.1162 | within |
| 0 | 0.7700 | 0.01722 | fall_transition | 0.4082 | 0.4101 | 0.0019 | 0.0205 | within |
| 1 | 0.7700 | 0.01722 | cell_rise | 3.7815 | 3.7978 | 0.0163 | 0.1899 | within |
| 1 | 0.7700 | 0.01722 | rise_transition | 1.1943 | 1.1876 | 0.0067 | 0.0594 | within |
| 1 | 0.7700 | 0.01722 | cell_fall | 2.2858 | 2.3121 | 0.0263 | 0.1156 | within |
| 1 | 0.7700 | 0.01722 | fall_transition | 0.4091 | 0.4111 | 0.0020 | 0.0206 | within |

## Stages of scenario A

From the falling clock edge (50 %) to each stage's 50 % crossing, in ns, and the split between the sense amplifier inputs when s_en crosses 50 %, in V.

| Port | Point | clk_buf | wl_en | wordline | rbl_bl | s_en | dout | split |
|---|---|---|---|---|---|---|---|---|
| 0 | (0, 0) | 0.2612 | 0.7628 | 0.9860 | 1.4261 | 3.3614 | 3.4176 | 1.231 |
| 1 | (0, 0) | 0.2410 | 0.7274 | 0.9554 | 1.6037 | 3.5742 | 3.6255 | 1.525 |
| 0 | (0, 1) | 0.2612 | 0.7628 | 0.9860 | 1.4261 | 3.3614 | 3.4404 | 1.233 |
| 1 | (0, 1) | 0.2410 | 0.7274 | 0.9554 | 1.6037 | 3.5742 | 3.6449 | 1.527 |
| 0 | (0, 2) | 0.2612 | 0.7628 | 0.9860 | 1.4261 | 3.3614 | 3.5065 | 1.235 |
| 1 | (0, 2) | 0.2410 | 0.7274 | 0.9554 | 1.6037 | 3.5742 | 3.7016 | 1.530 |
| 0 | (1, 0) | 0.2617 | 0.7633 | 0.9865 | 1.4265 | 3.3619 | 3.4180 | 1.231 |
| 1 | (1, 0) | 0.2419 | 0.7279 | 0.9559 | 1.6043 | 3.5748 | 3.6261 | 1.525 |
| 0 | (1, 1) | 0.2617 | 0.7633 | 0.9865 | 1.4265 | 3.3619 | 3.4409 | 1.233 |
| 1 | (1, 1) | 0.2419 | 0.7279 | 0.9559 | 1.6043 | 3.5748 | 3.6455 | 1.527 |
| 0 | (1, 2) | 0.2617 | 0.7633 | 0.9865 | 1.4265 | 3.3619 | 3.5069 | 1.235 |
| 1 | (1, 2) | 0.2419 | 0.7279 | 0.9559 | 1.6043 | 3.5748 | 3.7022 | 1.530 |
| 0 | (2, 0) | 0.2692 | 0.7693 | 0.9925 | 1.4325 | 3.3679 | 3.4243 | 1.232 |
| 1 | (2, 0) | 0.2486 | 0.7366 | 0.9646 | 1.6130 | 3.5834 | 3.6347 | 1.525 |
| 0 | (2, 1) | 0.2692 | 0.7693 | 0.9925 | 1.4325 | 3.3679 | 3.4469 | 1.233 |
| 1 | (2, 1) | 0.2486 | 0.7366 | 0.9646 | 1.6130 | 3.5834 | 3.6541 | 1.527 |
| 0 | (2, 2) | 0.2692 | 0.7693 | 0.9925 | 1.4325 | 3.3679 | 3.5129 | 1.236 |
| 1 | (2, 2) | 0.2486 | 0.7366 | 0.9646 | 1.6130 | 3.5834 | 3.7109 | 1.530 |
| 0 | (3, 0) | 0.4675 | 0.9684 | 1.1921 | 1.6321 | 3.5675 | 3.6239 | 1.236 |
| 1 | (3, 0) | 0.4470 | 0.9349 | 1.1628 | 1.8110 | 3.7813 | 3.8329 | 1.529 |
| 0 | (3, 1) | 0.4675 | 0.9684 | 1.1921 | 1.6321 | 3.5675 | 3.6469 | 1.238 |
| 1 | (3, 1) | 0.4470 | 0.9349 | 1.1628 | 1.8110 | 3.7813 | 3.8523 | 1.531 |
| 0 | (3, 2) | 0.4675 | 0.9684 | 1.1921 | 1.6321 | 3.5675 | 3.7125 | 1.241 |
| 1 | (3, 2) | 0.4470 | 0.9349 | 1.1628 | 1.8110 | 3.7813 | 3.9087 | 1.534 |

## Functional check

At the middle of the table: the operating point is a finished read of '1', the first clock cycle reads a '0' and the second the measured '1'. Times in ns from the start of the transient, levels in V. dout must stay below 10 % of VDD in the read of '0', in the high times and at the end, and rise above 90 % in the read of '1'; both latch nodes of the sense amplifier must be above half VDD at each falling edge.

| Deck | Port | Clock falls | dout rises | Clock rises | dout falls | dout in the read of '0' | dout late in the high time | dout at the end | lowest latch node |
|---|---|---|---|---|---|---|---|---|---|
| check_ff_n40C_1v95_A | 0 | 17.1219 | 20.5628 | 23.1281 | 25.3242 | 0.026 | 0.000 | 0.012 | 1.262 |
| check_ff_n40C_1v95_A | 1 | 17.1219 | 20.7674 | 23.1281 | 25.3133 | 0.024 | 0.000 | 0.012 | 1.265 |
| check_ff_n40C_1v95_B | 0 | 17.1219 | 20.5618 | 23.1281 | 25.3401 | 0.027 | 0.000 | 0.012 | 1.262 |
| check_ff_n40C_1v95_B | 1 | 17.1219 | 20.7618 | 23.1281 | 25.3255 | 0.025 | 0.000 | 0.012 | 1.265 |
