Discriminator bench: threshold transfer of the trim DAC (LSB, range, DNL, INL, monotonicity)
* The register is held transparent (wr high), the code set on the data
* lines d0..d5 (alter). The threshold th of a code is the distance below
* vref at which hit rises through vdd/2 as in falls, found by a DC sweep
* of in at 1 mV steps over +-12 mV round the code's nominal threshold
* ((code - 16) x 0.48 mV; +-60 mV at 2 mV if it is not there) and a second
* at 0.05 mV steps over +-1.2 mV round the first one's crossing (the DC
* gain at the threshold is about 1.6e4: hit's edge is 0.2 mV wide).
* Measured: code 0, each bit alone (1, 2, 4, 8, 16, 32) and code 63. The
* binary-weighted DAC adds its bits' currents into the pair, so the
* threshold of any code is th0 plus the sum of its bits' measured weights
* w_k = th(2^k) - th0 (superposition; the pair's own curvature shows where
* the measured th63 departs from th0 + sum w_k, which enters the last step
* and the INL). A full 64-code scan costs 64 operating-point jumps, which
* the extracted view (about 5000 parasitic resistors) cannot afford at
* every corner; the bit weights are where a binary DAC's mismatch and faults
* live (a step's DNL depends only on its lowest set bit).
* lsb = (th63 - th0)/63 (end points); dnl_max, inl_max = largest |DNL|,
* |INL| in LSB over the 64 codes against that line; mono_step = smallest
* step (th_k - th_k-1)/lsb: monotonic when it is above 0; th_lo = th0,
* th_hi = th63 (V). Writes transfer.txt (code, th).
* @measures lsb dnl_max inl_max mono_step th_lo th_hi
* @timeout 1200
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
* vectors that cross analyses live in the const plot (made before the first)
let vh = tuvk_vdd/2
set vh_s = $&vh
let ok = 1
let codes = vector(8)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 4
let codes[4] = 8
let codes[5] = 16
let codes[6] = 32
let codes[7] = 63
let thm = vector(8)
let j = 0
let c = 0
let r = 0
let k = 0
let bit = 0
let lvl = 0
let vt = 0
let ve = 0
let hi = 0
let lo = 0
while j < 8
  let c = codes[j]
  let r = c
  let k = 0
  while k < 6
    let bit = r - 2*floor(r/2)
    let r = floor(r/2)
    let lvl = bit*tuvk_vdd
    set k_s = $&k
    alter vd{$k_s} dc = $&lvl
    let k = k + 1
  end
  let ve = 1.5 - (c - 16)*0.48e-3
  let hi = ve + 12e-3
  let lo = ve - 12e-3
  let vt = -1
  dc Vin $&hi $&lo -1e-3
  meas dc vt when v(hit)=$vh_s rise=1
  if vt < 0
    dc Vin 1.56 1.44 -2e-3
    meas dc vt when v(hit)=$vh_s rise=1
  end
  if vt < 0
    echo "tuvk bench: code $&c has no threshold within vref +- 60 mV"
    let ok = 0
  else
    let hi = vt + 1.2e-3
    let lo = vt - 1.2e-3
    dc Vin $&hi $&lo -0.05e-3
    meas dc vt when v(hit)=$vh_s rise=1
  end
  let thm[j] = 1.5 - vt
  let j = j + 1
end
if ok = 1
  let th0 = thm[0]
  let w = vector(6)
  let k = 0
  while k < 6
    let w[k] = thm[k+1] - th0
    let k = k + 1
  end
  let th = vector(64)
  let c = 0
  while c < 63
    let r = c
    let k = 0
    let s = th0
    while k < 6
      let bit = r - 2*floor(r/2)
      let r = floor(r/2)
      let s = s + bit*w[k]
      let k = k + 1
    end
    let th[c] = s
    let c = c + 1
  end
  let th[63] = thm[7]
  echo "# code th (V): codes 0, 2^k, 63 measured, the others th0 + their bits' weights" > transfer.txt
  let c = 0
  while c < 64
    let thc = th[c]
    echo "$&c $&thc" >> transfer.txt
    let c = c + 1
  end
  let th_lo = th[0]
  let th_hi = th[63]
  let lsb = (th_hi - th_lo)/63
  let cv = vector(64)
  let inl = (th - th_lo)/lsb - cv
  let st = vector(63)
  let k = 0
  while k < 63
    let st[k] = (th[k+1] - th[k])/lsb
    let k = k + 1
  end
  let dnl_max = vecmax(abs(st - 1))
  let inl_max = vecmax(abs(inl))
  let mono_step = vecmin(st)
end
.endc
.end
