# Kit median check at tt_025C_1v80

These results come from run `af1926a6a229`. Our read tables are compared with the shipped `sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C.lib` at the shipped index points, and ours are interpolated where the grids differ. The error of each entry is |ours - kit| / kit.

**Result: miss.** The pooled median error is 4720.39 % over 36 entries, against a limit of 10 %.

Note that the shipped tables come from the analytical delay model of OpenRAM, not from simulation, as the macro maintainers state in efabless/sky130_sram_macros_old issues 9 and 10. A miss is expected here.

## Compared tables

| Pin | Related pin | Timing type | Table | Entries | Median error (%) |
| --- | --- | --- | --- | ---: | ---: |
| dout0 | clk0 | falling_edge | cell_rise | 9 | 1273.87 |
| dout0 | clk0 | falling_edge | rise_transition | 9 | 25640.00 |
| dout1 | clk1 | falling_edge | cell_rise | 9 | 1338.38 |
| dout1 | clk1 | falling_edge | rise_transition | 9 | 33112.00 |
| pooled | | | | 36 | 4720.39 |

## Not compared

| Pin | Related pin | Timing type | Table | Written by | Reason |
| --- | --- | --- | --- | --- | --- |
| dout0 | clk0 | rising_edge | cell_fall | us | the shipped cell_fall of dout0 is on the falling_edge arc, ours on the rising_edge arc |
| dout0 | clk0 | rising_edge | fall_transition | us | the shipped fall_transition of dout0 is on the falling_edge arc, ours on the rising_edge arc |
| dout1 | clk1 | rising_edge | cell_fall | us | the shipped cell_fall of dout1 is on the falling_edge arc, ours on the rising_edge arc |
| dout1 | clk1 | rising_edge | fall_transition | us | the shipped fall_transition of dout1 is on the falling_edge arc, ours on the rising_edge arc |
| dout0 | clk0 | falling_edge | cell_fall | the kit | we write cell_fall on the rising_edge arc, because dout falls only after the next rising edge |
| dout0 | clk0 | falling_edge | fall_transition | the kit | we write fall_transition on the rising_edge arc, because dout falls only after the next rising edge |
| dout1 | clk1 | falling_edge | cell_fall | the kit | we write cell_fall on the rising_edge arc, because dout falls only after the next rising edge |
| dout1 | clk1 | falling_edge | fall_transition | the kit | we write fall_transition on the rising_edge arc, because dout falls only after the next rising edge |

## Error histogram

Each bin counts the entries from its lower edge up to, but not including, its upper edge.

```
        0 to 1 %     0
        1 to 2 %     0
        2 to 5 %     0
       5 to 10 %     0
      10 to 20 %     0
      20 to 50 %     0
     50 to 100 %     0
    100 to 200 %     0
 200 % and above    36 ####################################
```
