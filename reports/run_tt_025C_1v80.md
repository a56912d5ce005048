# Read at tt_025C_1v80

Run dff77ab34e86. The functional check (one read of '1' after a read of '0' at the middle of the table, both ports, scenarios A and B) failed, so no table was characterised at this corner:

- deck check_tt_025C_1v80_B, point 0, port 0: dout reaches 0.340 V while the clock is high (quiet_after), above 10 % of 1.8 V
