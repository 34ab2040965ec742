Channel bench (refchan_hit): the threshold in charge at trim codes 28 and 63 and the LSB in charge
* The sensor of refchan's benches (6 pF, triangular pulse of 1.2 ns) with a
* charge q set by a bench-only source (alter, no re-parse). For trim code
* 28 (a threshold near 6 mV) and code 63 (the top of the range) a
* bisection over q in 0..8 fC (eight transients of 15 ns: 8 fC / 256; the
* pulse starts 3 ns after the operating point, where the channel rests)
* finds the smallest charge that gives a hit without noise: q_nom, q_hi.
* The hit comes when the pulse has passed the DC threshold by enough, for
* long enough, to turn the comparator over (its dynamic threshold). lsb_q =
* (q_hi - q_nom)/35: the trim's step in charge (refchan's gain turns the
* discriminator's threshold in mV into charge at this corner and view).
* @measures q_nom q_hi lsb_q
* @timeout 900
.param t0=3n tc=1.2n
Vdd vdd 0 {vdd}
Vref vref 0 1.5
Ib 0 ib 10u
Id 0 id 5u
Cd in 0 6p
Vshp shp 0 pwl(0 0 {t0} 0 {t0+450p} {2e-15/tc} {t0+tc} 0)
Vqs qs 0 3
Bq in 0 I = v(qs)*v(shp)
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
let qth = vector(2)
let lo = 0
let hi = 0
let mid = 0
let j = 0
let hmax = 0
let k = 0
foreach code 28 63
  if $code = 63
    alter Vd0 dc = $&tuvk_vdd
    alter Vd1 dc = $&tuvk_vdd
    alter Vd5 dc = $&tuvk_vdd
  end
  let lo = 0
  let hi = 8
  let j = 0
  while j < 8
    let mid = (lo + hi)/2
    alter Vqs dc = $&mid
    tran 20p 15n
    meas tran hmax max v(hit) from=3n to=15n
    set hm_s = $&hmax
    setplot const
    if $hm_s > vh
      let hi = mid
    else
      let lo = mid
    end
    let j = j + 1
  end
  let qth[k] = (lo + hi)/2*1e-15
  let k = k + 1
end
setplot const
let q_nom = qth[0]
let q_hi = qth[1]
let lsb_q = (q_hi - q_nom)/35
.endc
.end
