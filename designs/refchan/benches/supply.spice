refchan bench: supply voltage and channel current at the operating point
* vdd_op: the supply the channel runs at in this corner (the corner list
* sets 2.97 / 3.30 / 3.63 V; every other row is judged at that supply).
* i_vdd: the channel current = current drawn from vdd plus the bias current
* that enters pin ibias (both flow to vss inside the channel).
* @measures vdd_op i_vdd
Vdd vdd 0 {vdd}
Vref vref 0 1.5
Ib 0 ibs 10u
Vib ibs ib 0
Cd in 0 6p
Xch in out vref ib vdd 0 refchan
.control
op
let vdd_op = v(vdd)
let i_vdd = -i(Vdd) + i(Vib)
.endc
.end
