rc step response with a fine time step: a deck that takes about a second, for the runner timing test
* @measures t50
Vin in 0 pulse(0 1 1n 1p 1p 50n 100n)
X1 in out 0 rcnet
.control
tran 0.1p 20n 0 0.1p
meas tran tin when v(in)=0.5 rise=1
meas tran tout when v(out)=0.5 rise=1
let t50 = tout - tin
.endc
.end
