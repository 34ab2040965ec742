nmosamp output level under device mismatch (Monte Carlo, one reset per run)
* @permeasures vout
* @runs 40
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in 0 1.0
X1 vdd in out vss nmosamp
.control
let run = 0
while run < tuvk_runs
  reset
  op
  let vout = v(out)
  echo "vout $&vout" >> measures.txt
  let run = run + 1
end
.endc
.end
