Discriminator bench: threshold dispersion before and after trimming, Monte Carlo (device mismatch)
* Each run (reset: a new draw of every device's mismatch) is one pixel,
* trimmed by the bench as the chip's calibration would to the target
* T = 6 mV below vref (the refchan benches' leading-edge threshold: 6
* sigma of the channel's 1 mV noise):
*  1. pre-trim: at the nominal code of T (16 + round(T / LSB) with the
*     design LSB 0.48 mV: code 28) a DC sweep of in over T +- 15 mV finds
*     this pixel's threshold th_nom (the distance below vref at which hit
*     rises through vdd/2); pre = th_nom - T.
*  2. calibration: the first guess is c = 28 - round(pre / 0.48 mV); the
*     thresholds of c - 1, c, c + 1 are measured in one nested DC sweep (in
*     over T +- 3 mV at 0.05 mV; a code outside it is swept again alone
*     over +-40 mV); while the code nearest to T is at an end of the three,
*     the three move one code that way and are measured again (at most 8
*     times): the trim is the code whose threshold is nearest to T among
*     its neighbours, as a calibration that scans the codes finds it;
*     post = th(trim) - T.
* The register is held transparent (wr high); bench-only sources put the
* code v(code) on the data lines (bit k of the integer, x vdd).
* Per run: pre, post (V) and code (the trim code; 0 or 63 says the pixel
* sits at an end of the trim range). The rows judge post_rms (the residual
* dispersion and any systematic error together) and report pre_rms.
* @permeasures pre post code
* @runs 40
* @timeout 1200
Vdd vdd 0 {vdd}
Vref vref 0 1.5
Vcode code 0 0
Vu u 0 0
Vtg tgn 0 6e-3
Bin in 0 V = 1.5 - v(tgn) + v(u)
Ib 0 ib 5u
Vwr wr 0 {vdd}
Vrd rd 0 0
Bd0 d0 0 V = {vdd}*(floor((v(code)+0.25)/1) - 2*floor((v(code)+0.25)/2))
Bd1 d1 0 V = {vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
Bd2 d2 0 V = {vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
Bd3 d3 0 V = {vdd}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
Bd4 d4 0 V = {vdd}*(floor((v(code)+0.25)/16) - 2*floor((v(code)+0.25)/32))
Bd5 d5 0 V = {vdd}*(floor((v(code)+0.25)/32) - 2*floor((v(code)+0.25)/64))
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
let pre = 0
let post = 0
let code = 0
let c = 0
let c1 = 0
let c2 = 0
let n = 0
let i = 0
let k = 0
let us = 0
let vt = 0
let e = 0
let np = 121
let thc = vector(3)
let it = 0
let done = 0
let best = 0
let cc = 0
let run = 0
while run < tuvk_runs
  reset
  * --- 1. pre-trim threshold at the nominal code
  alter Vcode dc = $&cnom
  dc Vu 15e-3 -15e-3 -0.1e-3
  let vt = 1
  meas dc vt when v(hit)=$vh_s rise=1
  let pre = -vt
  * --- 2., 3. three codes round the guess, moved until the nearest is the middle one
  let c1 = cnom - floor(pre/0.48e-3 + 0.5) - 1
  let it = 0
  let done = 0
  while done = 0
    if c1 < 0
      let c1 = 0
    end
    if c1 > 61
      let c1 = 61
    end
    let c2 = c1 + 2
    dc Vu 3e-3 -3e-3 -0.05e-3 Vcode $&c1 $&c2 1
    let hv = v(hit)
    let uv = v(u)
    let k = 0
    while k < 3
      let lo = k*np
      let hi = lo + np - 1
      let seg = hv[lo,hi]
      let n = floor(mean(seg lt vh)*np + 0.5)
      if n > 0 and n < np
        let i = lo + n - 1
        let us = uv[i] + (vh - hv[i])/(hv[i+1] - hv[i])*(uv[i+1] - uv[i])
        let thc[k] = -us
      else
        let thc[k] = 1
      end
      let k = k + 1
    end
    let k = 0
    while k < 3
      if thc[k] > 0.5
        let cc = c1 + k
        alter Vcode dc = $&cc
        dc Vu 40e-3 -40e-3 -0.1e-3
        let vt = 1
        meas dc vt when v(hit)=$vh_s rise=1
        let thc[k] = -vt
      end
      let k = k + 1
    end
    let best = 0
    let k = 1
    while k < 3
      if abs(thc[k]) < abs(thc[best])
        let best = k
      end
      let k = k + 1
    end
    let post = thc[best]
    let code = c1 + best
    let done = 1
    if best = 0 and c1 > 0
      let c1 = c1 - 1
      let done = 0
    end
    if best = 2 and c1 < 61
      let c1 = c1 + 1
      let done = 0
    end
    let it = it + 1
    if it >= 8
      let done = 1
    end
  end
  alter Vu dc = 0
  echo "pre $&pre" >> measures.txt
  echo "post $&post" >> measures.txt
  echo "code $&code" >> measures.txt
  let run = run + 1
end
.endc
.end
