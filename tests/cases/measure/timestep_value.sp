* AXLE measure case, the transient stops after the measured edge, so a value is printed
V1 a 0 pulse(0 1 0.1n 1p 1p 1n 2n)
B1 b 0 V = v(a) > 0.5 ? 1 : 0
L1 b c 1n
C1 c 0 1f
B2 c 0 I = v(c)*v(c)*v(c)*1e6
.options reltol=1e-9 abstol=1e-20 vntol=1e-15 chgtol=1e-25

.control
let point = 0
tran 1p 3n
meas tran cross when v(a)=0.1 rise=1
echo "axle $&point cross = $&cross"
echo "axle end"
.endc

.end
