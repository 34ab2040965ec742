CSA-channel bench (refchan and every channel of its kind, through the pin map): power-supply rejection at 1 MHz
* A 1 V AC source rides on vdd; psrr_1m = -20 log10 |v(out)/v(vdd)| at
* 1 MHz, the attenuation from supply ripple to the discriminator input.
* @measures psrr_1m
Vdd vdd 0 dc {vdd} ac 1
Vref vref 0 {tuvk_vref}
Ib 0 ib {tuvk_ibias}
Cd in 0 6p
Xch @dut input=in output=out vref=vref ibias=ib vdd=vdd vss=0
Cdisc out 0 50f
.control
ac dec 20 100k 10meg
let a = mag(v(out))/mag(v(vdd))
meas ac a1m find a at=1meg
let psrr_1m = -20*log10(a1m)
.endc
.end
