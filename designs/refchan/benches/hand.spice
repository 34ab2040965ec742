CSA-channel bench (refchan and every channel of its kind, through the pin map): inputs of the CSA hand model (seed 000, sec. 3, 4.1, app. A) and the ngspice figures beside it
* Read by `tuvk hand` (kit/hand.tcl); every value in SI.
*
* Sensor: 6 pF detector and a triangular current pulled out of node in:
* 0 at t0, peak 2q/tc at t0 + 450 ps, 0 again at t0 + tc (tc = 1.2 ns), so
* its integral is q = 9 fC. The same source carries "ac 1" for the .ac and
* .noise analyses (the AC value does not act in .tran).
*
* Hand inputs, all read from the real instances at this corner:
*   hand_gm    gm of M1 (xch.xcsa.xm1), .op.
*   hand_RD    the load at the gain node n2: cascode output resistance
*              Rout = (1 + gm2 ro2) ro1 + ro2 (gmb2 left out, as in the
*              brief's formula) in parallel with ro3 of the PMOS load;
*              ro = 1/gds from .op.
*   hand_Rf    r_ac of the r3_cmc element inside the rppd instance xrf
*              (the model's own small-signal resistance at this corner and
*              temperature; no current flows in Rf, so V/I is no use).
*   hand_Cf    capacitance of the cmim_core element inside xcf.
*   hand_Cin   the detector (Cd as instantiated) plus the gate of M1 with
*              its drain held, as the model holds it: cgg + cgsol + cgdol
*              (PSP's cgg is intrinsic only; the overlaps are reported apart).
*   hand_CL    the capacitance at n2, the model's output node: the drains
*              of the cascode M2 and the load M3 (intrinsic cdd + overlap
*              cgdol + junction cjd each), plus the follower M4's gate
*              (cgg + cgsol + cgdol) less the part Af (cgs + cgsol) that the
*              follower bootstraps (Af = v(csa_out)/v(n2) at 100 kHz from the
*              .ac). The capacitance at csa_out (M4 source and M5 drain
*              junctions, the gm-C stage's Cc) sits behind the follower's
*              1/gm4 and makes a separate pole that the two-pole model has no
*              place for; the cascode node n1 is taken as AC ground (it is
*              not: see hand_notes.tsv).
*   hand_gamma sid/(4 k T gm) of M1: PSP reports its channel thermal-noise
*              density sid at the operating point, so gamma is the model's.
*   hand_Q     the integral of the sensor current from the .tran (the charge
*              the simulation actually injected; it must be 9 fC within 1 %,
*              else every measure is left undefined and the deck is an ERROR).
*
* ngspice figures, at the CSA output xch.csa_out:
*   sim_wn     .ac transimpedance Zt = v(csa_out)/I: the frequency where its
*              phase has turned by -90 deg (for K/(s^2 + 2 zeta wn s + wn^2)
*              that is wn, whatever zeta), in rad/s.
*   sim_zeta   |Zt(100 kHz)| / (2 |Zt(wn)|) (the same two-pole form gives
*              |Zt(j wn)| = |Zt(0)|/(2 zeta)).
*   sim_gain   peak of v(csa_out) above its baseline per injected charge, V/C.
*   sim_slope  largest dv(csa_out)/dt on the edge, V/s.
*   sim_noise  .noise output rms at csa_out over 1 MHz - 10 GHz (band
*              written here: below 1 MHz the gm-C stage removes the rest;
*              above 10 GHz nothing of the CSA passes), V.
*   sim_jitter sim_noise / sim_slope (eq. 5.3 at the steepest point), s.
* @measures hand_gm hand_RD hand_Rf hand_Cf hand_Cin hand_CL hand_gamma hand_Q
* @measures sim_wn sim_zeta sim_gain sim_slope sim_noise sim_jitter
.param q=9f t0=2n tc=1.2n
Vdd vdd 0 {vdd}
Vref vref 0 {tuvk_vref}
Ib 0 ib {tuvk_ibias}
Cd in 0 6p
* Vsen only senses the sensor current (i(Iin) is no vector in ngspice)
Vsen in sn 0
Iin sn 0 dc 0 ac 1 pwl(0 0 {t0} 0 {t0+450p} {2*q/tc} {t0+tc} 0)
Xch @dut input=in output=out vref=vref ibias=ib vdd=vdd vss=0
.control
op
* results go to the const plot, which every later plot still sees
setplot const
let gm1 = @n.xch.xcsa.xm1.nsg13_hv_nmos[gm]
let ro1 = 1/@n.xch.xcsa.xm1.nsg13_hv_nmos[gds]
let ro2 = 1/@n.xch.xcsa.xm2.nsg13_hv_nmos[gds]
let gm2 = @n.xch.xcsa.xm2.nsg13_hv_nmos[gm]
let ro3 = 1/@n.xch.xcsa.xm3.nsg13_hv_pmos[gds]
let rcasc = (1 + gm2*ro2)*ro1 + ro2
let hand_gm = gm1
let hand_RD = rcasc*ro3/(rcasc + ro3)
let hand_Rf = @n.xch.xcsa.xrf.nr1[r_ac]
let hand_Cf = @c.xch.xcsa.xcf.c1[capacitance]
let hand_Cin = @cd[capacitance] + @n.xch.xcsa.xm1.nsg13_hv_nmos[cgg] + @n.xch.xcsa.xm1.nsg13_hv_nmos[cgsol] + @n.xch.xcsa.xm1.nsg13_hv_nmos[cgdol]
let cn2 = @n.xch.xcsa.xm2.nsg13_hv_nmos[cdd] + @n.xch.xcsa.xm2.nsg13_hv_nmos[cgdol] + @n.xch.xcsa.xm2.nsg13_hv_nmos[cjd]
let cn2 = cn2 + @n.xch.xcsa.xm3.nsg13_hv_pmos[cdd] + @n.xch.xcsa.xm3.nsg13_hv_pmos[cgdol] + @n.xch.xcsa.xm3.nsg13_hv_pmos[cjd]
let cg4 = @n.xch.xcsa.xm4.nsg13_hv_nmos[cgg] + @n.xch.xcsa.xm4.nsg13_hv_nmos[cgsol] + @n.xch.xcsa.xm4.nsg13_hv_nmos[cgdol]
let cs4 = @n.xch.xcsa.xm4.nsg13_hv_nmos[cgs] + @n.xch.xcsa.xm4.nsg13_hv_nmos[cgsol]
let hand_gamma = @n.xch.xcsa.xm1.nsg13_hv_nmos[sid]/(4*boltz*(tuvk_temp + 273.15)*gm1)

ac dec 100 100k 100g
let zt = v(xch.csa_out)
let ph = cph(zt)
let mz = mag(zt)
let af = mag(v(xch.csa_out)/v(xch.xcsa.n2))
meas ac z0 find mz at=100k
meas ac af0 find af at=100k
meas ac fn when ph=-1.5707963 fall=1
meas ac zn find mz at=fn
set p = $curplot
setplot const
let hand_CL = cn2 + cg4 - {$p}.af0*cs4
let sim_wn = 2*pi*{$p}.fn
let sim_zeta = {$p}.z0/(2*{$p}.zn)

noise v(xch.csa_out) Iin dec 50 1meg 10g
set p = $curplot
setplot const
let sim_noise = {$p}.onoise_total

tran 2p 20n
meas tran qin integ i(Vsen) from=0 to=10n
meas tran vb find v(xch.csa_out) at=1.9n
let dv = deriv(v(xch.csa_out))
meas tran vpk max v(xch.csa_out) from=2n to=20n
meas tran dvmax max dv from=2n to=20n
set p = $curplot
setplot const
let hand_Q = {$p}.qin
let sim_gain = ({$p}.vpk - {$p}.vb)/hand_Q
let sim_slope = {$p}.dvmax
let sim_jitter = sim_noise/sim_slope
* a sensor pulse of the wrong charge leaves every measure undefined: an ERROR, not a comparison
if abs(hand_Q/9e-15 - 1) > 0.01
  echo "tuvk bench: sensor pulse carries $&hand_Q C, not 9 fC"
  unlet hand_gm hand_RD hand_Rf hand_Cf hand_Cin hand_CL hand_gamma hand_Q
end
.endc
.end
