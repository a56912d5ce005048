* AXLE measure case, latch nfet at a length outside its bins
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

Vdd vdd 0 1.8
Vin in 0 pulse(0 1.8 100p 50p 50p 1n 2n)
Xn out in 0 0 sky130_fd_pr__special_nfet_latch W=0.65 L=0.30
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
Cload out 0 5f

.control
let point = 0
tran 1p 2n
meas tran tpd_fall trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1
echo "axle $&point tpd_fall = $&tpd_fall"
echo "axle end"
.endc

.end
