Discriminator bench: comparator delay and its spread over 3-10 fC (leading-edge walk of the block)
* Code 29 (a threshold near 6 mV, the refchan benches' leading-edge
* threshold) is set on the data lines with the register transparent; a DC
* sweep first finds this corner's threshold th (distance below vref at
* which hit rises through vdd/2: 1 mV steps over vref +- 20 mV, then 0.05 mV
* steps over +- 1 mV round that crossing). Then one transient (10 ps steps at most):
* five refchan-like pulses on in, 25 ns apart, each falling linearly from vref by A in 1 ns,
* held 1 ns, back in 5 ns, with A = 5 mV/fC x 3, 4, 6, 8, 10 fC (5 mV/fC:
* between refchan's extracted ss gain 4.4 and schematic tt gain 6.0).
* delay_k = the time hit rises through vdd/2 less the time in crosses
* vref - th (the threshold proper: what the comparator adds to the
* analogue leading edge). delay3: at 3 fC (the smallest overdrive, the
* longest); delay_spread: largest less smallest over the five (the walk the
* comparator adds over 3-10 fC at one fixed threshold); nhits: rising
* edges of hit in the whole transient (5: one per pulse, no chatter on a
* slow edge, none missed). A hit that never comes counts as a delay of 1 s
* (never), so a dead comparator fails the rows instead of leaving them
* without a value. Writes wave_hit.txt (time, in, hit).
* @measures delay3 delay10 delay_spread nhits th_delay
* @timeout 900
.param a1=15m a2=20m a3=30m a4=40m a5=50m
* KLU, ngspice's sparse solver for large circuits: the extracted view's supply networks (about
* 5000 parasitic resistors after reduction, star-mesh cliques on vss and vdd) make every Newton
* step a factorisation of a dense-ish 500-node matrix; KLU factors it about 4x faster than the
* default solver, and gives the same figures (delay bench, extracted, tt: 2.90961 ns and
* 0.92751 ns both ways, every digit ngspice prints).
.options klu
Vdd vdd 0 {vdd}
Vref vref 0 1.5
Vin in 0 pwl(0 1.5
+ 20n 1.5 21n {1.5-a1} 22n {1.5-a1} 27n 1.5
+ 45n 1.5 46n {1.5-a2} 47n {1.5-a2} 52n 1.5
+ 70n 1.5 71n {1.5-a3} 72n {1.5-a3} 77n 1.5
+ 95n 1.5 96n {1.5-a4} 97n {1.5-a4} 102n 1.5
+ 120n 1.5 121n {1.5-a5} 122n {1.5-a5} 127n 1.5)
Ib 0 ib 5u
Vwr wr 0 {vdd}
Vrd rd 0 0
Vd0 d0 0 {vdd}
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
Xd in vref ib hit d0 d1 d2 d3 d4 d5 wr rd q0 q1 q2 q3 q4 q5 vdd 0 disc
Chit hit 0 20f
.control
let vh = tuvk_vdd/2
set vh_s = $&vh
let vt = -1
dc Vin 1.52 1.48 -1e-3
meas dc vt when v(hit)=$vh_s rise=1
if vt > 0
  let hi = vt + 1e-3
  let lo = vt - 1e-3
  let vt = -1
  dc Vin $&hi $&lo -0.05e-3
  meas dc vt when v(hit)=$vh_s rise=1
end
if vt < 0
  echo "tuvk bench: hit does not rise through vdd/2 within vref +- 20 mV: the delays are read at the nominal 6 mV"
  let vt = 1.5 - 6e-3
end
let th = 1.5 - vt
set vt_s = $&vt
set th_s = $&th
tran 10p 145n
let dl = vector(5)
let k = 0
while k < 5
  let kk = k + 1
  set kk_s = $&kk
  meas tran tin when v(in)=$vt_s fall=$kk_s
  let thit = -1
  meas tran thit when v(hit)=$vh_s rise=$kk_s
  let dl[k] = thit - tin
  if thit < 0
    let dl[k] = 1
  end
  let k = k + 1
end
let n = 0
let kk = 1
while kk <= 10
  set kk_s = $&kk
  let tr = -1
  meas tran tr when v(hit)=$vh_s rise=$kk_s
  if tr > 0
    let n = n + 1
  end
  let kk = kk + 1
end
wrdata wave_hit.txt v(in) v(hit)
let delay3 = dl[0]
let delay10 = dl[4]
let delay_spread = vecmax(dl) - vecmin(dl)
let nhits = n
let th_delay = $th_s
.endc
.end
