# Read arcs at ss_100C_1v60

Run cd7c7c6b98ab. Every entry is the judged value of scenarios A (shared pull-down) and B (quiet neighbours): the later for the read arc and its transition, the earlier for the return to zero and its transition. Times in ns.

| Port | Clock transition index | Load index | Arc | A | B | Judged | Pick |
|---|---|---|---|---|---|---|---|
| 0 | 0 | 0 | cell_rise | 8.1620 | 7.1436 | 8.1620 | A |
| 0 | 0 | 0 | rise_transition | 0.1532 | 1.4467 | 1.4467 | B |
| 0 | 0 | 0 | cell_fall | 5.7857 | 5.8296 | 5.7857 | A |
| 0 | 0 | 0 | fall_transition | 1.0565 | 1.0556 | 1.0556 | B |
| 1 | 0 | 0 | cell_rise | 8.3314 | 7.0945 | 8.3314 | A |
| 1 | 0 | 0 | rise_transition | 1.2039 | 1.1508 | 1.2039 | A |
| 1 | 0 | 0 | cell_fall | 5.7261 | 5.7653 | 5.7261 | A |
| 1 | 0 | 0 | fall_transition | 1.0489 | 1.0488 | 1.0488 | B |
| 0 | 0 | 1 | cell_rise | 8.2173 | 7.4770 | 8.2173 | A |
| 0 | 0 | 1 | rise_transition | 0.1973 | 1.4180 | 1.4180 | B |
| 0 | 0 | 1 | cell_fall | 6.0865 | 6.1307 | 6.0865 | A |
| 0 | 0 | 1 | fall_transition | 1.4436 | 1.4434 | 1.4434 | B |
| 1 | 0 | 1 | cell_rise | 8.9370 | 7.4133 | 8.9370 | A |
| 1 | 0 | 1 | rise_transition | 1.1808 | 1.6704 | 1.6704 | B |
| 1 | 0 | 1 | cell_fall | 6.0251 | 6.0641 | 6.0251 | A |
| 1 | 0 | 1 | fall_transition | 1.4333 | 1.4332 | 1.4332 | B |
| 0 | 0 | 2 | cell_rise | 8.3469 | 8.1335 | 8.3469 | A |
| 0 | 0 | 2 | rise_transition | 0.3995 | 1.3942 | 1.3942 | B |
| 0 | 0 | 2 | cell_fall | 6.9782 | 7.0228 | 6.9782 | A |
| 0 | 0 | 2 | fall_transition | 2.7357 | 2.7364 | 2.7357 | A |
| 1 | 0 | 2 | cell_rise | 9.0625 | 8.4385 | 9.0625 | A |
| 1 | 0 | 2 | rise_transition | 1.1628 | 2.2543 | 2.2543 | B |
| 1 | 0 | 2 | cell_fall | 6.9122 | 6.9513 | 6.9122 | A |
| 1 | 0 | 2 | fall_transition | 2.7009 | 2.7009 | 2.7009 | A |
| 0 | 1 | 0 | cell_rise | 8.1631 | 7.1445 | 8.1631 | A |
| 0 | 1 | 0 | rise_transition | 0.1536 | 1.4468 | 1.4468 | B |
| 0 | 1 | 0 | cell_fall | 5.7865 | 5.8304 | 5.7865 | A |
| 0 | 1 | 0 | fall_transition | 1.0565 | 1.0556 | 1.0556 | B |
| 1 | 1 | 0 | cell_rise | 8.3323 | 7.0955 | 8.3323 | A |
| 1 | 1 | 0 | rise_transition | 1.2040 | 1.1508 | 1.2040 | A |
| 1 | 1 | 0 | cell_fall | 5.7268 | 5.7659 | 5.7268 | A |
| 1 | 1 | 0 | fall_transition | 1.0489 | 1.0489 | 1.0489 | A |
| 0 | 1 | 1 | cell_rise | 8.2182 | 7.4779 | 8.2182 | A |
| 0 | 1 | 1 | rise_transition | 0.1970 | 1.4179 | 1.4179 | B |
| 0 | 1 | 1 | cell_fall | 6.0874 | 6.1315 | 6.0874 | A |
| 0 | 1 | 1 | fall_transition | 1.4436 | 1.4434 | 1.4434 | B |
| 1 | 1 | 1 | cell_rise | 8.9379 | 7.4143 | 8.9379 | A |
| 1 | 1 | 1 | rise_transition | 1.1809 | 1.6704 | 1.6704 | B |
| 1 | 1 | 1 | cell_fall | 6.0258 | 6.0648 | 6.0258 | A |
| 1 | 1 | 1 | fall_transition | 1.4333 | 1.4332 | 1.4332 | B |
| 0 | 1 | 2 | cell_rise | 8.3478 | 8.1342 | 8.3478 | A |
| 0 | 1 | 2 | rise_transition | 0.3996 | 1.3940 | 1.3940 | B |
| 0 | 1 | 2 | cell_fall | 6.9790 | 7.0236 | 6.9790 | A |
| 0 | 1 | 2 | fall_transition | 2.7356 | 2.7364 | 2.7356 | A |
| 1 | 1 | 2 | cell_rise | 9.0635 | 8.4394 | 9.0635 | A |
| 1 | 1 | 2 | rise_transition | 1.1628 | 2.2542 | 2.2542 | B |
| 1 | 1 | 2 | cell_fall | 6.9129 | 6.9519 | 6.9129 | A |
| 1 | 1 | 2 | fall_transition | 2.7009 | 2.7009 | 2.7009 | A |
| 0 | 2 | 0 | cell_rise | 8.1718 | 7.1535 | 8.1718 | A |
| 0 | 2 | 0 | rise_transition | 0.1537 | 1.4472 | 1.4472 | B |
| 0 | 2 | 0 | cell_fall | 5.7957 | 5.8391 | 5.7957 | A |
| 0 | 2 | 0 | fall_transition | 1.0563 | 1.0556 | 1.0556 | B |
| 1 | 2 | 0 | cell_rise | 8.3419 | 7.1050 | 8.3419 | A |
| 1 | 2 | 0 | rise_transition | 1.2042 | 1.1508 | 1.2042 | A |
| 1 | 2 | 0 | cell_fall | 5.7367 | 5.7756 | 5.7367 | A |
| 1 | 2 | 0 | fall_transition | 1.0490 | 1.0489 | 1.0489 | B |
| 0 | 2 | 1 | cell_rise | 8.2270 | 7.4869 | 8.2270 | A |
| 0 | 2 | 1 | rise_transition | 0.1971 | 1.4182 | 1.4182 | B |
| 0 | 2 | 1 | cell_fall | 6.0965 | 6.1403 | 6.0965 | A |
| 0 | 2 | 1 | fall_transition | 1.4434 | 1.4434 | 1.4434 | B |
| 1 | 2 | 1 | cell_rise | 8.9475 | 7.4238 | 8.9475 | A |
| 1 | 2 | 1 | rise_transition | 1.1812 | 1.6704 | 1.6704 | B |
| 1 | 2 | 1 | cell_fall | 6.0358 | 6.0744 | 6.0358 | A |
| 1 | 2 | 1 | fall_transition | 1.4332 | 1.4331 | 1.4331 | B |
| 0 | 2 | 2 | cell_rise | 8.3566 | 8.1435 | 8.3566 | A |
| 0 | 2 | 2 | rise_transition | 0.3997 | 1.3941 | 1.3941 | B |
| 0 | 2 | 2 | cell_fall | 6.9882 | 7.0324 | 6.9882 | A |
| 0 | 2 | 2 | fall_transition | 2.7361 | 2.7367 | 2.7361 | A |
| 1 | 2 | 2 | cell_rise | 9.0732 | 8.4490 | 9.0732 | A |
| 1 | 2 | 2 | rise_transition | 1.1629 | 2.2544 | 2.2544 | B |
| 1 | 2 | 2 | cell_fall | 6.9228 | 6.9615 | 6.9228 | A |
| 1 | 2 | 2 | fall_transition | 2.7013 | 2.7013 | 2.7013 | A |

## Stages of scenario A

From the falling clock edge (50 %) to each stage's 50 % crossing, in ns, and the split between the sense amplifier inputs when s_en crosses 50 %, in V.

| Port | Point | clk_buf | wl_en | wordline | rbl_bl | s_en | dout | split |
|---|---|---|---|---|---|---|---|---|
| 0 | (0, 0) | 0.5299 | 1.5456 | 1.9961 | 3.4259 | 7.8318 | 8.1620 | 0.282 |
| 1 | (0, 0) | 0.4973 | 1.4802 | 1.9348 | 4.2662 | 8.7673 | 8.3314 | 0.838 |
| 0 | (0, 1) | 0.5299 | 1.5456 | 1.9961 | 3.4259 | 7.8318 | 8.2173 | 0.282 |
| 1 | (0, 1) | 0.4973 | 1.4802 | 1.9348 | 4.2662 | 8.7673 | 8.9370 | 0.842 |
| 0 | (0, 2) | 0.5299 | 1.5456 | 1.9961 | 3.4259 | 7.8318 | 8.3469 | 0.282 |
| 1 | (0, 2) | 0.4973 | 1.4802 | 1.9348 | 4.2662 | 8.7673 | 9.0625 | 0.846 |
| 0 | (1, 0) | 0.5309 | 1.5464 | 1.9971 | 3.4268 | 7.8326 | 8.1631 | 0.282 |
| 1 | (1, 0) | 0.4983 | 1.4812 | 1.9358 | 4.2672 | 8.7683 | 8.3323 | 0.838 |
| 0 | (1, 1) | 0.5309 | 1.5464 | 1.9971 | 3.4268 | 7.8326 | 8.2182 | 0.282 |
| 1 | (1, 1) | 0.4983 | 1.4812 | 1.9358 | 4.2672 | 8.7683 | 8.9379 | 0.843 |
| 0 | (1, 2) | 0.5309 | 1.5464 | 1.9971 | 3.4268 | 7.8326 | 8.3478 | 0.282 |
| 1 | (1, 2) | 0.4983 | 1.4812 | 1.9358 | 4.2672 | 8.7683 | 9.0635 | 0.846 |
| 0 | (2, 0) | 0.5402 | 1.5555 | 2.0063 | 3.4360 | 7.8418 | 8.1718 | 0.282 |
| 1 | (2, 0) | 0.5071 | 1.4910 | 1.9455 | 4.2770 | 8.7780 | 8.3419 | 0.838 |
| 0 | (2, 1) | 0.5402 | 1.5555 | 2.0063 | 3.4360 | 7.8418 | 8.2270 | 0.282 |
| 1 | (2, 1) | 0.5071 | 1.4910 | 1.9455 | 4.2770 | 8.7780 | 8.9475 | 0.843 |
| 0 | (2, 2) | 0.5402 | 1.5555 | 2.0063 | 3.4360 | 7.8418 | 8.3566 | 0.283 |
| 1 | (2, 2) | 0.5071 | 1.4910 | 1.9455 | 4.2770 | 8.7780 | 9.0732 | 0.846 |

## Functional check

At the middle of the table: the operating point is a finished read of '1', the first clock cycle reads a '0' and the second the measured '1'. Times in ns from the start of the transient, levels in V. dout must stay below 10 % of VDD in the read of '0', in the high times and at the end, and rise above 90 % in the read of '1'; both latch nodes of the sense amplifier must be above half VDD at each falling edge.

| Deck | Port | Clock falls | dout rises | Clock rises | dout falls | dout in the read of '0' | dout late in the high time | dout at the end | lowest latch node |
|---|---|---|---|---|---|---|---|---|---|
| check_ss_100C_1v60_A | 0 | 56.1219 | 64.3401 | 72.1281 | 78.2155 | 0.032 | 0.000 | 0.029 | 1.018 |
| check_ss_100C_1v60_A | 1 | 56.1219 | 65.0598 | 72.1281 | 78.1539 | 0.072 | 0.000 | 0.028 | 1.021 |
| check_ss_100C_1v60_B | 0 | 56.1219 | 63.5998 | 72.1281 | 78.2596 | 0.034 | 0.000 | 0.029 | 1.018 |
| check_ss_100C_1v60_B | 1 | 56.1219 | 63.5362 | 72.1281 | 78.1929 | 0.032 | 0.000 | 0.028 | 1.021 |
