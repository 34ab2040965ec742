CSA-channel bench (refchan and every channel of its kind, through the pin map): jitter at 9 fC and 3 fC from noisy transients
* Noise model sized from this corner's .noise: the input-referred noise of
* the channel (inoise, A/sqrt(Hz) at the sensor) is fitted as i^2(f) =
* a + b f^2 at 20 MHz and 316 MHz (parallel white noise plus series noise
* seen through the input capacitance). Two noise sources reproduce it:
* a white current In across the detector (a) and a white voltage Vn in
* series with the detector capacitance, e^2 = b / (2 pi Cd)^2, so that its
* current through Cd has density b f^2. Each is a Gaussian trrandom
* source (a new value every TS = 200 ps, rms = sqrt(PSD / (2 TS))) behind
* an RC of 100 ps (white to 1.6 GHz, five times the channel's bandwidth;
* -4 % of density at 316 MHz; the RC resistors are noiseless, noisy=0, so
* .noise sees only the channel), applied by E (Vn) and G (In, 1 S).
* trrandom, not trnoise: ngspice 45 seeds trnoise's generator from its
* process id (two runs of one deck differed by 8 % in jitter), trrandom's
* from setseed, so a deck repeats exactly. The pulses start at t0 = 20.1 ns,
* off the 200 ps noise grid (at 20 ns the extracted view aborted).
* Check (tolerance 15 %): the rms of out with noise and no signal over
* 1.5 us (after 0.5 us, about 4 restorer time constants, for the noise to
* reach its steady state) agrees with .noise (1 kHz - 10 GHz); otherwise no
* jitter is written.
* Signal: a train of sensor pulses (triangle, 450 ps rise, 1.2 ns; pulse()
* with a 1 ps top, peak q/0.601 ns so the area is q), 9 fC at
* t0 + k*50 ns and 3 fC 25 ns later, 80 pairs after 1 us of settling. The
* period: refchan's 9 fC pulse is back within 0.1 mV of its baseline 10 ns
* after it starts (then its undershoot, under 1 mV, returns over about
* 150 ns: the same in every period of the train, so it moves no crossing
* from one pair to the next); 50 ns instead of 100 ns halves the noisy
* transient (its 200 ps noise steps make ngspice take about 4 steps per
* noise step: this bench was 84 % of CI's deck time).
* Thresholds: (a) half of each charge's noiseless amplitude (in the train's
* steady state), the best a constant-fraction discriminator can do:
* jit9, jit3 = sigma of those crossing times, jit9_est, jit3_est =
* sigma_V / (dV/dt at the threshold) (seed 000, 5.3); (b) ONE fixed
* threshold for both charges, as a leading-edge discriminator has:
* vth_le = 6 mV past the baseline (6 sigma of the 1 mV the noise row
* allows: Rice's rate of noise crossings, about 100 MHz x exp(-18), is
* below 1 Hz; half the 3 fC pulse at the 4 mV/fC gain floor; walk.spice
* uses the same threshold): jit9_le, jit3_le.
* The pulse is judged by dev = tuvk_polarity (v(out) - baseline), positive
* for either output polarity (the pin map's output role).
* @measures jit9 jit3 jit9_est jit3_est jit9_le jit3_le vn_tran vn_ratio
* @timeout 1200
.param t0=20.1n per=50n na_i=0 na_e=0 qa=9f qb=3f
Vdd vdd 0 {vdd}
Vref vref 0 {tuvk_vref}
Ib 0 ib {tuvk_ibias}
Cd sns 0 6p
Vre re 0 dc 0 trrandom(2 200p 0 {na_e} 0)
Rfe re fe 1k noisy=0
Cfe fe 0 100f
En sns in fe 0 1
Vri ri 0 dc 0 trrandom(2 200p 0 {na_i} 0)
Rfi ri fi 1k noisy=0
Cfi fi 0 100f
Gi in 0 fi 0 1
Ia in 0 pulse(0 {qa/0.601n} {t0} 450p 750p 1p {per})
Ib3 in 0 pulse(0 {qb/0.601n} {t0+per/2} 450p 750p 1p {per})
Iac in 0 dc 0 ac 1
Xch @dut input=in output=out vref=vref ibias=ib vdd=vdd vss=0
Cdisc out 0 50f
.control
* the fixed leading-edge threshold (V past the baseline; see above)
set vth_le = 6e-3
* 1. input-referred noise, fitted
noise v(out) Iac dec 20 1k 10g
setplot noise1
* points 86 and 110 of 20 per decade from 1 kHz: 20 MHz and 316 MHz
let f1 = real(frequency[86])
let f2 = real(frequency[110])
let i1 = inoise_spectrum[86]
let i2 = inoise_spectrum[110]
let bfit = (i2^2 - i1^2)/(f2^2 - f1^2)
let afit = i1^2 - bfit*f1^2
let nai = sqrt(afit/(2*200p))
let nae = sqrt(bfit)/(2*pi*6p)*sqrt(1/(2*200p))
set nai_s = $&nai
set nae_s = $&nae
setplot noise2
set vn_ac = $&onoise_total
* 2. noiseless train: baseline, amplitudes, thresholds and slopes (pair 20,
* the first after 1 us: 9 fC at 1.0201 us, 3 fC at 1.0451 us; 50 ps steps,
* a 20th of the 1 ns edge)
tran 50p 1.07u
meas tran vb find v(out) at=1.019u
let dev = tuvk_polarity*(v(out) - vb)
meas tran a9 max dev from=1.02u to=1.04u
meas tran a3 max dev from=1.045u to=1.065u
let th9 = 0.5*a9
let th3 = 0.5*a3
meas tran c9 when dev=th9 rise=1 from=1.02u
meas tran c3 when dev=th3 rise=1 from=1.045u
let sl = deriv(dev)
meas tran s9 find sl at=c9
meas tran s3 find sl at=c3
set vb_s = $&vb
set th9_s = $&th9
set th3_s = $&th3
set s9_s = $&s9
set s3_s = $&s3
* 3. noise alone: the noise sources' rms at the output against .noise
alterparam na_i = $nai_s
alterparam na_e = $nae_s
alterparam qa = 0
alterparam qb = 0
reset
tran 200p 2u 0 200p
meas tran vavg avg v(out) from=0.5u to=2u
let vz = v(out) - vavg
meas tran vn_tran rms vz from=0.5u to=2u
let vn_ratio = vn_tran/$vn_ac
set vn_tran_s = $&vn_tran
set vn_ratio_s = $&vn_ratio
* 4. noisy train: one crossing per pulse, in its own window (from 5 ns
* before the pulse to 15 ns after it; the 80 pairs from 1.0201 us)
alterparam qa = 9f
alterparam qb = 3f
reset
tran 200p 5.02u 0 200p
let np = 80
let t9 = vector(80)
let t3 = vector(80)
let u9 = vector(80)
let u3 = vector(80)
let devn = tuvk_polarity*(v(out) - $vb_s)
let k = 0
while k < np
  let w9 = 1.0151u + k*50n
  let w9b = w9 + 20n
  let w3 = w9 + 25n
  let w3b = w3 + 20n
  set w9_s = $&w9
  set w9b_s = $&w9b
  set w3_s = $&w3
  set w3b_s = $&w3b
  meas tran x9 when devn=$th9_s rise=1 from=$w9_s to=$w9b_s
  meas tran x3 when devn=$th3_s rise=1 from=$w3_s to=$w3b_s
  meas tran y9 when devn=$vth_le rise=1 from=$w9_s to=$w9b_s
  meas tran y3 when devn=$vth_le rise=1 from=$w3_s to=$w3b_s
  let t9[k] = x9 - k*50n
  let t3[k] = x3 - k*50n
  let u9[k] = y9 - k*50n
  let u3[k] = y3 - k*50n
  let k = k + 1
end
let m9 = mean(t9)
let m3 = mean(t3)
let jit9 = sqrt(mean((t9 - m9)^2)*np/(np - 1))
let jit3 = sqrt(mean((t3 - m3)^2)*np/(np - 1))
let jit9_le = sqrt(mean((u9 - mean(u9))^2)*np/(np - 1))
let jit3_le = sqrt(mean((u3 - mean(u3))^2)*np/(np - 1))
let jit9_est = $vn_tran_s/abs($s9_s)
let jit3_est = $vn_tran_s/abs($s3_s)
let vn_tran = $vn_tran_s
let vn_ratio = $vn_ratio_s
if abs(vn_ratio - 1) > 0.15
  echo "tuvk bench: noise-source rms $&vn_tran V is not within 15 % of .noise $vn_ac V"
  unlet jit9 jit3 jit9_le jit3_le
end
.endc
.end
