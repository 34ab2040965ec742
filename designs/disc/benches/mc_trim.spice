Discriminator bench: threshold dispersion before and after trimming, Monte Carlo (device mismatch)
* Each run (reset: a new draw of every device's mismatch) is one pixel,
* trimmed by the bench as the chip's calibration would to the target
* T = 6 mV below vref (the refchan benches' leading-edge threshold: 6
* sigma of the channel's 1 mV noise). A threshold is the distance below
* vref at which hit rises through vdd/2 as in falls, found by DC sweeps of
* in (the DC gain at the threshold is about 1.6e4: hit's edge is 0.2 mV wide).
*  1. pre-trim: at the nominal code of T (16 + round(T / LSB) with the
*     design LSB 0.48 mV: code 28) a sweep at 1 mV steps over T +- 15 mV
*     and one at 0.05 mV over +-1 mV round its crossing: th_nom;
*     pre = th_nom - T.
*  2. calibration: the guess c = 28 - round(pre / 0.48 mV); th(c) by a
*     sweep at 0.05 mV over T +- 1.5 mV (+-15 mV at 1 mV first if it is
*     not there); then its neighbour on T's side, c + 1 if th(c) < T, else
*     c - 1, the same way; while the neighbour is the nearer of the two the
*     search moves on (at most 6 steps): the trim is the code whose threshold
*     is nearest to T among its neighbours, as a calibration that scans
*     the codes finds it. post = th(trim) - T.
* The register is held transparent (wr high), its data lines set by alter.
* Per run: pre, post (V) and code (the trim code; 0 or 63 says the pixel
* sits at an end of the trim range). The rows judge post_rms (the residual
* dispersion and any systematic error together) and pre_rms.
* @permeasures pre post code
* @runs 40
* @timeout 2400
* KLU, ngspice's sparse solver for large circuits: the extracted view's supply networks (about
* 5000 parasitic resistors after reduction, star-mesh cliques on vss and vdd) make every Newton
* step a factorisation of a dense-ish 500-node matrix; KLU factors it about 4x faster than the
* default solver, and gives the same figures (delay bench, extracted, tt: 2.90961 ns and
* 0.92751 ns both ways, every digit ngspice prints).
.options klu
Vdd vdd 0 {vdd}
Vref vref 0 1.5
Vin in 0 1.5
Ib 0 ib 5u
Vwr wr 0 {vdd}
Vrd rd 0 0
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Rq0 q0 0 10meg
Rq1 q1 0 10meg
Rq2 q2 0 10meg
Rq3 q3 0 10meg
Rq4 q4 0 10meg
Rq5 q5 0 10meg
Xd in vref ib hit d0 d1 d2 d3 d4 d5 wr rd q0 q1 q2 q3 q4 q5 vdd 0 disc
.control
* every vector that crosses analyses is made here, before the first one, in
* the const plot that every later plot sees
let tgt = 6e-3
let cnom = 28
let vh = tuvk_vdd/2
set vh_s = $&vh
let vtgt = 1.5 - tgt
let pre = 0
let post = 0
let code = 0
let cset = 0
let r = 0
let k = 0
let bit = 0
let lvl = 0
let hi = 0
let lo = 0
let vt = 0
let c = 0
let e = 0
let ea = 0
let eb = 0
let cb = 0
let it = 0
let done = 0
let run = 0
while run < tuvk_runs
  reset
  * --- 1. pre-trim threshold at the nominal code
  let cset = cnom
  let r = cset
  let k = 0
  while k < 6
    let bit = r - 2*floor(r/2)
    let r = floor(r/2)
    let lvl = bit*tuvk_vdd
    set k_s = $&k
    alter vd{$k_s} dc = $&lvl
    let k = k + 1
  end
  let hi = vtgt + 15e-3
  let lo = vtgt - 15e-3
  let vt = -1
  dc Vin $&hi $&lo -1e-3
  meas dc vt when v(hit)=$vh_s rise=1
  let hi = vt + 1e-3
  let lo = vt - 1e-3
  dc Vin $&hi $&lo -0.05e-3
  meas dc vt when v(hit)=$vh_s rise=1
  let pre = 1.5 - vt - tgt
  * --- 2. the guess and its neighbours
  let c = cnom - floor(pre/0.48e-3 + 0.5)
  let it = 0
  let done = 0
  let cset = c
  while done = 0
    if cset < 0
      let cset = 0
    end
    if cset > 63
      let cset = 63
    end
    let r = cset
    let k = 0
    while k < 6
      let bit = r - 2*floor(r/2)
      let r = floor(r/2)
      let lvl = bit*tuvk_vdd
      set k_s = $&k
      alter vd{$k_s} dc = $&lvl
      let k = k + 1
    end
    let hi = vtgt + 1.5e-3
    let lo = vtgt - 1.5e-3
    let vt = -1
    dc Vin $&hi $&lo -0.05e-3
    meas dc vt when v(hit)=$vh_s rise=1
    if vt < 0
      let hi = vtgt + 15e-3
      let lo = vtgt - 15e-3
      dc Vin $&hi $&lo -1e-3
      meas dc vt when v(hit)=$vh_s rise=1
      let hi = vt + 1e-3
      let lo = vt - 1e-3
      dc Vin $&hi $&lo -0.05e-3
      meas dc vt when v(hit)=$vh_s rise=1
    end
    let e = 1.5 - vt - tgt
    if it = 0
      let ea = e
      let c = cset
      if e < 0
        let cset = c + 1
      else
        let cset = c - 1
      end
    else
      if abs(e) < abs(ea)
        let ea = e
        let c = cset
        if e < 0
          let cset = c + 1
        else
          let cset = c - 1
        end
      else
        let done = 1
      end
    end
    if cset < 0 or cset > 63
      let done = 1
    end
    let it = it + 1
    if it >= 7
      let done = 1
    end
  end
  let post = ea
  let code = c
  alter Vin dc = 1.5
  echo "pre $&pre" >> measures.txt
  echo "post $&post" >> measures.txt
  echo "code $&code" >> measures.txt
  let run = run + 1
end
.endc
.end
