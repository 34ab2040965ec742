SC-channel bench (a CSA channel with a clocked baseline stage, through the pin map): the pulse rate the baseline sustains, and its droop
* Only a pulse that meets an auto-zero phase (or whose tail does) moves a sampled baseline: the
* sample then holds part of it for the next period. A train of 10 fC pulses (the gain bench's
* triangle, 1.2 ns) every 50 ns (20 MHz, 22 of them) runs from 100 ns before the second auto-zero phase until it
* ends, so it covers every arrival time that matters once (pulses in the amplify phase away from it
* leave nothing behind); the baseline after that phase against the one before it gives
*   shift     the baseline step (V, signed: tuvk_polarity*(after - before), negative = the
*             pulse's opposite side) that a 20 MHz rate of 10 fC leaves;
*   rate_1mv  the rate of 10 fC pulses at random times at which the mean baseline moves by 1 mV:
*             20 MHz x 1 mV / |shift| (the shift is linear in the rate: each pulse adds its part);
*   droop     |out(before) - out(100 ns into the first amplify phase)|: how far the held baseline
*             drifts over one amplify phase without pulses (leakage on the hold nodes), V.
* @measures rate_1mv shift droop
* @timeout 900
* The switches' charge (fC) is far under ngspice's default chgtol (10 fC) and their held step
* (tenths of a mV) under what reltol 1e-3 resolves: at the defaults the held baseline moved by
* 0.2 mV with the time step and the integration method; with these it holds to 0.01 mV.
.options reltol=1e-4 chgtol=1e-17
.param q=10f tc=1.2n
.param tp = {tuvk_clk_start + tuvk_clk_period*(1 - tuvk_clk_duty) - 100n}
Vdd vdd 0 {vdd}
Vref vref 0 {tuvk_vref}
Ib 0 ib {tuvk_ibias}
Cd in 0 6p
Iq in 0 pulse(0 {2*q/tc} {tp} 450p 750p 1p 50n 22)
Xch @dut input=in output=out vref=vref ibias=ib vdd=vdd vss=0
Cdisc out 0 50f
.control
let t_az = tuvk_clk_start + tuvk_clk_period*(1 - tuvk_clk_duty)
let t_end = tuvk_clk_start + tuvk_clk_period
let t_a = t_az - 150n
let t_b = t_end + 200n
let t_0 = tuvk_clk_start + 100n
let t_stop = t_end + 300n
tran 1n $&t_stop 0 20n
meas tran v0 find v(out) at=$&t_0
meas tran va find v(out) at=$&t_a
meas tran vb find v(out) at=$&t_b
let shift = tuvk_polarity*(vb - va)
let rate_1mv = 20e6*1e-3/abs(shift)
let droop = abs(va - v0)
.endc
.end
