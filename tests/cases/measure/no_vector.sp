* AXLE measure case, measure of a node that is not in the circuit
V1 in 0 pulse(0 1 100p 10p 10p 1n 2n)
R1 in out 1k
C1 out 0 100f

.control
let point = 0
tran 1p 1n
meas tran settle when v(out)=0.5 rise=1
meas tran stray when v(nosuch)=0.5 rise=1
echo "axle $&point settle = $&settle"
echo "axle $&point stray = $&stray"
echo "axle end"
.endc

.end
