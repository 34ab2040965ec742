SC-channel bench (a CSA channel with a clocked baseline stage, through the pin map): jitter at 9 fC and 3 fC from noisy transients
* refchan's jitter bench (designs/refchan/benches/jitter.spice) for a clocked stage, two changes:
* (1) the noise fit and the check read the continuous noise at amp_out (the gain stage's output
* before the hold capacitor, a net of the channel's top cell), which out follows in the amplify
* phase: a .noise at out sees the operating point's auto-zero phase (out tied to vref through the
* reset path), not the phase the pulses are timed in; (2) every transient stays inside the first
* amplify phase (the kit's clock opens it at tuvk_clk_start and the next auto-zero starts a
* period*(1 - duty) later, 9 us with scbase's clock): the train ends at 4.3 us.
* The held kT/C sample is constant within a phase and moves no crossing. (3) For CI's time, 40
* pairs (not 80: the sigma of 40 crossings is known to +-11 %, against margins of 3x in refchan's
* schematic figures) and 1 us of noise alone for the check (not 3 us).
* (4) Gear integration: with trrandom sources in the circuit, ngspice 45's trapezoidal rule stopped
* at the clock's first edge ("timestep too small" at tuvk_clk_start, at ff and ss; without the
* noise sources, or with gear, the same deck runs through). (5) The train is judged from tset =
* 200 ns (0.2u below), not 1 us: refchan's 1 us lets its restorer settle on the train's mean; here nothing
* high-passes the train (the CSA's feedback and the stage's pole-zero settle in 3-4 ns, the kit's
* clock opened the auto-zero at 5 ns), and each transient is 0.8 us shorter (the deck's time:
* three noisy transients of 1 us take 33 s each at 200 ps steps).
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
* 1 us agrees with .noise at amp_out (1 kHz - 10 GHz); otherwise no jitter is written.
* Signal: a train of sensor pulses (triangle, 450 ps rise, 1.2 ns; pulse()
* with a 1 ps top, peak q/0.601 ns so the area is q), 9 fC at
* t0 + k*100 ns and 3 fC 50 ns later, 40 pairs after tset = 200 ns of settling.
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
.options method=gear
.param t0=20.1n per=100n na_i=0 na_e=0 qa=9f qb=3f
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
noise v(xch.amp_out) Iac dec 20 1k 10g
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
* 2. noiseless train: baseline, amplitudes, thresholds and slopes
tran 20p 0.3u
meas tran vb find v(out) at=0.219u
let dev = tuvk_polarity*(v(out) - vb)
meas tran a9 max dev from=0.22u to=0.26u
meas tran a3 max dev from=0.27u to=0.3u
let th9 = 0.5*a9
let th3 = 0.5*a3
meas tran c9 when dev=th9 rise=1 from=0.22u
meas tran c3 when dev=th3 rise=1 from=0.27u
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
tran 200p 1.2u 0 200p
meas tran vavg avg v(out) from=0.2u to=1.2u
let vz = v(out) - vavg
meas tran vn_tran rms vz from=0.2u to=1.2u
let vn_ratio = vn_tran/$vn_ac
set vn_tran_s = $&vn_tran
set vn_ratio_s = $&vn_ratio
* 4. noisy train: one crossing per pulse, in its own window
alterparam qa = 9f
alterparam qb = 3f
reset
tran 200p 4.3u 0 200p
let np = 40
let t9 = vector(40)
let t3 = vector(40)
let u9 = vector(40)
let u3 = vector(40)
let devn = tuvk_polarity*(v(out) - $vb_s)
let k = 0
while k < np
  let w9 = 0.2u + 10n + k*100n
  let w9b = w9 + 40n
  let w3 = w9 + 50n
  let w3b = w3 + 40n
  set w9_s = $&w9
  set w9b_s = $&w9b
  set w3_s = $&w3
  set w3b_s = $&w3b
  meas tran x9 when devn=$th9_s rise=1 from=$w9_s to=$w9b_s
  meas tran x3 when devn=$th3_s rise=1 from=$w3_s to=$w3b_s
  meas tran y9 when devn=$vth_le rise=1 from=$w9_s to=$w9b_s
  meas tran y3 when devn=$vth_le rise=1 from=$w3_s to=$w3b_s
  let t9[k] = x9 - k*100n
  let t3[k] = x3 - k*100n
  let u9[k] = y9 - k*100n
  let u3[k] = y3 - k*100n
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
let t_az = tuvk_clk_start + tuvk_clk_period*(1 - tuvk_clk_duty)
if t_az < 4.3u
  echo "tuvk bench: the amplify phase ends at $&t_az s, before the train's end (4.3 us)"
  unlet jit9 jit3 jit9_le jit3_le
end
if abs(vn_ratio - 1) > 0.15
  echo "tuvk bench: noise-source rms $&vn_tran V is not within 15 % of .noise $vn_ac V"
  unlet jit9 jit3 jit9_le jit3_le
end
.endc
.end
