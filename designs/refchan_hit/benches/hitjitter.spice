Channel bench (refchan_hit): jitter at the digital hit at 9 fC and 3 fC from noisy transients
* refchan's jitter bench (designs/refchan/benches/jitter.spice gives the
* noise model in full), read at the hit: the channel's input-referred noise
* from this corner's .noise (inoise at the sensor, fitted as a + b f^2 at
* 20 MHz and 316 MHz) is reproduced by a white current In across the
* detector and a white voltage Vn in series with it, each a trrandom
* source (seeded by setseed: the deck repeats exactly; a new value every
* 200 ps) behind a noiseless RC of 100 ps. The discriminator's own noise
* is not in the sources: its input-referred noise (about 0.2 mV rms, hand,
* MILESTONE.md of designs/disc) is 2 % of the channel's 1 mV in quadrature.
* Check (tolerance 15 %): the rms of ana (refchan's output, the
* discriminator's input) with noise and no signal over 0.5 us agrees with
* .noise at ana (1 kHz - 10 GHz); otherwise no jitter is written.
* Signal: after 300 ns, 10 pairs of sensor pulses (triangle, 450 ps rise,
* 1.2 ns), 9 fC at t0 + k 100 ns and 3 fC 50 ns later. Trim code 28 (a
* threshold near 6 mV, 6 sigma of the channel's noise). jit9_hit,
* jit3_hit = sigma of the times hit rises through vdd/2, each pulse in its
* own 40 ns window; nhit = rising edges of hit over the noisy train (20:
* one per pulse, no noise hit, none missed).
* @measures jit9_hit jit3_hit nhit vn_tran vn_ratio
* @timeout 1800
.param t0=300.1n per=100n na_i=0 na_e=0 qa=9f qb=3f
Vdd vdd 0 {vdd}
Vref vref 0 1.5
Ib 0 ib 10u
Id 0 id 5u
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
Vwr wr 0 {vdd}
Vrd rd 0 0
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 {vdd}
Vd3 d3 0 {vdd}
Vd4 d4 0 {vdd}
Vd5 d5 0 0
Rq0 q0 0 10meg
Rq1 q1 0 10meg
Rq2 q2 0 10meg
Rq3 q3 0 10meg
Rq4 q4 0 10meg
Rq5 q5 0 10meg
Xh in hit vref ib id d0 d1 d2 d3 d4 d5 wr rd q0 q1 q2 q3 q4 q5 vdd 0 refchan_hit
Chit hit 0 20f
.control
let vh = tuvk_vdd/2
set vh_s = $&vh
* 1. input-referred noise, fitted
noise v(xh.ana) Iac dec 20 1k 10g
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
* 2. noise alone: the sources' rms at ana against .noise
alterparam na_i = $nai_s
alterparam na_e = $nae_s
alterparam qa = 0
alterparam qb = 0
reset
tran 200p 0.7u 0 200p
meas tran vavg avg v(xh.ana) from=0.2u to=0.7u
let vz = v(xh.ana) - vavg
meas tran vn_tran rms vz from=0.2u to=0.7u
let vn_ratio = vn_tran/$vn_ac
set vn_tran_s = $&vn_tran
set vn_ratio_s = $&vn_ratio
* 3. noisy train, the hit's rising edge per pulse
alterparam qa = 9f
alterparam qb = 3f
reset
tran 200p 1.3u 0 200p
let np = 10
let t9 = vector(10)
let t3 = vector(10)
let k = 0
while k < np
  let w9 = 300n + k*100n
  let w9b = w9 + 40n
  let w3 = w9 + 50n
  let w3b = w3 + 40n
  set w9_s = $&w9
  set w9b_s = $&w9b
  set w3_s = $&w3
  set w3b_s = $&w3b
  meas tran x9 when v(hit)=$vh_s rise=1 from=$w9_s to=$w9b_s
  meas tran x3 when v(hit)=$vh_s rise=1 from=$w3_s to=$w3b_s
  let t9[k] = x9 - k*100n
  let t3[k] = x3 - k*100n
  let k = k + 1
end
let n = 0
let kk = 1
while kk <= 40
  set kk_s = $&kk
  let tr = -1
  meas tran tr when v(hit)=$vh_s rise=$kk_s from=250n
  if tr > 0
    let n = n + 1
  end
  let kk = kk + 1
end
let nhit = n
let jit9_hit = sqrt(mean((t9 - mean(t9))^2)*np/(np - 1))
let jit3_hit = sqrt(mean((t3 - mean(t3))^2)*np/(np - 1))
let vn_tran = $vn_tran_s
let vn_ratio = $vn_ratio_s
if abs(vn_ratio - 1) > 0.15
  echo "tuvk bench: noise-source rms $&vn_tran V is not within 15 % of .noise $vn_ac V"
  unlet jit9_hit jit3_hit
end
.endc
.end
