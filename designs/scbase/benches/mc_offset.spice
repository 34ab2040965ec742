SC-channel bench (a CSA channel with a clocked baseline stage, through the pin map): baseline offset after auto-zero under device mismatch (Monte Carlo)
* The corner set mc loads the kit's mismatch sections, redrawn per run by reset. A clocked stage's
* baseline is not the operating point (there the auto-zero phase ties out to vref): each run solves
* the auto-zero phase, lets the kit's clock open it at tuvk_clk_start and reads, 150 ns later,
*   offset      out - vref: what the auto-zero leaves (charge injection, feedthrough and their
*               mismatch), the row's per-run measure;
*   offset_raw  amp_out - vref at the same instant: the gain stage's own output offset that the
*               auto-zero stores and subtracts (amp_out, the stage's output before its hold
*               capacitor, a net of the channel's top cell: the same name in both views).
* @permeasures offset offset_raw
* @runs 40
* The switches' charge (fC) is far under ngspice's default chgtol (10 fC) and their held step
* (tenths of a mV) under what reltol 1e-3 resolves: at the defaults the held baseline moved by
* 0.2 mV with the time step and the integration method; with these it holds to 0.01 mV.
.options reltol=1e-4 chgtol=1e-17
Vdd vdd 0 {vdd}
Vref vref 0 {tuvk_vref}
Ib 0 ib {tuvk_ibias}
Cd in 0 6p
Xch @dut input=in output=out vref=vref ibias=ib vdd=vdd vss=0
Cdisc out 0 50f
.control
let run = 0
let tm = tuvk_clk_start + 150n
set tm_s = $&tm
while run < tuvk_runs
  reset
  tran 20p 200n 0 1n
  meas tran vo find v(out) at=$tm_s
  meas tran va find v(xch.amp_out) at=$tm_s
  meas tran vr find v(vref) at=$tm_s
  let offset = vo - vr
  let offset_raw = va - vr
  echo "offset $&offset" >> measures.txt
  echo "offset_raw $&offset_raw" >> measures.txt
  let run = run + 1
end
.endc
.end
