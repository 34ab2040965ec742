Channel bench (refchan_hit): leading-edge walk and latency at the digital hit over 3-10 fC
* Sensor (refchan's benches): 6 pF detector and a triangular current pulled
* out of in, 0 at t0 = 3 ns (the transient starts at the channel's
* operating point, where it rests), peak at t0 + 450 ps, 0 again at
* t0 + 1.2 ns;
* its charge q set by a bench-only source (q x a unit pulse of 1 fC), so
* the five charges 3, 4, 6, 8, 10 fC run as five transients of one circuit
* (alter, no re-parse). Trim code 28 (a threshold near 6 mV below the
* baseline, about 1.1 fC), register transparent.
* t_k = the time hit rises through vdd/2 less t0 (sensor to hit);
* walk_hit = latest less earliest over the five (the leading-edge walk at
* the digital output: the pulse's own and the comparator's); lat3 = t at
* 3 fC; nfire = charges that gave a hit (5). Writes walk_hit.txt (q, t).
* @measures walk_hit lat3 lat10 nfire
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
set vh_s = $&vh
let tv = vector(5)
let nf = 0
let k = 0
let th = 0
echo "# q t_hit (fC, s from the sensor pulse)" > walk_hit.txt
foreach qq 3 4 6 8 10
  alter Vqs dc = $qq
  tran 10p 15n
  let th = -1
  meas tran th when v(hit)=$vh_s rise=1 from=3n
  if th > 0
    let nf = nf + 1
  end
  let tk = th - 3n
  echo "$qq $&tk" >> walk_hit.txt
  set tk_s = $&tk
  setplot const
  let tv[k] = $tk_s
  let k = k + 1
end
setplot const
let nfire = nf
if nf = 5
  let walk_hit = vecmax(tv) - vecmin(tv)
  let lat3 = tv[0]
  let lat10 = tv[4]
end
.endc
.end
