CSA-channel bench (refchan and every channel of its kind, through the pin map): baseline offset under device mismatch (Monte Carlo)
* The corner set mc loads the kit's mismatch sections (MOS delvto/factuo per
* instance, rppd sheet and width, cap_cmim area), redrawn per run by reset.
* offset = DC output minus vref, the discriminator's intended DC point.
* The row judges offset_rms = sqrt(mean^2 + sigma^2) over the runs: the
* brief's sigma plus any systematic shift (a mis-sized pair device moves
* the mean, and that must fail the row too).
* @permeasures offset
* @runs 40
Vdd vdd 0 {vdd}
Vref vref 0 {tuvk_vref}
Ib 0 ib {tuvk_ibias}
Cd in 0 6p
Xch @dut input=in output=out vref=vref ibias=ib vdd=vdd vss=0
.control
let run = 0
while run < tuvk_runs
  reset
  op
  let offset = v(out) - v(vref)
  echo "offset $&offset" >> measures.txt
  let run = run + 1
end
.endc
.end
