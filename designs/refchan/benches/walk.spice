CSA-channel bench (refchan and every channel of its kind, through the pin map): time walk and gain linearity over 3-10 fC
* The sensor pulse (triangle, 450 ps peak, 1.2 ns collection) at 3, 4, 6,
* 8 and 10 fC. dev = tuvk_polarity (v(out) - baseline): the pulse, positive
* for either output polarity (the pin map's output role).
* Leading edge: dev crosses ONE fixed threshold, 6 mV past the baseline
* (jitter.spice uses the same and says why). CFD: fraction 0.4, delay
* 0.8 ns, i.e. the time where 0.4 dev(t) = dev(t - 0.8 ns). The delay line
* is test equipment of the bench (ideal buffer into a matched 50 Ohm line),
* not part of the channel. walk_le, walk_cfd = latest minus earliest
* crossing over the five charges.
* Linearity: amp(q) = peak of dev; gain_inl = the largest distance of
* amp(q) from its least-squares straight line over the five charges, as a
* fraction of amp(10 fC).
* Writes walk_q.txt (charge, both crossings, amplitude) and wave_<q>.txt
* (time, v(out)).
* @measures walk_le walk_cfd gain_inl
* @timeout 900
.param q=9f t0=20n tc=1.2n
Vdd vdd 0 {vdd}
Vref vref 0 {tuvk_vref}
Ib 0 ib {tuvk_ibias}
Cd in 0 6p
Iin in 0 pwl(0 0 {t0} 0 {t0+450p} {2*q/tc} {t0+tc} 0)
Xch @dut input=in output=out vref=vref ibias=ib vdd=vdd vss=0
Cdisc out 0 50f
Ecfd cfa 0 out 0 1
Tcfd cfa 0 cfb 0 z0=50 td=0.8n
Rcfd cfb 0 50
.control
set vth_le = 6e-3
let qs = vector(5)
let tlev = vector(5)
let tcfv = vector(5)
let ampv = vector(5)
echo "# q t_le t_cfd amp (C, s, s, V)" > walk_q.txt
let k = 0
foreach qq 3e-15 4e-15 6e-15 8e-15 10e-15
  alterparam q = $qq
  reset
  tran 10p 50n
  meas tran vb find v(out) at=19n
  let dev = tuvk_polarity*(v(out) - vb)
  let devd = tuvk_polarity*(v(cfb) - vb)
  let cfd = 0.4*dev - devd
  meas tran t_le when dev=$vth_le rise=1
  meas tran t_cf when cfd=0 fall=1 from=20.2n
  meas tran amp max dev from=19n to=50n
  echo "$qq $&t_le $&t_cf $&amp" >> walk_q.txt
  wrdata wave_{$qq}.txt v(out)
  set t_le_s = $&t_le
  set t_cf_s = $&t_cf
  set amp_s = $&amp
  setplot const
  let qs[k] = $qq
  let tlev[k] = $t_le_s
  let tcfv[k] = $t_cf_s
  let ampv[k] = $amp_s
  let k = k + 1
end
setplot const
let walk_le = vecmax(tlev) - vecmin(tlev)
let walk_cfd = vecmax(tcfv) - vecmin(tcfv)
let qm = mean(qs)
let am = mean(ampv)
let slope = mean((qs - qm)*(ampv - am))/mean((qs - qm)^2)
let resid = ampv - (am + slope*(qs - qm))
let gain_inl = vecmax(abs(resid))/ampv[4]
.endc
.end
