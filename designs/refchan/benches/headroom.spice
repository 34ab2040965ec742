CSA-channel bench (refchan and every channel of its kind, through the pin map): headroom of every MOS at the operating point
* The channel at rest (no sensor pulse): after the .op the kit writes, per MOS of this view's netlist,
* the model's vds, vdss, vgs, vth, ids and the margin vds - vdss into headroom.txt (kit/headroom.tcl);
* headroom_min is the smallest margin over the devices judged (every MOS whose drain and source are
* two nets), headroom_n how many were judged.
* @measures headroom_min headroom_n
Vdd vdd 0 {vdd}
Vref vref 0 {tuvk_vref}
Ib 0 ib {tuvk_ibias}
Cd in 0 6p
Xch @dut input=in output=out vref=vref ibias=ib vdd=vdd vss=0
.control
op
tuvk_headroom
.endc
.end
