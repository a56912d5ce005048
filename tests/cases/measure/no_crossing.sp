* AXLE measure case, point 1 supply too low for the output to cross half swing
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

Vdd vdd 0 1.8
Vin in 0 pulse(0 1.8 100p 50p 50p 1n 2n)
Xn out in 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15
Cload out 0 5f

.control
let supply = vector(2)
let supply[0] = 1.8
let supply[1] = 0.5
let point = 0
while point < 2
  alter vdd dc = supply[point]
  tran 1p 2n
  meas tran cross when v(out)=0.9 fall=1
  meas tran delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1
  echo "axle $&point cross = $&cross"
  echo "axle $&point delay = $&delay"
  let point = point + 1
end
echo "axle end"
.endc

.end
