SC-channel bench (a CSA channel with a clocked baseline stage, through the pin map): charge injection and clock feedthrough at the output
* The kit's clock (role clock) holds the auto-zero phase from the operating point to
* tuvk_clk_start and then opens it; nothing else moves (no sensor pulse). What the switches leave:
*   inject   the step the output keeps after the auto-zero phase opens (out - vref, 250 ns after
*            the clock edge: the switches' channel charge and overlap feedthrough that their
*            dummies did not take back, the held part of it), V, signed;
*   feed     the largest excursion of out from vref while the clock edges pass (tuvk_clk_start
*            to 50 ns after it): the glitch a discriminator sees at each clock edge, V.
* Writes inject.txt (time, v(out) - vref) for the datasheet.
* @measures inject feed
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
tran 10p 300n 0 1n
let dv = v(out) - v(vref)
wrdata inject.txt dv
let t1 = tuvk_clk_start + 250n
let t2 = tuvk_clk_start + 50n
meas tran inject find dv at=$&t1
let adv = abs(dv)
meas tran feed max adv from=$&tuvk_clk_start to=$&t2
.endc
.end
