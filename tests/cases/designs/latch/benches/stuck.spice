latch bench: q after power-up, with qb loaded by 1 pF (q comes up high: no route gives a sane point)
* @measures vq
Vdd vdd 0 {vdd}
X1 q qb vdd 0 latch
Cqb qb 0 1p
.control
op
let vq = v(q)
.endc
.end
