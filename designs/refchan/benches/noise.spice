refchan bench: output noise
* .noise at out referred to the sensor current source, integrated over
* 1 kHz - 10 GHz: the band holds everything the channel passes (its
* high-pass corner is near 1 MHz and its low-pass near 300 MHz), so the
* figure is the rms a discriminator at out sees. Also the noise at the CSA
* output over 1 MHz - 10 GHz for the hand analysis and the datasheet.
* @measures vnoise_rms vnoise_csa
Vdd vdd 0 {vdd}
Vref vref 0 1.5
Ib 0 ib 10u
Cd in 0 6p
Iin in 0 dc 0 ac 1
Xch in out vref ib vdd 0 refchan
Cdisc out 0 50f
.control
noise v(out) Iin dec 20 1k 10g
wrdata onoise.txt onoise_spectrum
setplot noise2
let vnoise_rms = onoise_total
noise v(xch.csa_out) Iin dec 20 1meg 10g
setplot noise4
let vnoise_csa = onoise_total
let vnoise_rms = noise2.vnoise_rms
.endc
.end
