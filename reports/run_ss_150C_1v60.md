# Read arcs at ss_150C_1v60

Run e38df2ff7934. Every entry is the judged value of scenarios A (shared pull-down) and B (quiet neighbours): the later for the read arc and its transition, the earlier for the return to zero and its transition. Times in ns.

ss_150C_1v60 lies outside the -40 to 125 C range of the device models: extrapolated.

| Port | Clock transition index | Load index | Arc | A | B | Judged | Pick |
|---|---|---|---|---|---|---|---|
| 0 | 0 | 0 | cell_rise | 8.1095 | 6.9085 | 8.1095 | A |
| 0 | 0 | 0 | rise_transition | 0.1260 | 0.5910 | 0.5910 | B |
| 0 | 0 | 0 | cell_fall | 4.4410 | 4.4980 | 4.4410 | A |
| 0 | 0 | 0 | fall_transition | 1.0550 | 1.0550 | 1.0550 | B |
| 1 | 0 | 0 | cell_rise | 8.1815 | 6.8675 | 8.1815 | A |
| 1 | 0 | 0 | rise_transition | 1.0600 | 0.5860 | 1.0600 | A |
| 1 | 0 | 0 | cell_fall | 4.3760 | 4.4220 | 4.3760 | A |
| 1 | 0 | 0 | fall_transition | 1.0380 | 1.0380 | 1.0380 | A |
| 0 | 0 | 1 | cell_rise | 8.1605 | 7.1045 | 8.1605 | A |
| 0 | 0 | 1 | rise_transition | 0.1790 | 0.9700 | 0.9700 | B |
| 0 | 0 | 1 | cell_fall | 4.7010 | 4.7570 | 4.7010 | A |
| 0 | 0 | 1 | fall_transition | 1.3790 | 1.3790 | 1.3790 | A |
| 1 | 0 | 1 | cell_rise | 8.4195 | 7.0645 | 8.4195 | A |
| 1 | 0 | 1 | rise_transition | 1.0680 | 0.8950 | 1.0680 | A |
| 1 | 0 | 1 | cell_fall | 4.6340 | 4.6790 | 4.6340 | A |
| 1 | 0 | 1 | fall_transition | 1.3610 | 1.3600 | 1.3600 | B |
| 0 | 0 | 2 | cell_rise | 8.2845 | 7.9445 | 8.2845 | A |
| 0 | 0 | 2 | rise_transition | 0.3850 | 1.4410 | 1.4410 | B |
| 0 | 0 | 2 | cell_fall | 5.4750 | 5.5320 | 5.4750 | A |
| 0 | 0 | 2 | fall_transition | 2.4940 | 2.4940 | 2.4940 | A |
| 1 | 0 | 2 | cell_rise | 8.9845 | 7.6925 | 8.9845 | A |
| 1 | 0 | 2 | rise_transition | 1.1400 | 1.8850 | 1.8850 | B |
| 1 | 0 | 2 | cell_fall | 5.4010 | 5.4470 | 5.4010 | A |
| 1 | 0 | 2 | fall_transition | 2.4690 | 2.4680 | 2.4680 | B |
| 0 | 1 | 0 | cell_rise | 8.1111 | 6.9091 | 8.1111 | A |
| 0 | 1 | 0 | rise_transition | 0.1250 | 0.5900 | 0.5900 | B |
| 0 | 1 | 0 | cell_fall | 4.4419 | 4.4989 | 4.4419 | A |
| 0 | 1 | 0 | fall_transition | 1.0560 | 1.0550 | 1.0550 | B |
| 1 | 1 | 0 | cell_rise | 8.1831 | 6.8681 | 8.1831 | A |
| 1 | 1 | 0 | rise_transition | 1.0600 | 0.5870 | 1.0600 | A |
| 1 | 1 | 0 | cell_fall | 4.3769 | 4.4229 | 4.3769 | A |
| 1 | 1 | 0 | fall_transition | 1.0380 | 1.0380 | 1.0380 | A |
| 0 | 1 | 1 | cell_rise | 8.1611 | 7.1061 | 8.1611 | A |
| 0 | 1 | 1 | rise_transition | 0.1790 | 0.9710 | 0.9710 | B |
| 0 | 1 | 1 | cell_fall | 4.7009 | 4.7579 | 4.7009 | A |
| 0 | 1 | 1 | fall_transition | 1.3790 | 1.3790 | 1.3790 | A |
| 1 | 1 | 1 | cell_rise | 8.4211 | 7.0661 | 8.4211 | A |
| 1 | 1 | 1 | rise_transition | 1.0680 | 0.8950 | 1.0680 | A |
| 1 | 1 | 1 | cell_fall | 4.6339 | 4.6799 | 4.6339 | A |
| 1 | 1 | 1 | fall_transition | 1.3610 | 1.3610 | 1.3610 | B |
| 0 | 1 | 2 | cell_rise | 8.2851 | 7.9451 | 8.2851 | A |
| 0 | 1 | 2 | rise_transition | 0.3850 | 1.4410 | 1.4410 | B |
| 0 | 1 | 2 | cell_fall | 5.4759 | 5.5329 | 5.4759 | A |
| 0 | 1 | 2 | fall_transition | 2.4940 | 2.4940 | 2.4940 | A |
| 1 | 1 | 2 | cell_rise | 8.9861 | 7.6931 | 8.9861 | A |
| 1 | 1 | 2 | rise_transition | 1.1390 | 1.8860 | 1.8860 | B |
| 1 | 1 | 2 | cell_fall | 5.4019 | 5.4469 | 5.4019 | A |
| 1 | 1 | 2 | fall_transition | 2.4690 | 2.4690 | 2.4690 | A |
| 0 | 2 | 0 | cell_rise | 8.1190 | 6.9170 | 8.1190 | A |
| 0 | 2 | 0 | rise_transition | 0.1260 | 0.5900 | 0.5900 | B |
| 0 | 2 | 0 | cell_fall | 4.4500 | 4.5070 | 4.4500 | A |
| 0 | 2 | 0 | fall_transition | 1.0560 | 1.0550 | 1.0550 | B |
| 1 | 2 | 0 | cell_rise | 8.1920 | 6.8780 | 8.1920 | A |
| 1 | 2 | 0 | rise_transition | 1.0600 | 0.5870 | 1.0600 | A |
| 1 | 2 | 0 | cell_fall | 4.3860 | 4.4310 | 4.3860 | A |
| 1 | 2 | 0 | fall_transition | 1.0380 | 1.0380 | 1.0380 | A |
| 0 | 2 | 1 | cell_rise | 8.1690 | 7.1140 | 8.1690 | A |
| 0 | 2 | 1 | rise_transition | 0.1780 | 0.9710 | 0.9710 | B |
| 0 | 2 | 1 | cell_fall | 4.7100 | 4.7660 | 4.7100 | A |
| 0 | 2 | 1 | fall_transition | 1.3790 | 1.3790 | 1.3790 | A |
| 1 | 2 | 1 | cell_rise | 8.4300 | 7.0750 | 8.4300 | A |
| 1 | 2 | 1 | rise_transition | 1.0680 | 0.8950 | 1.0680 | A |
| 1 | 2 | 1 | cell_fall | 4.6430 | 4.6880 | 4.6430 | A |
| 1 | 2 | 1 | fall_transition | 1.3610 | 1.3600 | 1.3600 | B |
| 0 | 2 | 2 | cell_rise | 8.2940 | 7.9540 | 8.2940 | A |
| 0 | 2 | 2 | rise_transition | 0.3850 | 1.4410 | 1.4410 | B |
| 0 | 2 | 2 | cell_fall | 5.4840 | 5.5410 | 5.4840 | A |
| 0 | 2 | 2 | fall_transition | 2.4950 | 2.4940 | 2.4940 | B |
| 1 | 2 | 2 | cell_rise | 8.9950 | 7.7020 | 8.9950 | A |
| 1 | 2 | 2 | rise_transition | 1.1400 | 1.8850 | 1.8850 | B |
| 1 | 2 | 2 | cell_fall | 5.4110 | 5.4560 | 5.4110 | A |
| 1 | 2 | 2 | fall_transition | 2.4690 | 2.4690 | 2.4690 | A |
| 0 | 3 | 0 | cell_rise | 8.1964 | 6.9944 | 8.1964 | A |
| 0 | 3 | 0 | rise_transition | 0.1250 | 0.5900 | 0.5900 | B |
| 0 | 3 | 0 | cell_fall | 4.5906 | 4.6396 | 4.5906 | A |
| 0 | 3 | 0 | fall_transition | 1.0550 | 1.0550 | 1.0550 | A |
| 1 | 3 | 0 | cell_rise | 8.2664 | 6.9534 | 8.2664 | A |
| 1 | 3 | 0 | rise_transition | 1.0620 | 0.5870 | 1.0620 | A |
| 1 | 3 | 0 | cell_fall | 4.5276 | 4.5646 | 4.5276 | A |
| 1 | 3 | 0 | fall_transition | 1.0380 | 1.0380 | 1.0380 | A |
| 0 | 3 | 1 | cell_rise | 8.2464 | 7.1914 | 8.2464 | A |
| 0 | 3 | 1 | rise_transition | 0.1780 | 0.9700 | 0.9700 | B |
| 0 | 3 | 1 | cell_fall | 4.8496 | 4.8996 | 4.8496 | A |
| 0 | 3 | 1 | fall_transition | 1.3790 | 1.3790 | 1.3790 | A |
| 1 | 3 | 1 | cell_rise | 8.5034 | 7.1514 | 8.5034 | A |
| 1 | 3 | 1 | rise_transition | 1.0700 | 0.8950 | 1.0700 | A |
| 1 | 3 | 1 | cell_fall | 4.7846 | 4.8226 | 4.7846 | A |
| 1 | 3 | 1 | fall_transition | 1.3600 | 1.3610 | 1.3600 | A |
| 0 | 3 | 2 | cell_rise | 8.3714 | 8.0304 | 8.3714 | A |
| 0 | 3 | 2 | rise_transition | 0.3850 | 1.4410 | 1.4410 | B |
| 0 | 3 | 2 | cell_fall | 5.6246 | 5.6736 | 5.6246 | A |
| 0 | 3 | 2 | fall_transition | 2.4940 | 2.4940 | 2.4940 | A |
| 1 | 3 | 2 | cell_rise | 9.0714 | 7.7784 | 9.0714 | A |
| 1 | 3 | 2 | rise_transition | 1.1420 | 1.8850 | 1.8850 | B |
| 1 | 3 | 2 | cell_fall | 5.5526 | 5.5896 | 5.5526 | A |
| 1 | 3 | 2 | fall_transition | 2.4690 | 2.4690 | 2.4690 | A |
| 0 | 4 | 0 | cell_rise | 8.0900 | 6.8880 | 8.0900 | A |
| 0 | 4 | 0 | rise_transition | 0.1250 | 0.5900 | 0.5900 | B |
| 0 | 4 | 0 | cell_fall | 5.4220 | 5.4440 | 5.4220 | A |
| 0 | 4 | 0 | fall_transition | 1.0560 | 1.0550 | 1.0550 | B |
| 1 | 4 | 0 | cell_rise | 8.1480 | 6.8450 | 8.1480 | A |
| 1 | 4 | 0 | rise_transition | 1.0750 | 0.5860 | 1.0750 | A |
| 1 | 4 | 0 | cell_fall | 5.3640 | 5.3710 | 5.3640 | A |
| 1 | 4 | 0 | fall_transition | 1.0390 | 1.0390 | 1.0390 | A |
| 0 | 4 | 1 | cell_rise | 8.1400 | 7.0850 | 8.1400 | A |
| 0 | 4 | 1 | rise_transition | 0.1780 | 0.9640 | 0.9640 | B |
| 0 | 4 | 1 | cell_fall | 5.6820 | 5.7030 | 5.6820 | A |
| 0 | 4 | 1 | fall_transition | 1.3800 | 1.3790 | 1.3790 | B |
| 1 | 4 | 1 | cell_rise | 8.3820 | 7.0420 | 8.3820 | A |
| 1 | 4 | 1 | rise_transition | 1.0830 | 0.8950 | 1.0830 | A |
| 1 | 4 | 1 | cell_fall | 5.6220 | 5.6290 | 5.6220 | A |
| 1 | 4 | 1 | fall_transition | 1.3610 | 1.3610 | 1.3610 | A |
| 0 | 4 | 2 | cell_rise | 8.2640 | 7.9190 | 8.2640 | A |
| 0 | 4 | 2 | rise_transition | 0.3850 | 1.4440 | 1.4440 | B |
| 0 | 4 | 2 | cell_fall | 6.4560 | 6.4780 | 6.4560 | A |
| 0 | 4 | 2 | fall_transition | 2.4950 | 2.4940 | 2.4940 | B |
| 1 | 4 | 2 | cell_rise | 8.9670 | 7.6700 | 8.9670 | A |
| 1 | 4 | 2 | rise_transition | 1.1550 | 1.8800 | 1.8800 | B |
| 1 | 4 | 2 | cell_fall | 6.3890 | 6.3960 | 6.3890 | A |
| 1 | 4 | 2 | fall_transition | 2.4690 | 2.4690 | 2.4690 | A |

## Between the added clock transitions

The clock-transition index adds 0.447 and 5 ns to the kit's, up to 5 ns, the largest clock transition of the flops of sky130_fd_sc_hd__ss_100C_1v60.lib. At the middle of each added interval, at the middle load, the judged value of scenarios A and B is simulated and set against the table's bilinear interpolation; the limit is the larger of 5 % and 2 ps. Times in ns.

| Port | Clock transition | Load (pF) | Arc | Table | Simulated | Error | Limit | |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.2435 | 0.00689 | cell_rise | 8.2077 | 8.2187 | 0.0110 | 0.4109 | within |
| 0 | 0.2435 | 0.00689 | rise_transition | 0.9705 | 0.9700 | 0.0005 | 0.0485 | within |
| 0 | 0.2435 | 0.00689 | cell_fall | 4.7798 | 4.7813 | 0.0015 | 0.2391 | within |
| 0 | 0.2435 | 0.00689 | fall_transition | 1.3790 | 1.3790 | 0.0000 | 0.0690 | within |
| 1 | 0.2435 | 0.00689 | cell_rise | 8.4667 | 8.4777 | 0.0110 | 0.4239 | within |
| 1 | 0.2435 | 0.00689 | rise_transition | 1.0690 | 1.0690 | 0.0000 | 0.0534 | within |
| 1 | 0.2435 | 0.00689 | cell_fall | 4.7138 | 4.7163 | 0.0025 | 0.2358 | within |
| 1 | 0.2435 | 0.00689 | fall_transition | 1.3600 | 1.3610 | 0.0010 | 0.0680 | within |
| 0 | 2.7235 | 0.00689 | cell_rise | 8.1932 | 8.2477 | 0.0545 | 0.4124 | within |
| 0 | 2.7235 | 0.00689 | rise_transition | 0.9670 | 0.9670 | 0.0000 | 0.0484 | within |
| 0 | 2.7235 | 0.00689 | cell_fall | 5.2658 | 5.3273 | 0.0615 | 0.2664 | within |
| 0 | 2.7235 | 0.00689 | fall_transition | 1.3790 | 1.3790 | 0.0000 | 0.0690 | within |
| 1 | 2.7235 | 0.00689 | cell_rise | 8.4427 | 8.4947 | 0.0520 | 0.4247 | within |
| 1 | 2.7235 | 0.00689 | rise_transition | 1.0765 | 1.0780 | 0.0015 | 0.0539 | within |
| 1 | 2.7235 | 0.00689 | cell_fall | 5.2033 | 5.2663 | 0.0630 | 0.2633 | within |
| 1 | 2.7235 | 0.00689 | fall_transition | 1.3605 | 1.3600 | 0.0005 | 0.0680 | within |

## Stages of scenario A

From the falling clock edge (50 %) to each stage's 50 % crossing, in ns, and the split between the sense amplifier inputs when s_en crosses 50 %, in V.

| Port | Point | clk_buf | wl_en | wordline | rbl_bl | s_en | dout | split |
|---|---|---|---|---|---|---|---|---|
| 0 | (0, 0) | 0.5315 | 1.5485 | 2.0025 | 3.5125 | 7.8425 | 8.1095 | 0.315 |
| 1 | (0, 0) | 0.4965 | 1.4825 | 1.9405 | 4.4125 | 8.7445 | 8.1815 | 0.945 |
| 0 | (0, 1) | 0.5315 | 1.5485 | 2.0025 | 3.5125 | 7.8425 | 8.1605 | 0.315 |
| 1 | (0, 1) | 0.4965 | 1.4825 | 1.9405 | 4.4125 | 8.7445 | 8.4195 | 0.948 |
| 0 | (0, 2) | 0.5315 | 1.5485 | 2.0025 | 3.5125 | 7.8425 | 8.2845 | 0.315 |
| 1 | (0, 2) | 0.4965 | 1.4825 | 1.9405 | 4.4125 | 8.7445 | 8.9845 | 0.950 |
| 0 | (1, 0) | 0.5321 | 1.5491 | 2.0031 | 3.5131 | 7.8431 | 8.1111 | 0.315 |
| 1 | (1, 0) | 0.4971 | 1.4841 | 1.9421 | 4.4141 | 8.7451 | 8.1831 | 0.945 |
| 0 | (1, 1) | 0.5321 | 1.5491 | 2.0031 | 3.5131 | 7.8431 | 8.1611 | 0.315 |
| 1 | (1, 1) | 0.4971 | 1.4841 | 1.9421 | 4.4141 | 8.7451 | 8.4211 | 0.948 |
| 0 | (1, 2) | 0.5321 | 1.5491 | 2.0031 | 3.5131 | 7.8431 | 8.2851 | 0.315 |
| 1 | (1, 2) | 0.4971 | 1.4841 | 1.9421 | 4.4141 | 8.7451 | 8.9861 | 0.950 |
| 0 | (2, 0) | 0.5400 | 1.5570 | 2.0110 | 3.5220 | 7.8510 | 8.1190 | 0.315 |
| 1 | (2, 0) | 0.5060 | 1.4930 | 1.9510 | 4.4230 | 8.7540 | 8.1920 | 0.946 |
| 0 | (2, 1) | 0.5400 | 1.5570 | 2.0110 | 3.5220 | 7.8510 | 8.1690 | 0.315 |
| 1 | (2, 1) | 0.5060 | 1.4930 | 1.9510 | 4.4230 | 8.7540 | 8.4300 | 0.948 |
| 0 | (2, 2) | 0.5400 | 1.5570 | 2.0110 | 3.5220 | 7.8510 | 8.2940 | 0.315 |
| 1 | (2, 2) | 0.5060 | 1.4930 | 1.9510 | 4.4230 | 8.7540 | 8.9950 | 0.950 |
| 0 | (3, 0) | 0.6184 | 1.6354 | 2.0894 | 3.5994 | 7.9294 | 8.1964 | 0.316 |
| 1 | (3, 0) | 0.5834 | 1.5704 | 2.0284 | 4.5004 | 8.8324 | 8.2664 | 0.947 |
| 0 | (3, 1) | 0.6184 | 1.6354 | 2.0894 | 3.5994 | 7.9294 | 8.2464 | 0.316 |
| 1 | (3, 1) | 0.5834 | 1.5704 | 2.0284 | 4.5004 | 8.8324 | 8.5034 | 0.949 |
| 0 | (3, 2) | 0.6184 | 1.6354 | 2.0894 | 3.5994 | 7.9294 | 8.3714 | 0.316 |
| 1 | (3, 2) | 0.5834 | 1.5704 | 2.0284 | 4.5004 | 8.8324 | 9.0714 | 0.951 |
| 0 | (4, 0) | 0.5170 | 1.5340 | 1.9880 | 3.4980 | 7.8270 | 8.0900 | 0.323 |
| 1 | (4, 0) | 0.4820 | 1.4700 | 1.9270 | 4.3980 | 8.7300 | 8.1480 | 0.953 |
| 0 | (4, 1) | 0.5170 | 1.5340 | 1.9880 | 3.4980 | 7.8270 | 8.1400 | 0.323 |
| 1 | (4, 1) | 0.4820 | 1.4700 | 1.9270 | 4.3980 | 8.7300 | 8.3820 | 0.956 |
| 0 | (4, 2) | 0.5170 | 1.5340 | 1.9880 | 3.4980 | 7.8270 | 8.2640 | 0.323 |
| 1 | (4, 2) | 0.4820 | 1.4700 | 1.9270 | 4.3980 | 8.7300 | 8.9670 | 0.957 |

## Functional check

At the middle of the table: the operating point is a finished read of '1', the first clock cycle reads a '0' and the second the measured '1'. Times in ns from the start of the transient, levels in V. dout must stay below 10 % of VDD in the read of '0', in the high times and at the end, and rise above 90 % in the read of '1'; both latch nodes of the sense amplifier must be above half VDD at each falling edge.

| Deck | Port | Clock falls | dout rises | Clock rises | dout falls | dout in the read of '0' | dout late in the high time | dout at the end | lowest latch node |
|---|---|---|---|---|---|---|---|---|---|
| check_ss_150C_1v60_A | 0 | 128.1219 | 136.2830 | 144.1281 | 148.8290 | 0.024 | 0.000 | 0.039 | 1.120 |
| check_ss_150C_1v60_A | 1 | 128.1219 | 136.5430 | 144.1281 | 148.7620 | 0.030 | 0.000 | 0.038 | 1.123 |
| check_ss_150C_1v60_B | 0 | 128.1219 | 135.2280 | 144.1281 | 148.8860 | 0.024 | 0.000 | 0.040 | 1.120 |
| check_ss_150C_1v60_B | 1 | 128.1219 | 135.1880 | 144.1281 | 148.8080 | 0.023 | 0.000 | 0.038 | 1.123 |
