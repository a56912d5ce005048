# Read at ss_n40C_1v40

Run dff77ab34e86. The functional check (one read of '1' after a read of '0' at the middle of the table, both ports, scenarios A and B) failed, so no table was characterised at this corner:

- deck check_ss_n40C_1v40_A, point 0: ngspice reported 'Error: measure m_read0 when(WHEN) : out of interval' deck check_ss_n40C_1v40_A, point 0: ngspice reported 'meas tran m_read0 when v(dout0)=0.7 rise=1 td=4.412188e-08 failed!' deck check_ss_n40C_1v40_A, point 0: ngspice reported 'Error: measure m_rise10_0 when(WHEN) : out of interval' deck check_ss_n40C_1v40_A, point 0: ngspice reported 'meas tran m_rise10_0 when v(dout0)=0.13999999999999999 rise=1 td=4.412188e-08 failed!' deck check_ss_n40C_1v40_A, point 0: ngspice reported 'Error: measure m_rise90_0 when(WHEN) : out of interval' deck check_ss_n40C_1v40_A, point 0: ngspice reported 'meas tran m_rise90_0 when v(dout0)=1.26 rise=1 td=4.412188e-08 failed!' deck check_ss_n40C_1v40_A, point 0: ngspice reported 'Error: measure m_return0 when(WHEN) : out of interval' deck check_ss_n40C_1v40_A, point 0: ngspice reported 'meas tran m_return0 when v(dout0)=0.7 fall=1 td=6.012813e-08 failed!' deck check_ss_n40C_1v40_A, point 0: ngspice reported 'Error: measure m_fall90_0 when(WHEN) : out of interval' deck check_ss_n40C_1v40_A, point 0: ngspice reported 'meas tran m_fall90_0 when v(dout0)=1.26 fall=1 td=6.012813e-08 failed!' deck check_ss_n40C_1v40_A, point 0: ngspice reported 'Error: measure m_fall10_0 when(WHEN) : out of interval' deck check_ss_n40C_1v40_A, point 0: ngspice reported 'meas tran m_fall10_0 when v(dout0)=0.13999999999999999 fall=1 td=6.012813e-08 failed!' deck check_ss_n40C_1v40_A, point 0: ngspice reported 'Error: measure m_read1 when(WHEN) : out of interval' deck check_ss_n40C_1v40_A, point 0: ngspice reported 'meas tran m_read1 when v(dout1)=0.7 rise=1 td=4.412188e-08 failed!' deck check_ss_n40C_1v40_A, point 0: ngspice reported 'Error: measure m_rise10_1 when(WHEN) : out of interval' deck check_ss_n40C_1v40_A, point 0: ngspice reported 'meas tran m_rise10_1 when v(dout1)=0.13999999999999999 rise=1 td=4.412188e-08 failed!' deck check_ss_n40C_1v40_A, point 0: ngspice reported 'Error: measure m_rise90_1 when(WHEN) : out of interval' deck check_ss_n40C_1v40_A, point 0: ngspice reported 'meas tran m_rise90_1 when v(dout1)=1.26 rise=1 td=4.412188e-08 failed!' deck check_ss_n40C_1v40_A, point 0: ngspice reported 'Error: measure m_return1 when(WHEN) : out of interval' deck check_ss_n40C_1v40_A, point 0: ngspice reported 'meas tran m_return1 when v(dout1)=0.7 fall=1 td=6.012813e-08 failed!' (and 28 more) (log build/run/failed/check_ss_n40C_1v40_A.log)
- deck check_ss_n40C_1v40_B, point 0: ngspice reported 'Error: measure m_read0 when(WHEN) : out of interval' deck check_ss_n40C_1v40_B, point 0: ngspice reported 'meas tran m_read0 when v(dout0)=0.7 rise=1 td=4.412188e-08 failed!' deck check_ss_n40C_1v40_B, point 0: ngspice reported 'Error: measure m_rise10_0 when(WHEN) : out of interval' deck check_ss_n40C_1v40_B, point 0: ngspice reported 'meas tran m_rise10_0 when v(dout0)=0.13999999999999999 rise=1 td=4.412188e-08 failed!' deck check_ss_n40C_1v40_B, point 0: ngspice reported 'Error: measure m_rise90_0 when(WHEN) : out of interval' deck check_ss_n40C_1v40_B, point 0: ngspice reported 'meas tran m_rise90_0 when v(dout0)=1.26 rise=1 td=4.412188e-08 failed!' deck check_ss_n40C_1v40_B, point 0: ngspice reported 'Error: measure m_return0 when(WHEN) : out of interval' deck check_ss_n40C_1v40_B, point 0: ngspice reported 'meas tran m_return0 when v(dout0)=0.7 fall=1 td=6.012813e-08 failed!' deck check_ss_n40C_1v40_B, point 0: ngspice reported 'Error: measure m_fall90_0 when(WHEN) : out of interval' deck check_ss_n40C_1v40_B, point 0: ngspice reported 'meas tran m_fall90_0 when v(dout0)=1.26 fall=1 td=6.012813e-08 failed!' deck check_ss_n40C_1v40_B, point 0: ngspice reported 'Error: measure m_fall10_0 when(WHEN) : out of interval' deck check_ss_n40C_1v40_B, point 0: ngspice reported 'meas tran m_fall10_0 when v(dout0)=0.13999999999999999 fall=1 td=6.012813e-08 failed!' deck check_ss_n40C_1v40_B, point 0: ngspice reported 'Error: measure m_read1 when(WHEN) : out of interval' deck check_ss_n40C_1v40_B, point 0: ngspice reported 'meas tran m_read1 when v(dout1)=0.7 rise=1 td=4.412188e-08 failed!' deck check_ss_n40C_1v40_B, point 0: ngspice reported 'Error: measure m_rise10_1 when(WHEN) : out of interval' deck check_ss_n40C_1v40_B, point 0: ngspice reported 'meas tran m_rise10_1 when v(dout1)=0.13999999999999999 rise=1 td=4.412188e-08 failed!' deck check_ss_n40C_1v40_B, point 0: ngspice reported 'Error: measure m_rise90_1 when(WHEN) : out of interval' deck check_ss_n40C_1v40_B, point 0: ngspice reported 'meas tran m_rise90_1 when v(dout1)=1.26 rise=1 td=4.412188e-08 failed!' deck check_ss_n40C_1v40_B, point 0: ngspice reported 'Error: measure m_return1 when(WHEN) : out of interval' deck check_ss_n40C_1v40_B, point 0: ngspice reported 'meas tran m_return1 when v(dout1)=0.7 fall=1 td=6.012813e-08 failed!' (and 28 more) (log build/run/failed/check_ss_n40C_1v40_B.log)
