refchan bench: headroom of every MOS at the operating point
* The channel at rest (no sensor pulse): after the .op the kit writes, per MOS of this view's netlist,
* the model's vds, vdss, vgs, vth, ids and the margin vds - vdss into headroom.txt (kit/headroom.tcl);
* headroom_min is the smallest margin over the devices judged (every MOS whose drain and source are
* two nets), headroom_n how many were judged.
* @measures headroom_min headroom_n
Vdd vdd 0 {vdd}
Vref vref 0 1.5
Ib 0 ib 10u
Cd in 0 6p
Xch in out vref ib vdd 0 refchan
.control
op
tuvk_headroom
.endc
.end
