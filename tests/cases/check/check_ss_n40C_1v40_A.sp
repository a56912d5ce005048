* AXLE read, ss_n40C_1v40, scenario A
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" ss
.temp -40.0

* SUPPLIES AND INPUTS
Vvdd vccd1 0 1.4
Vvss vssd1 0 0
Vclk0 clk0 0 pulse(0 1.4 1.000000e-10 6.250000e-12 6.250000e-12 1.400000e-8 3.001250e-8)
Vsel0 sel0 0 pwl(0.000000e0 1.4 7.106250e-9 1.4 7.156250e-9 0 3.711875e-8 0 3.716875e-8 1.4)
Vprev0 prev0 0 pwl(0.000000e0 0 7.106250e-9 0 7.156250e-9 1.4 3.711875e-8 1.4 3.716875e-8 0)
Cload0 dout0 0 6.890000e-15
Vclk1 clk1 0 pulse(0 1.4 1.000000e-10 6.250000e-12 6.250000e-12 1.400000e-8 3.001250e-8)
Vsel1 sel1 0 pwl(0.000000e0 1.4 7.106250e-9 1.4 7.156250e-9 0 3.711875e-8 0 3.716875e-8 1.4)
Vprev1 prev1 0 pwl(0.000000e0 0 7.106250e-9 0 7.156250e-9 1.4 3.711875e-8 1.4 3.716875e-8 0)
Cload1 dout1 0 6.890000e-15

* REPLICA
.include "/work/main/build/replica/replica_A.sp"

* STORED STATES
* Held through the operating point and released for the transient; .nodeset alone let
* every bit cell settle at its metastable point at ff_n40C_1v95.
.ic v(n1)=0
.ic v(n2)=1.4
.ic v(n12)=0
.ic v(n9)=1.4
.ic v(n15)=0
.ic v(n16)=1.4
.ic v(n17)=0
.ic v(n18)=1.4
.ic v(n22)=0
.ic v(n19)=1.4
.ic v(n25)=0
.ic v(n26)=1.4
.ic v(n30)=0
.ic v(n27)=1.4
.ic v(n33)=0
.ic v(n34)=1.4
.ic v(n36)=0
.ic v(n35)=1.4
.ic v(n161)=0
.ic v(n162)=1.4
.ic v(n163)=0
.ic v(n164)=1.4
.ic v(n165)=0
.ic v(n166)=1.4
.ic v(n167)=0
.ic v(n168)=1.4
.ic v(n169)=0
.ic v(n170)=1.4
.ic v(n171)=0
.ic v(n172)=1.4
.ic v(n173)=0
.ic v(n174)=1.4
.ic v(n175)=0
.ic v(n176)=1.4
.ic v(n177)=0
.ic v(n178)=1.4
.ic v(n37)=0
.ic v(n38)=1.4
.ic v(n39)=0
.ic v(n40)=1.4
.ic v(n41)=0
.ic v(n42)=1.4
.ic v(n43)=0
.ic v(n44)=1.4
.ic v(n45)=0
.ic v(n46)=1.4
.ic v(n47)=0
.ic v(n48)=1.4
.ic v(n49)=0
.ic v(n50)=1.4
.ic v(n51)=0
.ic v(n52)=1.4
.ic v(n53)=0
.ic v(n54)=1.4
.ic v(n55)=0
.ic v(n56)=1.4
.ic v(n58)=0
.ic v(n57)=1.4
.ic v(n59)=0
.ic v(n60)=1.4
.ic v(n61)=0
.ic v(n62)=1.4
.ic v(n64)=0
.ic v(n63)=1.4
.ic v(n65)=0
.ic v(n66)=1.4
.ic v(n68)=0
.ic v(n67)=1.4
.ic v(n69)=0
.ic v(n70)=1.4
.ic v(n72)=0
.ic v(n71)=1.4
.ic v(n73)=0
.ic v(n74)=1.4
.ic v(n75)=0
.ic v(n76)=1.4
.ic v(n77)=0
.ic v(n78)=1.4
.ic v(n79)=0
.ic v(n80)=1.4
.ic v(n81)=0
.ic v(n82)=1.4
.ic v(n83)=0
.ic v(n84)=1.4
.ic v(n85)=0
.ic v(n86)=1.4
.ic v(n87)=0
.ic v(n88)=1.4
.ic v(n89)=0
.ic v(n90)=1.4
.ic v(n91)=0
.ic v(n92)=1.4
.ic v(n96)=0
.ic v(n95)=1.4
.ic v(n97)=0
.ic v(n98)=1.4
.ic v(n99)=0
.ic v(n100)=1.4
.ic v(n102)=1.4
.ic v(n101)=0
.ic v(q_r62)=0
.ic v(qb_r62)=1.4
.ic v(n104)=0
.ic v(n103)=1.4
.ic v(n105)=0
.ic v(n106)=1.4
.ic v(n108)=0
.ic v(n107)=1.4
.ic v(n109)=0
.ic v(n110)=1.4
.ic v(n111)=0
.ic v(n112)=1.4
.ic v(n113)=0
.ic v(n114)=1.4
.ic v(n115)=0
.ic v(n116)=1.4
.ic v(n117)=0
.ic v(n118)=1.4
.ic v(n119)=0
.ic v(n120)=1.4
.ic v(n121)=0
.ic v(n122)=1.4
.ic v(n123)=0
.ic v(n124)=1.4
.ic v(n125)=0
.ic v(n126)=1.4
.ic v(n127)=0
.ic v(n128)=1.4
.ic v(n130)=0
.ic v(n129)=1.4
.ic v(n131)=0
.ic v(n132)=1.4
.ic v(n133)=0
.ic v(n134)=1.4
.ic v(n136)=1.4
.ic v(n135)=0
.ic v(q_r64)=1.4
.ic v(qb_r64)=0
.ic v(n138)=0
.ic v(n137)=1.4
.ic v(n139)=0
.ic v(n140)=1.4
.ic v(n142)=0
.ic v(n141)=1.4
.ic v(n143)=0
.ic v(n144)=1.4
.ic v(n145)=0
.ic v(n146)=1.4
.ic v(n147)=0
.ic v(n148)=1.4
.ic v(n149)=0
.ic v(n150)=1.4
.ic v(n151)=0
.ic v(n152)=1.4
.ic v(n153)=0
.ic v(n154)=1.4
.ic v(n155)=0
.ic v(n156)=1.4
.ic v(n157)=0
.ic v(n158)=1.4
.ic v(n159)=0
.ic v(n160)=1.4
.ic v(n415)=1.4
.ic v(n429)=0
.ic v(n478)=0
.ic v(latch0)=1.4
.ic v(latch_bar0)=0
.ic v(latch1)=1.4
.ic v(latch_bar1)=0

.control
set noaskquit

* POINT 0: clock transition 5.000 ps, load 6.890 fF
* A fresh circuit for every point: without reset, a point's transient depended on the
* points run before it (143 ps at ss_100C_1v60) although its operating point did not.
reset
alter @vclk0[pulse] = [ 0 1.4 1.000000e-10 6.250000e-12 6.250000e-12 1.400000e-8 3.001250e-8 ]
alter @vsel0[pwl] = [ 0.000000e0 1.4 7.106250e-9 1.4 7.156250e-9 0 3.711875e-8 0 3.716875e-8 1.4 ]
alter @vprev0[pwl] = [ 0.000000e0 0 7.106250e-9 0 7.156250e-9 1.4 3.711875e-8 1.4 3.716875e-8 0 ]
alter cload0 = 6.890000e-15
alter @vclk1[pulse] = [ 0 1.4 1.000000e-10 6.250000e-12 6.250000e-12 1.400000e-8 3.001250e-8 ]
alter @vsel1[pwl] = [ 0.000000e0 1.4 7.106250e-9 1.4 7.156250e-9 0 3.711875e-8 0 3.716875e-8 1.4 ]
alter @vprev1[pwl] = [ 0.000000e0 0 7.106250e-9 0 7.156250e-9 1.4 3.711875e-8 1.4 3.716875e-8 0 ]
alter cload1 = 6.890000e-15
tran 2.000000e-11 7.213125e-8

* EDGES
meas tran m_read0 when v(dout0)=0.7 rise=1 td=4.412188e-8
meas tran m_rise10_0 when v(dout0)=0.13999999999999999 rise=1 td=4.412188e-8
meas tran m_rise90_0 when v(dout0)=1.26 rise=1 td=4.412188e-8
meas tran m_return0 when v(dout0)=0.7 fall=1 td=6.012812e-8
meas tran m_fall90_0 when v(dout0)=1.26 fall=1 td=6.012812e-8
meas tran m_fall10_0 when v(dout0)=0.13999999999999999 fall=1 td=6.012812e-8
meas tran m_clk_buf0 when v(clk_buf0)=0.7 fall=1 td=4.412188e-8
meas tran m_wl_en0 when v(wl_en0)=0.7 rise=1 td=4.412188e-8
meas tran m_wl0 when v(wl0)=0.7 rise=1 td=4.412188e-8
meas tran m_rbl_bl0 when v(rbl_bl0)=0.7 fall=1 td=4.412188e-8
meas tran m_s_en0 when v(s_en0)=0.7 rise=1 td=4.412188e-8
let split0 = v(sa_bl0) - v(sa_br0)
meas tran m_split0 find split0 when v(s_en0)=0.7 rise=1 td=4.412188e-8
meas tran m_read1 when v(dout1)=0.7 rise=1 td=4.412188e-8
meas tran m_rise10_1 when v(dout1)=0.13999999999999999 rise=1 td=4.412188e-8
meas tran m_rise90_1 when v(dout1)=1.26 rise=1 td=4.412188e-8
meas tran m_return1 when v(dout1)=0.7 fall=1 td=6.012812e-8
meas tran m_fall90_1 when v(dout1)=1.26 fall=1 td=6.012812e-8
meas tran m_fall10_1 when v(dout1)=0.13999999999999999 fall=1 td=6.012812e-8
meas tran m_clk_buf1 when v(clk_buf1)=0.7 fall=1 td=4.412188e-8
meas tran m_wl_en1 when v(wl_en1)=0.7 rise=1 td=4.412188e-8
meas tran m_wl1 when v(wl1)=0.7 rise=1 td=4.412188e-8
meas tran m_rbl_bl1 when v(rbl_bl1)=0.7 fall=1 td=4.412188e-8
meas tran m_s_en1 when v(s_en1)=0.7 rise=1 td=4.412188e-8
let split1 = v(sa_bl1) - v(sa_br1)
meas tran m_split1 find split1 when v(s_en1)=0.7 rise=1 td=4.412188e-8
echo "axle 0 read0 = $&m_read0"
echo "axle 0 rise10_0 = $&m_rise10_0"
echo "axle 0 rise90_0 = $&m_rise90_0"
echo "axle 0 return0 = $&m_return0"
echo "axle 0 fall90_0 = $&m_fall90_0"
echo "axle 0 fall10_0 = $&m_fall10_0"
echo "axle 0 clk_buf0 = $&m_clk_buf0"
echo "axle 0 wl_en0 = $&m_wl_en0"
echo "axle 0 wl0 = $&m_wl0"
echo "axle 0 rbl_bl0 = $&m_rbl_bl0"
echo "axle 0 s_en0 = $&m_s_en0"
echo "axle 0 split0 = $&m_split0"
echo "axle 0 read1 = $&m_read1"
echo "axle 0 rise10_1 = $&m_rise10_1"
echo "axle 0 rise90_1 = $&m_rise90_1"
echo "axle 0 return1 = $&m_return1"
echo "axle 0 fall90_1 = $&m_fall90_1"
echo "axle 0 fall10_1 = $&m_fall10_1"
echo "axle 0 clk_buf1 = $&m_clk_buf1"
echo "axle 0 wl_en1 = $&m_wl_en1"
echo "axle 0 wl1 = $&m_wl1"
echo "axle 0 rbl_bl1 = $&m_rbl_bl1"
echo "axle 0 s_en1 = $&m_s_en1"
echo "axle 0 split1 = $&m_split1"

* MONITORS
meas tran m_zero_read0 max v(dout0) from=1.410938e-8 to=3.011563e-8
meas tran m_one_read0 max v(dout0) from=4.412188e-8 to=6.012812e-8
meas tran m_dout_fall1_0 find v(dout0) at=1.410938e-8
meas tran m_dout_high2_0 max v(dout0) from=3.712188e-8 to=4.412188e-8
meas tran m_dout_end0 max v(dout0) from=7.093125e-8 to=7.213125e-8
meas tran m_latch1_0 find v(latch0) at=1.410938e-8
meas tran m_latch_bar1_0 find v(latch_bar0) at=1.410938e-8
meas tran m_sa_bl1_0 find v(sa_bl0) at=1.410938e-8
meas tran m_sa_br1_0 find v(sa_br0) at=1.410938e-8
meas tran m_latch2_0 find v(latch0) at=4.412188e-8
meas tran m_latch_bar2_0 find v(latch_bar0) at=4.412188e-8
meas tran m_zero_read1 max v(dout1) from=1.410938e-8 to=3.011563e-8
meas tran m_one_read1 max v(dout1) from=4.412188e-8 to=6.012812e-8
meas tran m_dout_fall1_1 find v(dout1) at=1.410938e-8
meas tran m_dout_high2_1 max v(dout1) from=3.712188e-8 to=4.412188e-8
meas tran m_dout_end1 max v(dout1) from=7.093125e-8 to=7.213125e-8
meas tran m_latch1_1 find v(latch1) at=1.410938e-8
meas tran m_latch_bar1_1 find v(latch_bar1) at=1.410938e-8
meas tran m_sa_bl1_1 find v(sa_bl1) at=1.410938e-8
meas tran m_sa_br1_1 find v(sa_br1) at=1.410938e-8
meas tran m_latch2_1 find v(latch1) at=4.412188e-8
meas tran m_latch_bar2_1 find v(latch_bar1) at=4.412188e-8
echo "axle 0 zero_read0 = $&m_zero_read0"
echo "axle 0 one_read0 = $&m_one_read0"
echo "axle 0 dout_fall1_0 = $&m_dout_fall1_0"
echo "axle 0 dout_high2_0 = $&m_dout_high2_0"
echo "axle 0 dout_end0 = $&m_dout_end0"
echo "axle 0 latch1_0 = $&m_latch1_0"
echo "axle 0 latch_bar1_0 = $&m_latch_bar1_0"
echo "axle 0 sa_bl1_0 = $&m_sa_bl1_0"
echo "axle 0 sa_br1_0 = $&m_sa_br1_0"
echo "axle 0 latch2_0 = $&m_latch2_0"
echo "axle 0 latch_bar2_0 = $&m_latch_bar2_0"
echo "axle 0 zero_read1 = $&m_zero_read1"
echo "axle 0 one_read1 = $&m_one_read1"
echo "axle 0 dout_fall1_1 = $&m_dout_fall1_1"
echo "axle 0 dout_high2_1 = $&m_dout_high2_1"
echo "axle 0 dout_end1 = $&m_dout_end1"
echo "axle 0 latch1_1 = $&m_latch1_1"
echo "axle 0 latch_bar1_1 = $&m_latch_bar1_1"
echo "axle 0 sa_bl1_1 = $&m_sa_bl1_1"
echo "axle 0 sa_br1_1 = $&m_sa_br1_1"
echo "axle 0 latch2_1 = $&m_latch2_1"
echo "axle 0 latch_bar2_1 = $&m_latch_bar2_1"

* START STATES
meas tran m_state_n1 find v(n1) at=1.000000e-10
meas tran m_state_n2 find v(n2) at=1.000000e-10
meas tran m_state_n12 find v(n12) at=1.000000e-10
meas tran m_state_n9 find v(n9) at=1.000000e-10
meas tran m_state_n15 find v(n15) at=1.000000e-10
meas tran m_state_n16 find v(n16) at=1.000000e-10
meas tran m_state_n17 find v(n17) at=1.000000e-10
meas tran m_state_n18 find v(n18) at=1.000000e-10
meas tran m_state_n22 find v(n22) at=1.000000e-10
meas tran m_state_n19 find v(n19) at=1.000000e-10
meas tran m_state_n25 find v(n25) at=1.000000e-10
meas tran m_state_n26 find v(n26) at=1.000000e-10
meas tran m_state_n30 find v(n30) at=1.000000e-10
meas tran m_state_n27 find v(n27) at=1.000000e-10
meas tran m_state_n33 find v(n33) at=1.000000e-10
meas tran m_state_n34 find v(n34) at=1.000000e-10
meas tran m_state_n36 find v(n36) at=1.000000e-10
meas tran m_state_n35 find v(n35) at=1.000000e-10
meas tran m_state_n161 find v(n161) at=1.000000e-10
meas tran m_state_n162 find v(n162) at=1.000000e-10
meas tran m_state_n163 find v(n163) at=1.000000e-10
meas tran m_state_n164 find v(n164) at=1.000000e-10
meas tran m_state_n165 find v(n165) at=1.000000e-10
meas tran m_state_n166 find v(n166) at=1.000000e-10
meas tran m_state_n167 find v(n167) at=1.000000e-10
meas tran m_state_n168 find v(n168) at=1.000000e-10
meas tran m_state_n169 find v(n169) at=1.000000e-10
meas tran m_state_n170 find v(n170) at=1.000000e-10
meas tran m_state_n171 find v(n171) at=1.000000e-10
meas tran m_state_n172 find v(n172) at=1.000000e-10
meas tran m_state_n173 find v(n173) at=1.000000e-10
meas tran m_state_n174 find v(n174) at=1.000000e-10
meas tran m_state_n175 find v(n175) at=1.000000e-10
meas tran m_state_n176 find v(n176) at=1.000000e-10
meas tran m_state_n177 find v(n177) at=1.000000e-10
meas tran m_state_n178 find v(n178) at=1.000000e-10
meas tran m_state_n37 find v(n37) at=1.000000e-10
meas tran m_state_n38 find v(n38) at=1.000000e-10
meas tran m_state_n39 find v(n39) at=1.000000e-10
meas tran m_state_n40 find v(n40) at=1.000000e-10
meas tran m_state_n41 find v(n41) at=1.000000e-10
meas tran m_state_n42 find v(n42) at=1.000000e-10
meas tran m_state_n43 find v(n43) at=1.000000e-10
meas tran m_state_n44 find v(n44) at=1.000000e-10
meas tran m_state_n45 find v(n45) at=1.000000e-10
meas tran m_state_n46 find v(n46) at=1.000000e-10
meas tran m_state_n47 find v(n47) at=1.000000e-10
meas tran m_state_n48 find v(n48) at=1.000000e-10
meas tran m_state_n49 find v(n49) at=1.000000e-10
meas tran m_state_n50 find v(n50) at=1.000000e-10
meas tran m_state_n51 find v(n51) at=1.000000e-10
meas tran m_state_n52 find v(n52) at=1.000000e-10
meas tran m_state_n53 find v(n53) at=1.000000e-10
meas tran m_state_n54 find v(n54) at=1.000000e-10
meas tran m_state_n55 find v(n55) at=1.000000e-10
meas tran m_state_n56 find v(n56) at=1.000000e-10
meas tran m_state_n58 find v(n58) at=1.000000e-10
meas tran m_state_n57 find v(n57) at=1.000000e-10
meas tran m_state_n59 find v(n59) at=1.000000e-10
meas tran m_state_n60 find v(n60) at=1.000000e-10
meas tran m_state_n61 find v(n61) at=1.000000e-10
meas tran m_state_n62 find v(n62) at=1.000000e-10
meas tran m_state_n64 find v(n64) at=1.000000e-10
meas tran m_state_n63 find v(n63) at=1.000000e-10
meas tran m_state_n65 find v(n65) at=1.000000e-10
meas tran m_state_n66 find v(n66) at=1.000000e-10
meas tran m_state_n68 find v(n68) at=1.000000e-10
meas tran m_state_n67 find v(n67) at=1.000000e-10
meas tran m_state_n69 find v(n69) at=1.000000e-10
meas tran m_state_n70 find v(n70) at=1.000000e-10
meas tran m_state_n72 find v(n72) at=1.000000e-10
meas tran m_state_n71 find v(n71) at=1.000000e-10
meas tran m_state_n73 find v(n73) at=1.000000e-10
meas tran m_state_n74 find v(n74) at=1.000000e-10
meas tran m_state_n75 find v(n75) at=1.000000e-10
meas tran m_state_n76 find v(n76) at=1.000000e-10
meas tran m_state_n77 find v(n77) at=1.000000e-10
meas tran m_state_n78 find v(n78) at=1.000000e-10
meas tran m_state_n79 find v(n79) at=1.000000e-10
meas tran m_state_n80 find v(n80) at=1.000000e-10
meas tran m_state_n81 find v(n81) at=1.000000e-10
meas tran m_state_n82 find v(n82) at=1.000000e-10
meas tran m_state_n83 find v(n83) at=1.000000e-10
meas tran m_state_n84 find v(n84) at=1.000000e-10
meas tran m_state_n85 find v(n85) at=1.000000e-10
meas tran m_state_n86 find v(n86) at=1.000000e-10
meas tran m_state_n87 find v(n87) at=1.000000e-10
meas tran m_state_n88 find v(n88) at=1.000000e-10
meas tran m_state_n89 find v(n89) at=1.000000e-10
meas tran m_state_n90 find v(n90) at=1.000000e-10
meas tran m_state_n91 find v(n91) at=1.000000e-10
meas tran m_state_n92 find v(n92) at=1.000000e-10
meas tran m_state_n96 find v(n96) at=1.000000e-10
meas tran m_state_n95 find v(n95) at=1.000000e-10
meas tran m_state_n97 find v(n97) at=1.000000e-10
meas tran m_state_n98 find v(n98) at=1.000000e-10
meas tran m_state_n99 find v(n99) at=1.000000e-10
meas tran m_state_n100 find v(n100) at=1.000000e-10
meas tran m_state_n102 find v(n102) at=1.000000e-10
meas tran m_state_n101 find v(n101) at=1.000000e-10
meas tran m_state_q_r62 find v(q_r62) at=1.000000e-10
meas tran m_state_qb_r62 find v(qb_r62) at=1.000000e-10
meas tran m_state_n104 find v(n104) at=1.000000e-10
meas tran m_state_n103 find v(n103) at=1.000000e-10
meas tran m_state_n105 find v(n105) at=1.000000e-10
meas tran m_state_n106 find v(n106) at=1.000000e-10
meas tran m_state_n108 find v(n108) at=1.000000e-10
meas tran m_state_n107 find v(n107) at=1.000000e-10
meas tran m_state_n109 find v(n109) at=1.000000e-10
meas tran m_state_n110 find v(n110) at=1.000000e-10
meas tran m_state_n111 find v(n111) at=1.000000e-10
meas tran m_state_n112 find v(n112) at=1.000000e-10
meas tran m_state_n113 find v(n113) at=1.000000e-10
meas tran m_state_n114 find v(n114) at=1.000000e-10
meas tran m_state_n115 find v(n115) at=1.000000e-10
meas tran m_state_n116 find v(n116) at=1.000000e-10
meas tran m_state_n117 find v(n117) at=1.000000e-10
meas tran m_state_n118 find v(n118) at=1.000000e-10
meas tran m_state_n119 find v(n119) at=1.000000e-10
meas tran m_state_n120 find v(n120) at=1.000000e-10
meas tran m_state_n121 find v(n121) at=1.000000e-10
meas tran m_state_n122 find v(n122) at=1.000000e-10
meas tran m_state_n123 find v(n123) at=1.000000e-10
meas tran m_state_n124 find v(n124) at=1.000000e-10
meas tran m_state_n125 find v(n125) at=1.000000e-10
meas tran m_state_n126 find v(n126) at=1.000000e-10
meas tran m_state_n127 find v(n127) at=1.000000e-10
meas tran m_state_n128 find v(n128) at=1.000000e-10
meas tran m_state_n130 find v(n130) at=1.000000e-10
meas tran m_state_n129 find v(n129) at=1.000000e-10
meas tran m_state_n131 find v(n131) at=1.000000e-10
meas tran m_state_n132 find v(n132) at=1.000000e-10
meas tran m_state_n133 find v(n133) at=1.000000e-10
meas tran m_state_n134 find v(n134) at=1.000000e-10
meas tran m_state_n136 find v(n136) at=1.000000e-10
meas tran m_state_n135 find v(n135) at=1.000000e-10
meas tran m_state_q_r64 find v(q_r64) at=1.000000e-10
meas tran m_state_qb_r64 find v(qb_r64) at=1.000000e-10
meas tran m_state_n138 find v(n138) at=1.000000e-10
meas tran m_state_n137 find v(n137) at=1.000000e-10
meas tran m_state_n139 find v(n139) at=1.000000e-10
meas tran m_state_n140 find v(n140) at=1.000000e-10
meas tran m_state_n142 find v(n142) at=1.000000e-10
meas tran m_state_n141 find v(n141) at=1.000000e-10
meas tran m_state_n143 find v(n143) at=1.000000e-10
meas tran m_state_n144 find v(n144) at=1.000000e-10
meas tran m_state_n145 find v(n145) at=1.000000e-10
meas tran m_state_n146 find v(n146) at=1.000000e-10
meas tran m_state_n147 find v(n147) at=1.000000e-10
meas tran m_state_n148 find v(n148) at=1.000000e-10
meas tran m_state_n149 find v(n149) at=1.000000e-10
meas tran m_state_n150 find v(n150) at=1.000000e-10
meas tran m_state_n151 find v(n151) at=1.000000e-10
meas tran m_state_n152 find v(n152) at=1.000000e-10
meas tran m_state_n153 find v(n153) at=1.000000e-10
meas tran m_state_n154 find v(n154) at=1.000000e-10
meas tran m_state_n155 find v(n155) at=1.000000e-10
meas tran m_state_n156 find v(n156) at=1.000000e-10
meas tran m_state_n157 find v(n157) at=1.000000e-10
meas tran m_state_n158 find v(n158) at=1.000000e-10
meas tran m_state_n159 find v(n159) at=1.000000e-10
meas tran m_state_n160 find v(n160) at=1.000000e-10
meas tran m_state_n415 find v(n415) at=1.000000e-10
meas tran m_state_n429 find v(n429) at=1.000000e-10
meas tran m_state_n478 find v(n478) at=1.000000e-10
meas tran m_state_latch0 find v(latch0) at=1.000000e-10
meas tran m_state_latch_bar0 find v(latch_bar0) at=1.000000e-10
meas tran m_state_latch1 find v(latch1) at=1.000000e-10
meas tran m_state_latch_bar1 find v(latch_bar1) at=1.000000e-10
echo "axle 0 state_n1 = $&m_state_n1"
echo "axle 0 state_n2 = $&m_state_n2"
echo "axle 0 state_n12 = $&m_state_n12"
echo "axle 0 state_n9 = $&m_state_n9"
echo "axle 0 state_n15 = $&m_state_n15"
echo "axle 0 state_n16 = $&m_state_n16"
echo "axle 0 state_n17 = $&m_state_n17"
echo "axle 0 state_n18 = $&m_state_n18"
echo "axle 0 state_n22 = $&m_state_n22"
echo "axle 0 state_n19 = $&m_state_n19"
echo "axle 0 state_n25 = $&m_state_n25"
echo "axle 0 state_n26 = $&m_state_n26"
echo "axle 0 state_n30 = $&m_state_n30"
echo "axle 0 state_n27 = $&m_state_n27"
echo "axle 0 state_n33 = $&m_state_n33"
echo "axle 0 state_n34 = $&m_state_n34"
echo "axle 0 state_n36 = $&m_state_n36"
echo "axle 0 state_n35 = $&m_state_n35"
echo "axle 0 state_n161 = $&m_state_n161"
echo "axle 0 state_n162 = $&m_state_n162"
echo "axle 0 state_n163 = $&m_state_n163"
echo "axle 0 state_n164 = $&m_state_n164"
echo "axle 0 state_n165 = $&m_state_n165"
echo "axle 0 state_n166 = $&m_state_n166"
echo "axle 0 state_n167 = $&m_state_n167"
echo "axle 0 state_n168 = $&m_state_n168"
echo "axle 0 state_n169 = $&m_state_n169"
echo "axle 0 state_n170 = $&m_state_n170"
echo "axle 0 state_n171 = $&m_state_n171"
echo "axle 0 state_n172 = $&m_state_n172"
echo "axle 0 state_n173 = $&m_state_n173"
echo "axle 0 state_n174 = $&m_state_n174"
echo "axle 0 state_n175 = $&m_state_n175"
echo "axle 0 state_n176 = $&m_state_n176"
echo "axle 0 state_n177 = $&m_state_n177"
echo "axle 0 state_n178 = $&m_state_n178"
echo "axle 0 state_n37 = $&m_state_n37"
echo "axle 0 state_n38 = $&m_state_n38"
echo "axle 0 state_n39 = $&m_state_n39"
echo "axle 0 state_n40 = $&m_state_n40"
echo "axle 0 state_n41 = $&m_state_n41"
echo "axle 0 state_n42 = $&m_state_n42"
echo "axle 0 state_n43 = $&m_state_n43"
echo "axle 0 state_n44 = $&m_state_n44"
echo "axle 0 state_n45 = $&m_state_n45"
echo "axle 0 state_n46 = $&m_state_n46"
echo "axle 0 state_n47 = $&m_state_n47"
echo "axle 0 state_n48 = $&m_state_n48"
echo "axle 0 state_n49 = $&m_state_n49"
echo "axle 0 state_n50 = $&m_state_n50"
echo "axle 0 state_n51 = $&m_state_n51"
echo "axle 0 state_n52 = $&m_state_n52"
echo "axle 0 state_n53 = $&m_state_n53"
echo "axle 0 state_n54 = $&m_state_n54"
echo "axle 0 state_n55 = $&m_state_n55"
echo "axle 0 state_n56 = $&m_state_n56"
echo "axle 0 state_n58 = $&m_state_n58"
echo "axle 0 state_n57 = $&m_state_n57"
echo "axle 0 state_n59 = $&m_state_n59"
echo "axle 0 state_n60 = $&m_state_n60"
echo "axle 0 state_n61 = $&m_state_n61"
echo "axle 0 state_n62 = $&m_state_n62"
echo "axle 0 state_n64 = $&m_state_n64"
echo "axle 0 state_n63 = $&m_state_n63"
echo "axle 0 state_n65 = $&m_state_n65"
echo "axle 0 state_n66 = $&m_state_n66"
echo "axle 0 state_n68 = $&m_state_n68"
echo "axle 0 state_n67 = $&m_state_n67"
echo "axle 0 state_n69 = $&m_state_n69"
echo "axle 0 state_n70 = $&m_state_n70"
echo "axle 0 state_n72 = $&m_state_n72"
echo "axle 0 state_n71 = $&m_state_n71"
echo "axle 0 state_n73 = $&m_state_n73"
echo "axle 0 state_n74 = $&m_state_n74"
echo "axle 0 state_n75 = $&m_state_n75"
echo "axle 0 state_n76 = $&m_state_n76"
echo "axle 0 state_n77 = $&m_state_n77"
echo "axle 0 state_n78 = $&m_state_n78"
echo "axle 0 state_n79 = $&m_state_n79"
echo "axle 0 state_n80 = $&m_state_n80"
echo "axle 0 state_n81 = $&m_state_n81"
echo "axle 0 state_n82 = $&m_state_n82"
echo "axle 0 state_n83 = $&m_state_n83"
echo "axle 0 state_n84 = $&m_state_n84"
echo "axle 0 state_n85 = $&m_state_n85"
echo "axle 0 state_n86 = $&m_state_n86"
echo "axle 0 state_n87 = $&m_state_n87"
echo "axle 0 state_n88 = $&m_state_n88"
echo "axle 0 state_n89 = $&m_state_n89"
echo "axle 0 state_n90 = $&m_state_n90"
echo "axle 0 state_n91 = $&m_state_n91"
echo "axle 0 state_n92 = $&m_state_n92"
echo "axle 0 state_n96 = $&m_state_n96"
echo "axle 0 state_n95 = $&m_state_n95"
echo "axle 0 state_n97 = $&m_state_n97"
echo "axle 0 state_n98 = $&m_state_n98"
echo "axle 0 state_n99 = $&m_state_n99"
echo "axle 0 state_n100 = $&m_state_n100"
echo "axle 0 state_n102 = $&m_state_n102"
echo "axle 0 state_n101 = $&m_state_n101"
echo "axle 0 state_q_r62 = $&m_state_q_r62"
echo "axle 0 state_qb_r62 = $&m_state_qb_r62"
echo "axle 0 state_n104 = $&m_state_n104"
echo "axle 0 state_n103 = $&m_state_n103"
echo "axle 0 state_n105 = $&m_state_n105"
echo "axle 0 state_n106 = $&m_state_n106"
echo "axle 0 state_n108 = $&m_state_n108"
echo "axle 0 state_n107 = $&m_state_n107"
echo "axle 0 state_n109 = $&m_state_n109"
echo "axle 0 state_n110 = $&m_state_n110"
echo "axle 0 state_n111 = $&m_state_n111"
echo "axle 0 state_n112 = $&m_state_n112"
echo "axle 0 state_n113 = $&m_state_n113"
echo "axle 0 state_n114 = $&m_state_n114"
echo "axle 0 state_n115 = $&m_state_n115"
echo "axle 0 state_n116 = $&m_state_n116"
echo "axle 0 state_n117 = $&m_state_n117"
echo "axle 0 state_n118 = $&m_state_n118"
echo "axle 0 state_n119 = $&m_state_n119"
echo "axle 0 state_n120 = $&m_state_n120"
echo "axle 0 state_n121 = $&m_state_n121"
echo "axle 0 state_n122 = $&m_state_n122"
echo "axle 0 state_n123 = $&m_state_n123"
echo "axle 0 state_n124 = $&m_state_n124"
echo "axle 0 state_n125 = $&m_state_n125"
echo "axle 0 state_n126 = $&m_state_n126"
echo "axle 0 state_n127 = $&m_state_n127"
echo "axle 0 state_n128 = $&m_state_n128"
echo "axle 0 state_n130 = $&m_state_n130"
echo "axle 0 state_n129 = $&m_state_n129"
echo "axle 0 state_n131 = $&m_state_n131"
echo "axle 0 state_n132 = $&m_state_n132"
echo "axle 0 state_n133 = $&m_state_n133"
echo "axle 0 state_n134 = $&m_state_n134"
echo "axle 0 state_n136 = $&m_state_n136"
echo "axle 0 state_n135 = $&m_state_n135"
echo "axle 0 state_q_r64 = $&m_state_q_r64"
echo "axle 0 state_qb_r64 = $&m_state_qb_r64"
echo "axle 0 state_n138 = $&m_state_n138"
echo "axle 0 state_n137 = $&m_state_n137"
echo "axle 0 state_n139 = $&m_state_n139"
echo "axle 0 state_n140 = $&m_state_n140"
echo "axle 0 state_n142 = $&m_state_n142"
echo "axle 0 state_n141 = $&m_state_n141"
echo "axle 0 state_n143 = $&m_state_n143"
echo "axle 0 state_n144 = $&m_state_n144"
echo "axle 0 state_n145 = $&m_state_n145"
echo "axle 0 state_n146 = $&m_state_n146"
echo "axle 0 state_n147 = $&m_state_n147"
echo "axle 0 state_n148 = $&m_state_n148"
echo "axle 0 state_n149 = $&m_state_n149"
echo "axle 0 state_n150 = $&m_state_n150"
echo "axle 0 state_n151 = $&m_state_n151"
echo "axle 0 state_n152 = $&m_state_n152"
echo "axle 0 state_n153 = $&m_state_n153"
echo "axle 0 state_n154 = $&m_state_n154"
echo "axle 0 state_n155 = $&m_state_n155"
echo "axle 0 state_n156 = $&m_state_n156"
echo "axle 0 state_n157 = $&m_state_n157"
echo "axle 0 state_n158 = $&m_state_n158"
echo "axle 0 state_n159 = $&m_state_n159"
echo "axle 0 state_n160 = $&m_state_n160"
echo "axle 0 state_n415 = $&m_state_n415"
echo "axle 0 state_n429 = $&m_state_n429"
echo "axle 0 state_n478 = $&m_state_n478"
echo "axle 0 state_latch0 = $&m_state_latch0"
echo "axle 0 state_latch_bar0 = $&m_state_latch_bar0"
echo "axle 0 state_latch1 = $&m_state_latch1"
echo "axle 0 state_latch_bar1 = $&m_state_latch_bar1"
echo "axle end"
.endc
.end
