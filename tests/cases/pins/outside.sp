* pins case, addr0[3] window past the end of the analysis
Vaddr0_3_ addr0_3_ 0 pwl(0 0 0.2n 0 0.3n 1.8)
Vclk0 clk0 0 pwl(0 0 2.2n 0 2.3n 1.8)
C1 addr0_3_ 0 7.2f
C2 clk0 0 3.6f
.control
set noaskquit
tran 10p 4.2n 0 10p
meas tran m_addr0_3_ integ i(vaddr0_3_) from=5n to=6n
meas tran m_clk0 integ i(vclk0) from=2.1n to=4.1n
echo "axle 0 addr0[3] = $&m_addr0_3_"
echo "axle 0 clk0 = $&m_clk0"
echo "axle end"
.endc
.end
