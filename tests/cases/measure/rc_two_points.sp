* AXLE measure case, RC step at two resistances
V1 in 0 pulse(0 1 100p 10p 10p 1n 2n)
R1 in out 1k
C1 out 0 100f

.control
let resistance = vector(2)
let resistance[0] = 1k
let resistance[1] = 2k
let point = 0
while point < 2
  alter r1 = resistance[point]
  tran 1p 1n
  meas tran settle when v(out)=0.5 rise=1
  echo "axle $&point settle = $&settle"
  let point = point + 1
end
echo "axle end"
.endc

.end
