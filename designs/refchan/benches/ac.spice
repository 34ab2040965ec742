CSA-channel bench (refchan and every channel of its kind, through the pin map): channel transfer and its high-pass corner
* Transimpedance from the sensor current to out (AC, 1 kHz - 10 GHz, 40
* points per decade). f_hp = the low-frequency -3 dB corner (first rising
* crossing of 1/sqrt(2) of the maximum); f_lp the high one (for the datasheet).
* @measures f_hp f_lp zt_max
Vdd vdd 0 {vdd}
Vref vref 0 {tuvk_vref}
Ib 0 ib {tuvk_ibias}
Cd in 0 6p
Iin in 0 dc 0 ac 1
Xch @dut input=in output=out vref=vref ibias=ib vdd=vdd vss=0
Cdisc out 0 50f
.control
ac dec 40 1k 10g
let zt = mag(v(out))
meas ac zt_max max zt
let ztn = zt/zt_max
meas ac f_hp when ztn=0.7071 rise=1
meas ac f_lp when ztn=0.7071 fall=last
wrdata ac.txt zt
.endc
.end
