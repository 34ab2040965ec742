SC-channel bench (a CSA channel with a clocked baseline stage, through the pin map): output noise with the CSA in front, continuous and held (kT/C), and its equivalent noise charge
* A clocked stage has no operating point in its amplify phase (its hold node floats), so the noise
* is read in two parts, both at the operating point (the auto-zero phase) over 1 kHz - 10 GHz:
*   vn_cont  the noise at amp_out (the gain stage's output before the hold capacitor, a net of the
*            channel's top cell): in the amplify phase out follows amp_out through Co (x0.97 with
*            the discriminator's 50 fF; taken as 1, the larger);
*   vn_held  the noise across the hold capacitor, v(amp_out) - v(out): what the auto-zero stores
*            when it opens and the output keeps for the whole amplify phase (the reset resistor's
*            kT/C and the channel's noise low-passed by the reset path's R*Co); its variance at the
*            sampling instant is the integral of its spectrum.
* The two are uncorrelated for every frequency the held sample carries above 1/period; below it the
* auto-zero subtracts the slow noise it also stores (correlated double sampling): the sum in power
*   vnoise_rms = sqrt(vn_cont^2 + vn_held^2)
* is therefore the larger figure. enc = vnoise_rms / gain_q, the noise in charge at the sensor,
* gain_q the peak charge gain of the same corner and view (9 fC, the gain bench's triangular pulse,
* in the amplify phase). Writes onoise.txt (the continuous density at amp_out) for the datasheet.
* @measures enc vnoise_rms gain_q vn_cont vn_held
* The switches' charge (fC) is far under ngspice's default chgtol (10 fC) and their held step
* (tenths of a mV) under what reltol 1e-3 resolves: at the defaults the held baseline moved by
* 0.2 mV with the time step and the integration method; with these it holds to 0.01 mV.
.options reltol=1e-4 chgtol=1e-17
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
noise v(xch.amp_out) Iin dec 20 1k 10g
setplot noise1
wrdata onoise.txt onoise_spectrum
setplot noise2
let vc = onoise_total
set vc_s = $&vc
noise v(xch.amp_out,out) Iin dec 20 1k 10g
let vh = onoise_total
set vh_s = $&vh
tran 10p 60n
meas tran vb find v(out) at=19n
let dev = tuvk_polarity*(v(out) - vb)
meas tran amp max dev from=19n to=60n
let gain_q = amp/9e-15
let vn_cont = $vc_s
let vn_held = $vh_s
let vnoise_rms = sqrt(vn_cont^2 + vn_held^2)
let enc = vnoise_rms/gain_q
.endc
.end
