* AXLE measure case, the inverter of two_points.sp with a model section the library does not have
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice xx

Vdd vdd 0 1.8
Vin in 0 pulse(0 1.8 100p 50p 50p 1n 2n)
Xn out in 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
Cload out 0 5f

.control
let load = vector(2)
let load[0] = 5e-15
let load[1] = 20e-15
let point = 0
while point < 2
  alter cload = load[point]
  tran 1p 2n
  meas tran tpd_fall trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1
  meas tran tpd_rise trig v(in) val=0.9 fall=1 targ v(out) val=0.9 rise=1
  meas tran slew_fall trig v(out) val=1.44 fall=1 targ v(out) val=0.36 fall=1
  meas tran slew_rise trig v(out) val=0.36 rise=1 targ v(out) val=1.44 rise=1
  echo "axle $&point tpd_fall = $&tpd_fall"
  echo "axle $&point tpd_rise = $&tpd_rise"
  echo "axle $&point slew_fall = $&slew_fall"
  echo "axle $&point slew_rise = $&slew_rise"
  let point = point + 1
end
echo "axle end"
.endc

.end
