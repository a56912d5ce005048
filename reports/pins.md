# Input pin capacitance

Run 5e2a97480b3e. Charge drawn from each pin's source over a full swing, divided by the swing, with the clocks low; a bus takes its largest bit. Corners whose functional check failed have none.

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

