latch bench: as stuck, in a Monte Carlo loop (the ERROR names the run)
* @permeasures vq
* @runs 3
Vdd vdd 0 {vdd}
X1 q qb vdd 0 latch
Cqb qb 0 1p
.control
let run = 0
while run < tuvk_runs
  reset
  op
  let vq = v(q)
  echo "vq $&vq" >> measures.txt
  let run = run + 1
end
.endc
.end
