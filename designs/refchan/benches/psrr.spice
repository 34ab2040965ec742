refchan bench: power-supply rejection at 1 MHz
* A 1 V AC source rides on vdd; psrr_1m = -20 log10 |v(out)/v(vdd)| at
* 1 MHz, the attenuation from supply ripple to the discriminator input.
* @measures psrr_1m
Vdd vdd 0 dc {vdd} ac 1
Vref vref 0 1.5
Ib 0 ib 10u
Cd in 0 6p
Xch in out vref ib vdd 0 refchan
Cdisc out 0 50f
.control
ac dec 20 100k 10meg
let a = mag(v(out))/mag(v(vdd))
meas ac a1m find a at=1meg
let psrr_1m = -20*log10(a1m)
.endc
.end
