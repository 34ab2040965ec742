refchan bench: time walk over 3-10 fC, leading edge and CFD
* The sensor pulse (triangle, 450 ps peak, 1.2 ns collection) at 3, 4, 6,
* 8 and 10 fC. Leading edge: out crosses 6 mV past its baseline (about 6
* sigma of the output noise). CFD: fraction 0.4, delay 0.8 ns, i.e. the time
* where 0.4 dev(t) = dev(t - 0.8 ns), with dev = baseline - out. The delay
* line is test equipment of the bench (ideal buffer into a matched 50 Ohm
* line), not part of the channel. walk = latest minus earliest crossing.
* Writes walk_q.txt (charge, both crossings) and wave_<q>.txt (time, v(out)).
* @measures walk_le walk_cfd
* @timeout 900
.param q=9f t0=20n tc=1.2n
Vdd vdd 0 {vdd}
Vref vref 0 1.5
Ib 0 ib 10u
Cd in 0 6p
Iin in 0 pwl(0 0 {t0} 0 {t0+450p} {2*q/tc} {t0+tc} 0)
Xch in out vref ib vdd 0 refchan
Cdisc out 0 50f
Ecfd cfa 0 out 0 1
Tcfd cfa 0 cfb 0 z0=50 td=0.8n
Rcfd cfb 0 50
.control
set tle = ( )
set tcf = ( )
echo "# q t_le t_cfd (C, s, s)" > walk_q.txt
foreach qq 3e-15 4e-15 6e-15 8e-15 10e-15
  alterparam q = $qq
  reset
  tran 10p 50n
  meas tran vb find v(out) at=19n
  let dev = vb - v(out)
  let devd = vb - v(cfb)
  let cfd = 0.4*dev - devd
  meas tran t_le when dev=6m rise=1
  meas tran t_cf when cfd=0 fall=1 from=20.2n
  echo "$qq $&t_le $&t_cf" >> walk_q.txt
  wrdata wave_{$qq}.txt v(out)
  set tle = ( $tle $&t_le )
  set tcf = ( $tcf $&t_cf )
end
let tlev = vector(5)
let tcfv = vector(5)
let k = 0
foreach t $tle
  let tlev[k] = $t
  let k = k + 1
end
let k = 0
foreach t $tcf
  let tcfv[k] = $t
  let k = k + 1
end
let walk_le = vecmax(tlev) - vecmin(tlev)
let walk_cfd = vecmax(tcfv) - vecmin(tcfv)
.endc
.end
