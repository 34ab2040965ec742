CSA-channel bench (refchan and every channel of its kind, through the pin map): supply voltage and channel current at the operating point
* vdd_op: the supply the channel runs at in this corner (the corner list
* sets 2.97 / 3.30 / 3.63 V; every other row is judged at that supply).
* i_vdd: the channel current = current drawn from vdd plus the bias current
* when it enters the channel at its ibias pin (pin map: direction=in; both
* flow to vss inside the channel); a bias current that leaves by the pin
* (direction=out) comes from vdd and is counted there already.
* @measures vdd_op i_vdd
Vdd vdd 0 {vdd}
Vref vref 0 {tuvk_vref}
Ib 0 ibs {tuvk_ibias}
Vib ibs ib 0
Cd in 0 6p
Xch @dut input=in output=out vref=vref ibias=ib vdd=vdd vss=0
.control
op
let vdd_op = v(vdd)
let ib_in = i(Vib)
if ib_in < 0
  let ib_in = 0
end
let i_vdd = -i(Vdd) + ib_in
.endc
.end
