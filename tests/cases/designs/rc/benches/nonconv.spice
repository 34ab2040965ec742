a deck with no solution: a source that is 1 V when its own node is below 0.5 V and 0 V above
* @measures t50
Vin in 0 0
X1 in out 0 rcnet
B1 a 0 V = v(a) > 0.5 ? 0 : 1
R2 a 0 1k
.control
tran 1p 6n
meas tran tin when v(a)=0.5 rise=1
meas tran tout when v(out)=0.5 rise=1
let t50 = tout - tin
.endc
.end
