CSA-channel bench (refchan and every channel of its kind, through the pin map): output noise and its equivalent noise charge
* .noise at out referred to the sensor current source, integrated over
* 1 kHz - 10 GHz: the band holds everything the channel passes (its
* high-pass corner is near 1 MHz and its low-pass near 300 MHz; above
* 1 GHz lies 1 % of the power), so vnoise_rms is the rms a discriminator
* at out sees. enc = vnoise_rms / gain_q, the noise in charge at the
* sensor, where gain_q is the peak charge gain of the same corner and view
* (9 fC, the gain bench's triangular pulse, its edge at 10 ps steps): the
* figure the spec row judges (spec.tsv gives the reason). Writes
* onoise.txt (the output noise density) for the datasheet. Probes only the
* pins, so the schematic and extracted views run the same deck.
* @measures enc vnoise_rms gain_q
.param q=9f t0=20n tc=1.2n
Vdd vdd 0 {vdd}
Vref vref 0 {tuvk_vref}
Ib 0 ib {tuvk_ibias}
Cd in 0 6p
Iin in 0 dc 0 ac 1
Iq in 0 pwl(0 0 {t0} 0 {t0+450p} {2*q/tc} {t0+tc} 0)
Xch @dut input=in output=out vref=vref ibias=ib vdd=vdd vss=0
Cdisc out 0 50f
.control
noise v(out) Iin dec 20 1k 10g
* the spectrum is in the analysis' first plot (noise leaves its totals plot current)
setplot noise1
wrdata onoise.txt onoise_spectrum
setplot noise2
let vn = onoise_total
set vn_s = $&vn
tran 10p 60n
meas tran vb find v(out) at=19n
let dev = tuvk_polarity*(v(out) - vb)
meas tran amp max dev from=19n to=60n
let gain_q = amp/9e-15
let vnoise_rms = $vn_s
let enc = vnoise_rms/gain_q
.endc
.end
