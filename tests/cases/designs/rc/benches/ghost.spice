a deck that runs fine but never sets the measure it declares (ghost)
* @measures t50 ghost
Vin in 0 pulse(0 1 1n 1p 1p 50n 100n)
X1 in out 0 rcnet
.control
tran 1p 6n
meas tran tin when v(in)=0.5 rise=1
meas tran tout when v(out)=0.5 rise=1
let t50 = tout - tin
.endc
.end
