# Input pin capacitance

Run e38df2ff7934. Charge drawn from each pin's source over a full swing, divided by the swing, with the clocks low; a bus takes its largest bit. Corners whose functional check failed have none.

## ss_100C_1v60

| Pin | Bits | Capacitance (pF) | Smallest bit (pF) | Largest bit |
|---|---|---|---|---|
| din0 | 32 | 0.00564 | 0.00563 | din0[7] |
| addr0 | 8 | 0.00564 | 0.00562 | addr0[1] |
| wmask0 | 4 | 0.00564 | 0.00563 | wmask0[2] |
| csb0 | 1 | 0.00562 | 0.00562 | csb0 |
| web0 | 1 | 0.00562 | 0.00562 | web0 |
| addr1 | 8 | 0.00564 | 0.00562 | addr1[1] |
| csb1 | 1 | 0.00562 | 0.00562 | csb1 |
| clk0 | 1 | 0.00296 | 0.00296 | clk0 |
| clk1 | 1 | 0.00297 | 0.00297 | clk1 |

## ff_n40C_1v95

| Pin | Bits | Capacitance (pF) | Smallest bit (pF) | Largest bit |
|---|---|---|---|---|
| din0 | 32 | 0.00576 | 0.00576 | din0[7] |
| addr0 | 8 | 0.00576 | 0.00575 | addr0[1] |
| wmask0 | 4 | 0.00576 | 0.00576 | wmask0[3] |
| csb0 | 1 | 0.00575 | 0.00575 | csb0 |
| web0 | 1 | 0.00575 | 0.00575 | web0 |
| addr1 | 8 | 0.00576 | 0.00575 | addr1[1] |
| csb1 | 1 | 0.00575 | 0.00575 | csb1 |
| clk0 | 1 | 0.00303 | 0.00303 | clk0 |
| clk1 | 1 | 0.00303 | 0.00303 | clk1 |

## ss_150C_1v60

| Pin | Bits | Capacitance (pF) | Smallest bit (pF) | Largest bit |
|---|---|---|---|---|
| din0 | 32 | 0.00578 | 0.00578 | din0[9] |
| addr0 | 8 | 0.00578 | 0.00577 | addr0[1] |
| wmask0 | 4 | 0.00578 | 0.00578 | wmask0[3] |
| csb0 | 1 | 0.00577 | 0.00577 | csb0 |
| web0 | 1 | 0.00577 | 0.00577 | web0 |
| addr1 | 8 | 0.00578 | 0.00577 | addr1[1] |
| csb1 | 1 | 0.00577 | 0.00577 | csb1 |
| clk0 | 1 | 0.00299 | 0.00299 | clk0 |
| clk1 | 1 | 0.00299 | 0.00299 | clk1 |

