# Read at ss_n40C_1v40

Run 3ff0cfc946c0. The functional check (one read of '1' after a read of '0' at the middle of the table, both ports, scenarios A and B) failed, so no table was characterised at this corner:

- deck check_ss_n40C_1v40_A, point 0: ngspice reported 'Error: measure m_read0 when(WHEN) : out of interval'; printed: quiet_before0 1.400 V, quiet_after0 1.400 V, split0 1.138 V, quiet_before1 1.400 V, quiet_after1 1.400 V, split1 1.274 V
- deck check_ss_n40C_1v40_B, point 0: ngspice reported 'Error: measure m_read0 when(WHEN) : out of interval'; printed: quiet_before0 1.400 V, quiet_after0 1.400 V, split0 1.338 V, quiet_before1 1.400 V, quiet_after1 1.400 V, split1 1.408 V
