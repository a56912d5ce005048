* AXLE start levels, ff_n40C_1v95, scenario A
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" ff
.temp -40.0
* The operating point without gmin stepping: when Newton's first attempt fails, ngspice goes
* to source stepping. At ff_n40C_1v95 gmin stepping took 1,011 iterations and 61 s of a
* point's 124 s; source stepping took 385 iterations and 17 s, and the point printed the same
* values.
.options gminsteps=0 klu

* SUPPLIES AND INPUTS
Vvdd vccd1 0 1.95
Vvss vssd1 0 0
Vclk0 clk0 0 pulse(0 1.95 1.000000e-10 6.250000e-12 6.250000e-12 5.500000e-9 1.151250e-8)
Vsel0 sel0 0 pwl(0.000000e0 1.95 2.856250e-9 1.95 2.906250e-9 0 1.436875e-8 0 1.441875e-8 1.95)
Vprev0 prev0 0 pwl(0.000000e0 0 2.856250e-9 0 2.906250e-9 1.95 1.436875e-8 1.95 1.441875e-8 0)
Cload0 dout0 0 6.890000e-15
Vclk1 clk1 0 pulse(0 1.95 1.000000e-10 6.250000e-12 6.250000e-12 5.500000e-9 1.151250e-8)
Vsel1 sel1 0 pwl(0.000000e0 1.95 2.856250e-9 1.95 2.906250e-9 0 1.436875e-8 0 1.441875e-8 1.95)
Vprev1 prev1 0 pwl(0.000000e0 0 2.856250e-9 0 2.906250e-9 1.95 1.436875e-8 1.95 1.441875e-8 0)
Cload1 dout1 0 6.890000e-15

* REPLICA
.include "/work/main/build/models/ff_n40C_1v95_5263cec9.sp"
.include "/work/main/build/replica/replica_A.cards.sp"

* STORED STATES
* Held through the operating point and released for the transient; .nodeset alone let
* every bit cell settle at its metastable point at ff_n40C_1v95.
.ic v(n1)=0
.ic v(n2)=1.95
.ic v(n12)=0
.ic v(n9)=1.95
.ic v(n15)=0
.ic v(n16)=1.95
.ic v(n17)=0
.ic v(n18)=1.95
.ic v(n22)=0
.ic v(n19)=1.95
.ic v(n25)=0
.ic v(n26)=1.95
.ic v(n30)=0
.ic v(n27)=1.95
.ic v(n33)=0
.ic v(n34)=1.95
.ic v(n36)=0
.ic v(n35)=1.95
.ic v(n161)=0
.ic v(n162)=1.95
.ic v(n163)=0
.ic v(n164)=1.95
.ic v(n165)=0
.ic v(n166)=1.95
.ic v(n167)=0
.ic v(n168)=1.95
.ic v(n169)=0
.ic v(n170)=1.95
.ic v(n171)=0
.ic v(n172)=1.95
.ic v(n173)=0
.ic v(n174)=1.95
.ic v(n175)=0
.ic v(n176)=1.95
.ic v(n177)=0
.ic v(n178)=1.95
.ic v(n37)=0
.ic v(n38)=1.95
.ic v(n39)=0
.ic v(n40)=1.95
.ic v(n41)=0
.ic v(n42)=1.95
.ic v(n43)=0
.ic v(n44)=1.95
.ic v(n45)=0
.ic v(n46)=1.95
.ic v(n47)=0
.ic v(n48)=1.95
.ic v(n49)=0
.ic v(n50)=1.95
.ic v(n51)=0
.ic v(n52)=1.95
.ic v(n53)=0
.ic v(n54)=1.95
.ic v(n55)=0
.ic v(n56)=1.95
.ic v(n58)=0
.ic v(n57)=1.95
.ic v(n59)=0
.ic v(n60)=1.95
.ic v(n61)=0
.ic v(n62)=1.95
.ic v(n64)=0
.ic v(n63)=1.95
.ic v(n65)=0
.ic v(n66)=1.95
.ic v(n68)=0
.ic v(n67)=1.95
.ic v(n69)=0
.ic v(n70)=1.95
.ic v(n72)=0
.ic v(n71)=1.95
.ic v(n73)=0
.ic v(n74)=1.95
.ic v(n75)=0
.ic v(n76)=1.95
.ic v(n77)=0
.ic v(n78)=1.95
.ic v(n79)=0
.ic v(n80)=1.95
.ic v(n81)=0
.ic v(n82)=1.95
.ic v(n83)=0
.ic v(n84)=1.95
.ic v(n85)=0
.ic v(n86)=1.95
.ic v(n87)=0
.ic v(n88)=1.95
.ic v(n89)=0
.ic v(n90)=1.95
.ic v(n91)=0
.ic v(n92)=1.95
.ic v(n96)=0
.ic v(n95)=1.95
.ic v(n97)=0
.ic v(n98)=1.95
.ic v(n99)=0
.ic v(n100)=1.95
.ic v(n102)=1.95
.ic v(n101)=0
.ic v(q_r62)=0
.ic v(qb_r62)=1.95
.ic v(n104)=0
.ic v(n103)=1.95
.ic v(n105)=0
.ic v(n106)=1.95
.ic v(n108)=0
.ic v(n107)=1.95
.ic v(n109)=0
.ic v(n110)=1.95
.ic v(n111)=0
.ic v(n112)=1.95
.ic v(n113)=0
.ic v(n114)=1.95
.ic v(n115)=0
.ic v(n116)=1.95
.ic v(n117)=0
.ic v(n118)=1.95
.ic v(n119)=0
.ic v(n120)=1.95
.ic v(n121)=0
.ic v(n122)=1.95
.ic v(n123)=0
.ic v(n124)=1.95
.ic v(n125)=0
.ic v(n126)=1.95
.ic v(n127)=0
.ic v(n128)=1.95
.ic v(n130)=0
.ic v(n129)=1.95
.ic v(n131)=0
.ic v(n132)=1.95
.ic v(n133)=0
.ic v(n134)=1.95
.ic v(n136)=1.95
.ic v(n135)=0
.ic v(q_r64)=1.95
.ic v(qb_r64)=0
.ic v(n138)=0
.ic v(n137)=1.95
.ic v(n139)=0
.ic v(n140)=1.95
.ic v(n142)=0
.ic v(n141)=1.95
.ic v(n143)=0
.ic v(n144)=1.95
.ic v(n145)=0
.ic v(n146)=1.95
.ic v(n147)=0
.ic v(n148)=1.95
.ic v(n149)=0
.ic v(n150)=1.95
.ic v(n151)=0
.ic v(n152)=1.95
.ic v(n153)=0
.ic v(n154)=1.95
.ic v(n155)=0
.ic v(n156)=1.95
.ic v(n157)=0
.ic v(n158)=1.95
.ic v(n159)=0
.ic v(n160)=1.95
.ic v(n415)=1.95
.ic v(n429)=0
.ic v(n478)=0
.ic v(latch0)=1.95
.ic v(latch_bar0)=0
.ic v(latch1)=1.95
.ic v(latch_bar1)=0

.control
set noaskquit
* ngspice prints the initial transient solution, the operating point with the .ic states
* held, which every read deck of this netlist and corner starts from. A plain op would
* ignore .ic.
tran 1e-12 1e-12
echo "axle end"
.endc
.end
