# Tables against the whole macro, ff_n40C_1v95

Run 31675510be2b. The written tables at the whole macro's clock transition against its transistor-level run (tests/cases/whole/read_ff_n40C_1v95.txt), as the library is used: at each port and load, the latest read of the bits and scenarios A and B at that load, the earliest return to zero and the largest transition. The limit is the larger of 5 % and 2 ps. Times in ns.

| Port | Arc | Load (fF) | Tables | Whole macro | Error | Limit | Error over limit |
|---|---|---|---|---|---|---|---|
| 0 | cell_rise | 1.7225 | 3.5739 | 3.5669 | 0.0070 | 0.1783 | 0.04 |
| 0 | rise_transition | 1.7225 | 1.0278 | 1.0408 | -0.0130 | 0.0520 | 0.25 |
| 0 | cell_fall | 1.7225 | 2.0733 | 2.0455 | 0.0278 | 0.1023 | 0.27 |
| 0 | fall_transition | 1.7225 | 0.3019 | 0.3060 | -0.0041 | 0.0153 | 0.27 |
| 0 | cell_rise | 6.8900 | 3.5888 | 3.5798 | 0.0090 | 0.1790 | 0.05 |
| 0 | rise_transition | 6.8900 | 1.0304 | 1.0385 | -0.0081 | 0.0519 | 0.16 |
| 0 | cell_fall | 6.8900 | 2.1192 | 2.0964 | 0.0228 | 0.1048 | 0.22 |
| 0 | fall_transition | 6.8900 | 0.3638 | 0.3578 | 0.0060 | 0.0179 | 0.34 |
| 0 | cell_rise | 17.2000 | 3.6202 | 3.6080 | 0.0122 | 0.1804 | 0.07 |
| 0 | rise_transition | 17.2000 | 1.0520 | 1.0536 | -0.0016 | 0.0527 | 0.03 |
| 0 | cell_fall | 17.2000 | 2.1989 | 2.1663 | 0.0326 | 0.1083 | 0.30 |
| 0 | fall_transition | 17.2000 | 0.4845 | 0.4712 | 0.0133 | 0.0236 | 0.56 |
| 0 | cell_rise | 27.5600 | 3.6518 | 3.6421 | 0.0097 | 0.1821 | 0.05 |
| 0 | rise_transition | 27.5600 | 1.0737 | 1.0809 | -0.0072 | 0.0540 | 0.13 |
| 0 | cell_fall | 27.5600 | 2.2790 | 2.2557 | 0.0233 | 0.1128 | 0.21 |
| 0 | fall_transition | 27.5600 | 0.6058 | 0.5973 | 0.0085 | 0.0299 | 0.28 |
| 1 | cell_rise | 1.7225 | 3.6969 | 3.6850 | 0.0119 | 0.1843 | 0.06 |
| 1 | rise_transition | 1.7225 | 1.2426 | 1.2159 | 0.0267 | 0.0608 | 0.44 |
| 1 | cell_fall | 1.7225 | 1.9713 | 1.9875 | -0.0162 | 0.0994 | 0.16 |
| 1 | fall_transition | 1.7225 | 0.2283 | 0.2385 | -0.0102 | 0.0119 | 0.86 |
| 1 | cell_rise | 6.8900 | 3.7104 | 3.6981 | 0.0123 | 0.1849 | 0.07 |
| 1 | rise_transition | 6.8900 | 1.2379 | 1.2078 | 0.0301 | 0.0604 | 0.50 |
| 1 | cell_fall | 6.8900 | 2.0232 | 2.0428 | -0.0196 | 0.1021 | 0.19 |
| 1 | fall_transition | 6.8900 | 0.2919 | 0.2939 | -0.0020 | 0.0147 | 0.14 |
| 1 | cell_rise | 17.2000 | 3.7377 | 3.7244 | 0.0133 | 0.1862 | 0.07 |
| 1 | rise_transition | 17.2000 | 1.2488 | 1.2120 | 0.0368 | 0.0606 | 0.61 |
| 1 | cell_fall | 17.2000 | 2.1061 | 2.1326 | -0.0265 | 0.1066 | 0.25 |
| 1 | fall_transition | 17.2000 | 0.4119 | 0.4174 | -0.0055 | 0.0209 | 0.26 |
| 1 | cell_rise | 27.5600 | 3.7650 | 3.7529 | 0.0121 | 0.1876 | 0.06 |
| 1 | rise_transition | 27.5600 | 1.2597 | 1.2307 | 0.0290 | 0.0615 | 0.47 |
| 1 | cell_fall | 27.5600 | 2.1894 | 2.2125 | -0.0231 | 0.1106 | 0.21 |
| 1 | fall_transition | 27.5600 | 0.5325 | 0.5336 | -0.0011 | 0.0267 | 0.04 |

## Input pins

The pin deck's capacitance of each bit against the whole macro's, within 5 %.

| Pin | Pin deck (fF) | Whole macro (fF) | Error | Error over limit |
|---|---|---|---|---|
| addr0[0] | 7.821 | 7.929 | -1.4 % | 0.27 |
| addr0[7] | 12.137 | 12.256 | -1.0 % | 0.19 |
| addr1[0] | 9.043 | 9.147 | -1.1 % | 0.23 |
| addr1[7] | 15.406 | 15.545 | -0.9 % | 0.18 |
| clk0 | 5.976 | 6.087 | -1.8 % | 0.37 |
| clk1 | 4.955 | 4.979 | -0.5 % | 0.10 |
| csb0 | 7.861 | 8.013 | -1.9 % | 0.38 |
| din0[15] | 8.002 | 8.131 | -1.6 % | 0.32 |
