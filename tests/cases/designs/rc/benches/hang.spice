a deck that cannot finish within its 2 s time-out (a femtosecond step over a millisecond)
* @measures t50
* @timeout 2
Vin in 0 pulse(0 1 1n 1p 1p 50n 100n)
X1 in out 0 rcnet
.control
tran 1f 1m 0 1f
let t50 = 0
.endc
.end
