nmosamp operating point
* @measures vdd_op i_vdd vout id_m1
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in 0 1.0
X1 vdd in out vss nmosamp
.control
op
let vdd_op = v(vdd)
let i_vdd = -i(vdd)
let vout = v(out)
let id_m1 = @n.x1.xm1.nsg13_hv_nmos[ids]
.endc
.end
