latch bench: q after power-up, with q loaded by 1 pF (q stays low)
* @measures vq
Vdd vdd 0 {vdd}
X1 q qb vdd 0 latch
Cq q 0 1p
.control
op
let vq = v(q)
.endc
.end
