# Whole macro read at ff_n40C_1v95

We simulate a read of the whole extracted macro at transistor level, as the reference that shares nothing with the replica's assembly. The netlist is Magic 8.3 revision 629's extraction of the flattened layout: the top cell of the kit's layout is flattened with its labels and extracted with C and coupling C and no R (/work/wt-flat/build/whole/whole_flat.spice, 127368 transistors and 372912 capacitors). It is bound to the shared model cards after their check against the kit's form. Each scenario is one ngspice 45 run in batch mode with one thread and KLU, at a largest step of 20 ps. Run ae4d741eafcd, made by `axle --corner ff_n40C_1v95 --workers 2 whole read --scenario A,B --from /work/wt-flat/build/whole`.

Every net of the bench is found by its label or by connectivity, never by the position name that Magic gives a node without a label. The storage nodes of each cell are the far ends of its access devices, which both ports must reach at the same row and column.

## Stimulus

- `clk0` and `clk1` are straight ramps at the pins with a 10-90 % time of 5 ps, 5.5 ns high and 6 ns low.
- The other input pins change 2 ns after the 50 % point of each rising edge. Both ports are selected and `web0` is high. `din0` and `wmask0` stay low.
- The words at addresses 128 and 132 (rows 64 and 66, column select 0) hold all ones, the words beside them on column select 1 (129 and 133) hold 55555555, so that column 30's neighbours store what the replica stores in them (column 29 a '1', column 31 a '0') and every odd bit meets the replica's aggressors, and every other word holds zeros, held by `.ic` on both storage nodes of all 8192 bit cells through the operating point.
- The operating point is taken with the clock low inside a finished read of the ones. The flops' slave latches hold the address read and the sense amplifiers' latches the ones, both by `.ic`, and a switch-level evaluation guides every other net by `.nodeset`. The clock then rises for a read of address 0, and the measured read of the ones follows, with the rising edge that ends it.
- Scenario A reads address 128 on both ports. In scenario B port 1 reads address 132.
- Every dout bit of both ports is loaded: 1.7225 fF on bits 0 to 7, 27.56 fF on bits 8 to 15, 6.89 fF on bits 16 to 23, 17.2 fF on bits 24 to 31.

## Figures

For each port and load we give the later read and the earlier return to zero of A and B, each the latest or earliest of the eight bits at that load, and the largest transitions. Times are in ns from the 50 % point of the clock edge. The scenario and bit that set each value are given in parentheses.

| port | load (fF) | read | return to zero | rise transition | fall transition |
|---|---|---|---|---|---|
| 0 | 1.7225 | 3.567 (A, bit 3) | 2.045 (A, bit 2) | 1.041 (B, bit 0) | 0.306 (A, bit 3) |
| 0 | 27.56 | 3.642 (A, bit 8) | 2.256 (A, bit 12) | 1.081 (B, bit 8) | 0.597 (A, bit 8) |
| 0 | 6.89 | 3.580 (A, bit 23) | 2.096 (A, bit 22) | 1.038 (B, bit 22) | 0.358 (B, bit 18) |
| 0 | 17.2 | 3.608 (A, bit 24) | 2.166 (A, bit 26) | 1.054 (B, bit 24) | 0.471 (A, bit 24) |
| 1 | 1.7225 | 3.685 (A, bit 1) | 1.987 (A, bit 4) | 1.216 (B, bit 0) | 0.238 (A, bit 1) |
| 1 | 27.56 | 3.753 (A, bit 9) | 2.212 (A, bit 8) | 1.231 (B, bit 8) | 0.534 (A, bit 15) |
| 1 | 6.89 | 3.698 (A, bit 21) | 2.043 (A, bit 20) | 1.208 (B, bit 18) | 0.294 (A, bit 21) |
| 1 | 17.2 | 3.724 (A, bit 25) | 2.133 (A, bit 24) | 1.212 (B, bit 24) | 0.417 (A, bit 31) |

The figures of every bit are in `tests/cases/whole/read_ff_n40C_1v95.txt`.

## Stage times

The first 50 % crossing of each net along the read path of bit 15 (column 30), in ns after the falling clock edge for the read and after the rising edge for the return to zero. The wordline is the row that the port reads. A net that stays on one side of 50 % through the window has none, and its least and greatest levels are given instead.

| window | net | port 0, A | port 0, B | port 1, A | port 1, B |
|---|---|---|---|---|---|
| read | `clk_buf` | 0.263 fall | 0.263 fall | 0.243 fall | 0.243 fall |
| read | `wl_en` | 0.763 rise | 0.763 rise | 0.728 rise | 0.728 rise |
| read | `wl` | 0.988 rise | 0.991 rise | 0.954 rise | 0.955 rise |
| read | `rbl_wl` | 0.979 rise | 0.979 rise | 0.952 rise | 0.952 rise |
| read | `rbl_bl` | 1.513 fall | 1.524 fall | 1.640 fall | 1.648 fall |
| read | `s_en` | 3.483 rise | 3.497 rise | 3.622 rise | 3.632 rise |
| read | `p_en_bar` | none (1.948 to 1.952 V) | none (1.948 to 1.952 V) | none (1.948 to 1.952 V) | none (1.948 to 1.952 V) |
| read | `bl` | none (1.393 to 1.925 V) | none (1.390 to 1.925 V) | none (1.442 to 1.830 V) | none (1.440 to 1.830 V) |
| read | `br` | 2.324 fall | 2.034 fall | 2.270 fall | 1.994 fall |
| read | `sa_bl` | none (1.126 to 1.846 V) | none (1.114 to 2.043 V) | none (1.125 to 2.011 V) | none (1.112 to 2.105 V) |
| read | `sa_br` | 2.504 fall | 2.224 fall | 2.437 fall | 2.173 fall |
| read | `latch` | none (1.135 to 1.950 V) | none (1.126 to 1.975 V) | none (1.133 to 1.950 V) | none (1.124 to 2.022 V) |
| read | `latch_bar` | 2.907 fall | 2.594 fall | 2.851 fall | 2.550 fall |
| read | `dout[15]` | 3.638 rise | 3.624 rise | 3.752 rise | 3.730 rise |
| return | `clk_buf` | 0.282 rise | 0.282 rise | 0.243 rise | 0.242 rise |
| return | `wl_en` | 0.784 fall | 0.784 fall | 0.727 fall | 0.727 fall |
| return | `wl` | 0.959 fall | 0.961 fall | 0.904 fall | 0.904 fall |
| return | `rbl_wl` | 0.951 fall | 0.951 fall | 0.898 fall | 0.898 fall |
| return | `rbl_bl` | 1.420 rise | 1.418 rise | 1.658 rise | 1.656 rise |
| return | `s_en` | 1.025 fall | 1.026 fall | 0.968 fall | 0.968 fall |
| return | `p_en_bar` | 0.694 fall | 0.694 fall | 0.635 fall | 0.635 fall |
| return | `bl` | none (1.389 to 1.911 V) | none (1.388 to 1.910 V) | none (1.439 to 1.898 V) | none (1.438 to 1.898 V) |
| return | `br` | 1.416 rise | 1.430 rise | 1.399 rise | 1.408 rise |
| return | `sa_bl` | none (1.796 to 1.981 V) | none (1.905 to 2.080 V) | none (1.890 to 2.016 V) | none (1.905 to 2.138 V) |
| return | `sa_br` | 1.430 rise | 1.444 rise | 1.413 rise | 1.423 rise |
| return | `latch` | none (1.881 to 1.981 V) | none (1.915 to 1.981 V) | none (1.903 to 1.986 V) | none (1.915 to 1.986 V) |
| return | `latch_bar` | 1.963 rise | 1.979 rise | 1.956 rise | 1.966 rise |
| return | `dout[15]` | 2.260 fall | 2.276 fall | 2.218 fall | 2.228 fall |

Levels at the two clock edges of the measured read, in V:

| net | edge | port 0, A | port 0, B | port 1, A | port 1, B |
|---|---|---|---|---|---|
| `bl` | falling | 1.923 | 1.923 | 1.829 | 1.829 |
| `bl` | rising | 1.393 | 1.390 | 1.442 | 1.440 |
| `br` | falling | 1.932 | 1.932 | 1.875 | 1.875 |
| `br` | rising | 0.018 | 0.002 | 0.019 | 0.003 |
| `sa_bl` | falling | 1.278 | 1.278 | 1.272 | 1.272 |
| `sa_bl` | rising | 1.801 | 2.027 | 1.966 | 2.088 |
| `sa_br` | falling | 1.994 | 1.994 | 1.991 | 1.991 |
| `sa_br` | rising | 0.018 | 0.002 | 0.020 | 0.003 |
| `latch` | falling | 1.278 | 1.278 | 1.271 | 1.271 |
| `latch` | rising | 1.950 | 1.950 | 1.950 | 1.950 |
| `latch_bar` | falling | 1.994 | 1.994 | 1.991 | 1.991 |
| `latch_bar` | rising | 0.000 | 0.000 | 0.000 | 0.000 |
| `p_en_bar` | falling | 1.950 | 1.950 | 1.950 | 1.950 |
| `p_en_bar` | rising | 1.950 | 1.950 | 1.950 | 1.950 |

The waveforms of these nets, with `clk` and `dout[15]` of both ports, from the measured falling edge to the end of the run, are written by ngspice's `wrdata` with one time column:

- scenario A: `build/whole/waves_ff_n40C_1v95_A.txt`
- scenario B: `build/whole/waves_ff_n40C_1v95_B.txt`

## Checks

- Scenario A: all 16567 held nets and the 64 dout pins were within 0.00 mV of their levels in ngspice's initial transient solution (the limit is 10 % of VDD). Every bit of both ports stayed below 10 % of VDD in the read of address 0 and rose above 90 % in the read of the ones.
- Scenario B: all 16567 held nets and the 64 dout pins were within 0.00 mV of their levels in ngspice's initial transient solution (the limit is 10 % of VDD). Every bit of both ports stayed below 10 % of VDD in the read of address 0 and rose above 90 % in the read of the ones.
- The switch-level decode of both scenarios selects the rows read on both ports and the select line of column 30. Any other wordline or select line high is an error before the deck runs.
- Every crossing that a read of '1' must make was found in its window and in its direction, on both ports. A crossing that is missing while the levels pass 50 % is an error.

## Costs

| scenario | set-up (s) | operating point (s) | transient (s) | time points | whole run (s) |
|---|---|---|---|---|---|
| A | 82 | 2885 | 2003 | 1538 | 4971 |
| B | 89 | 2829 | 2001 | 1537 | 4919 |

Both scenarios ran side by side. The measured read starts at 17.122 ns and the run ends at 28.131 ns.

