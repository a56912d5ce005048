# Input pin capacitance

Run 31675510be2b. Charge drawn from each pin's source over a full swing, divided by the swing, with the clocks low; a bus takes its largest bit. Corners whose functional check failed have none.

## ff_n40C_1v95

| Pin | Bits | Capacitance (pF) | Smallest bit (pF) | Largest bit |
|---|---|---|---|---|
| din0 | 32 | 0.00904 | 0.00767 | din0[25] |
| addr0 | 8 | 0.01224 | 0.00782 | addr0[1] |
| wmask0 | 4 | 0.00783 | 0.00776 | wmask0[3] |
| csb0 | 1 | 0.00786 | 0.00786 | csb0 |
| web0 | 1 | 0.00795 | 0.00795 | web0 |
| addr1 | 8 | 0.01647 | 0.00904 | addr1[6] |
| csb1 | 1 | 0.00767 | 0.00767 | csb1 |
| clk0 | 1 | 0.00598 | 0.00598 | clk0 |
| clk1 | 1 | 0.00495 | 0.00495 | clk1 |

