Discriminator bench: write-and-read pattern test of the trim register at transistor level
* Ten patterns, bit 5 first in the names: 000000, 111111, 010101, 101010
* and a walking one (000001 .. 100000), 30 ns each. In pattern i
* (t0 = 30 ns i): the data lines take the pattern at t0 + 1 ns, the row's
* write strobe wr is high from t0 + 4 to t0 + 10 ns, the data lines take
* the INVERTED pattern at t0 + 14 ns (a latch that follows the lines
* instead of holding fails here), the read strobe rd is high from t0 + 17
* to t0 + 28 ns. At t0 + 26 ns the bench reads the column read lines
* q0..q5 and the latch outputs b0..b5 that drive the DAC's switches
* (inner nets of the block, the same names in the extracted view): each
* must be the pattern's bit (above 0.8 vdd for a 1, below 0.2 vdd for a 0).
* reg_errors counts the bits read wrong, reg_checks the bits compared
* (10 patterns x 6 bits x 2 = 120: a bench that compares nothing fails).
* Each read line carries a column's load: 50 fF and a 10 MOhm keeper to vss.
* @measures reg_errors reg_checks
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
Vd0 d0 0 pwl(
+ 0 0 1n 0 2n 0 14n 0 15n {vdd} 31n {vdd}
+ 32n {vdd} 44n {vdd} 45n 0 61n 0 62n {vdd} 74n {vdd}
+ 75n 0 91n 0 92n 0 104n 0 105n {vdd} 121n {vdd}
+ 122n {vdd} 134n {vdd} 135n 0 151n 0 152n 0 164n 0
+ 165n {vdd} 181n {vdd} 182n 0 194n 0 195n {vdd} 211n {vdd}
+ 212n 0 224n 0 225n {vdd} 241n {vdd} 242n 0 254n 0
+ 255n {vdd} 271n {vdd} 272n 0 284n 0 285n {vdd})
Vd1 d1 0 pwl(
+ 0 0 1n 0 2n 0 14n 0 15n {vdd} 31n {vdd}
+ 32n {vdd} 44n {vdd} 45n 0 61n 0 62n 0 74n 0
+ 75n {vdd} 91n {vdd} 92n {vdd} 104n {vdd} 105n 0 121n 0
+ 122n 0 134n 0 135n {vdd} 151n {vdd} 152n {vdd} 164n {vdd}
+ 165n 0 181n 0 182n 0 194n 0 195n {vdd} 211n {vdd}
+ 212n 0 224n 0 225n {vdd} 241n {vdd} 242n 0 254n 0
+ 255n {vdd} 271n {vdd} 272n 0 284n 0 285n {vdd})
Vd2 d2 0 pwl(
+ 0 0 1n 0 2n 0 14n 0 15n {vdd} 31n {vdd}
+ 32n {vdd} 44n {vdd} 45n 0 61n 0 62n {vdd} 74n {vdd}
+ 75n 0 91n 0 92n 0 104n 0 105n {vdd} 121n {vdd}
+ 122n 0 134n 0 135n {vdd} 151n {vdd} 152n 0 164n 0
+ 165n {vdd} 181n {vdd} 182n {vdd} 194n {vdd} 195n 0 211n 0
+ 212n 0 224n 0 225n {vdd} 241n {vdd} 242n 0 254n 0
+ 255n {vdd} 271n {vdd} 272n 0 284n 0 285n {vdd})
Vd3 d3 0 pwl(
+ 0 0 1n 0 2n 0 14n 0 15n {vdd} 31n {vdd}
+ 32n {vdd} 44n {vdd} 45n 0 61n 0 62n 0 74n 0
+ 75n {vdd} 91n {vdd} 92n {vdd} 104n {vdd} 105n 0 121n 0
+ 122n 0 134n 0 135n {vdd} 151n {vdd} 152n 0 164n 0
+ 165n {vdd} 181n {vdd} 182n 0 194n 0 195n {vdd} 211n {vdd}
+ 212n {vdd} 224n {vdd} 225n 0 241n 0 242n 0 254n 0
+ 255n {vdd} 271n {vdd} 272n 0 284n 0 285n {vdd})
Vd4 d4 0 pwl(
+ 0 0 1n 0 2n 0 14n 0 15n {vdd} 31n {vdd}
+ 32n {vdd} 44n {vdd} 45n 0 61n 0 62n {vdd} 74n {vdd}
+ 75n 0 91n 0 92n 0 104n 0 105n {vdd} 121n {vdd}
+ 122n 0 134n 0 135n {vdd} 151n {vdd} 152n 0 164n 0
+ 165n {vdd} 181n {vdd} 182n 0 194n 0 195n {vdd} 211n {vdd}
+ 212n 0 224n 0 225n {vdd} 241n {vdd} 242n {vdd} 254n {vdd}
+ 255n 0 271n 0 272n 0 284n 0 285n {vdd})
Vd5 d5 0 pwl(
+ 0 0 1n 0 2n 0 14n 0 15n {vdd} 31n {vdd}
+ 32n {vdd} 44n {vdd} 45n 0 61n 0 62n 0 74n 0
+ 75n {vdd} 91n {vdd} 92n {vdd} 104n {vdd} 105n 0 121n 0
+ 122n 0 134n 0 135n {vdd} 151n {vdd} 152n 0 164n 0
+ 165n {vdd} 181n {vdd} 182n 0 194n 0 195n {vdd} 211n {vdd}
+ 212n 0 224n 0 225n {vdd} 241n {vdd} 242n 0 254n 0
+ 255n {vdd} 271n {vdd} 272n {vdd} 284n {vdd} 285n 0)
Vwr wr 0 pwl(
+ 0 0 4n 0 4.5n {vdd} 9.5n {vdd} 10n 0 34n 0
+ 34.5n {vdd} 39.5n {vdd} 40n 0 64n 0 64.5n {vdd} 69.5n {vdd}
+ 70n 0 94n 0 94.5n {vdd} 99.5n {vdd} 100n 0 124n 0
+ 124.5n {vdd} 129.5n {vdd} 130n 0 154n 0 154.5n {vdd} 159.5n {vdd}
+ 160n 0 184n 0 184.5n {vdd} 189.5n {vdd} 190n 0 214n 0
+ 214.5n {vdd} 219.5n {vdd} 220n 0 244n 0 244.5n {vdd} 249.5n {vdd}
+ 250n 0 274n 0 274.5n {vdd} 279.5n {vdd} 280n 0)
Vrd rd 0 pwl(
+ 0 0 17n 0 17.5n {vdd} 27.5n {vdd} 28n 0 47n 0
+ 47.5n {vdd} 57.5n {vdd} 58n 0 77n 0 77.5n {vdd} 87.5n {vdd}
+ 88n 0 107n 0 107.5n {vdd} 117.5n {vdd} 118n 0 137n 0
+ 137.5n {vdd} 147.5n {vdd} 148n 0 167n 0 167.5n {vdd} 177.5n {vdd}
+ 178n 0 197n 0 197.5n {vdd} 207.5n {vdd} 208n 0 227n 0
+ 227.5n {vdd} 237.5n {vdd} 238n 0 257n 0 257.5n {vdd} 267.5n {vdd}
+ 268n 0 287n 0 287.5n {vdd} 297.5n {vdd} 298n 0)
Cq0 q0 0 50f
Cq1 q1 0 50f
Cq2 q2 0 50f
Cq3 q3 0 50f
Cq4 q4 0 50f
Cq5 q5 0 50f
Rq0 q0 0 10meg
Rq1 q1 0 10meg
Rq2 q2 0 10meg
Rq3 q3 0 10meg
Rq4 q4 0 10meg
Rq5 q5 0 10meg
Xd in vref ib hit d0 d1 d2 d3 d4 d5 wr rd q0 q1 q2 q3 q4 q5 vdd 0 disc
.control
* print step 0.2 ns (the largest internal step): the bench reads levels 2 ns after the read
* strobe settles, not edges; ngspice's truncation control still resolves every edge
tran 0.2n 300n
let hiv = 0.8*tuvk_vdd
let lov = 0.2*tuvk_vdd
let errs = 0
let checks = 0
let pats = vector(10)
let pats[0] = 0
let pats[1] = 63
let pats[2] = 21
let pats[3] = 42
let pats[4] = 1
let pats[5] = 2
let pats[6] = 4
let pats[7] = 8
let pats[8] = 16
let pats[9] = 32
let i = 0
while i < 10
  let ts = i*30n + 26n
  let r = pats[i]
  let k = 0
  while k < 6
    let bit = r - 2*floor(r/2)
    let r = floor(r/2)
    set k_s = $&k
    set ts_s = $&ts
    meas tran vq find v(q{$k_s}) at=$ts_s
    meas tran vb find v(xd.b{$k_s}) at=$ts_s
    foreach who vq vb
      let checks = checks + 1
      if bit > 0.5
        if $who < hiv
          let errs = errs + 1
          echo "tuvk bench: pattern $&i bit $k_s $who reads low"
        end
      else
        if $who > lov
          let errs = errs + 1
          echo "tuvk bench: pattern $&i bit $k_s $who reads high"
        end
      end
    end
    let k = k + 1
  end
  let i = i + 1
end
let reg_errors = errs
let reg_checks = checks
.endc
.end
