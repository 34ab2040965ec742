SC-channel bench (a CSA channel with a clocked baseline stage, through the pin map): power-supply rejection at 1 MHz in the amplify phase
* A clocked stage is judged where it works: in its amplify phase, after the auto-zero has sampled
* its baseline, so a small-signal .ac at the operating point (the auto-zero phase, out tied to vref)
* would hide what matters. A 10 mV, 1 MHz sine rides on vdd from t = 0; out is read from 1 us to
* 3 us of the amplify phase (the kit's clock opens the auto-zero at tuvk_clk_start; the next one
* comes a period later): psrr_1m = -20 log10(a_out / 10 mV), a_out half the peak-to-peak of out.
* @measures psrr_1m
* The switches' charge (fC) is far under ngspice's default chgtol (10 fC) and their held step
* (tenths of a mV) under what reltol 1e-3 resolves: at the defaults the held baseline moved by
* 0.2 mV with the time step and the integration method; with these it holds to 0.01 mV.
.options reltol=1e-4 chgtol=1e-17
Vdd vdd 0 dc {vdd} sin({vdd} 10m 1meg)
Vref vref 0 {tuvk_vref}
Ib 0 ib {tuvk_ibias}
Cd in 0 6p
Xch @dut input=in output=out vref=vref ibias=ib vdd=vdd vss=0
Cdisc out 0 50f
.control
tran 1n 3u 0 5n
meas tran vmax max v(out) from=1u to=3u
meas tran vmin min v(out) from=1u to=3u
let a_out = (vmax - vmin)/2
let psrr_1m = -20*log10(a_out/10m)
.endc
.end
