nmosamp headroom of its MOS at the operating point (kit/headroom.tcl)
* @measures headroom_min headroom_n
Vdd vdd 0 {vdd}
Vss vss 0 0
Vin in 0 1.0
X1 vdd in out vss nmosamp
.control
op
tuvk_headroom
let vds_m1 = @n.x1.xm1.nsg13_hv_nmos[vds]
let vdss_m1 = @n.x1.xm1.nsg13_hv_nmos[vdss]
echo "check $&vds_m1 $&vdss_m1" >> measures.txt
.endc
.end
