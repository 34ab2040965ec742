Fast-TIA bench (fasttia): inputs of the fast-TIA hand model (seed 000, sec. 4.2, app. B) and the ngspice figures beside it
* Read by `tuvk hand` (kit/hand.tcl, model topologies/fasttia/hand.tcl); every value in SI.
*
* Sensor: 6 pF detector and the triangular current of refchan's benches pulled out of node in:
* 0 at t0, peak 2q/tc at t0 + 450 ps, 0 again at t0 + tc (tc = 1.2 ns), integral q = 9 fC; the
* same source carries "ac 1" for .ac and .noise. The hand model takes the seed's rectangular
* pulse of the same charge and width (eq. 4.2): hand_tc = 1.2 ns.
*
* Hand inputs, read from the real instances at this corner (xch.xtia = the TIA):
*   hand_gm    gm of the HBT XQ1 (VBIC .op value, internal nodes: the emitter and base
*              resistances are in it as far as the model reports them).
*   hand_rpi   1/gpi of XQ1 (seed 4.42: V_T/I_b).
*   hand_RC    the load at the gain node n2: the cascode's output resistance
*              (1 + gm2 ro2) roQ + ro2 (roQ = 1/|go| of XQ1) in parallel with the degenerated
*              PMOS load ro3 (1 + gm3 R3) + R3 (R3 = r_ac of XR3).
*   hand_Rf    r_ac of the r3_cmc element inside the rppd instance xrf.
*   hand_Cf    capacitance of the cmim_core element inside xcf.
*   hand_Cin   the detector plus XQ1's cbe + cbep + cbc (the cascode holds the collector).
*   hand_CL    the capacitance at n2: drains of XM2 and XM3 (cdd + cgdol + cjd each) and the
*              follower XM4's gate less the part it bootstraps (as refchan's hand bench).
*   hand_Q     the integral of the sensor current from the .tran (must be 9 fC within 1 %).
*   hand_tc    1.2 ns.
* ngspice figures, at the TIA output xch.csa_out (as refchan's hand bench):
*   sim_wn, sim_zeta  from the .ac transimpedance (phase -90 deg; |Zt(0)|/(2|Zt(wn)|));
*   sim_gain   peak of v(csa_out) above its baseline per injected charge, V/C;
*   sim_slope  largest dv(csa_out)/dt on the edge, V/s;
*   sim_noise  .noise output rms at csa_out over 1 MHz - 10 GHz, V;
*   sim_jitter sim_noise / sim_slope (eq. 4.75 at the steepest point), s.
* @measures hand_gm hand_rpi hand_RC hand_Rf hand_Cf hand_Cin hand_CL hand_Q hand_tc
* @measures sim_wn sim_zeta sim_gain sim_slope sim_noise sim_jitter
.param q=9f t0=2n tc=1.2n
Vdd vdd 0 {vdd}
Vref vref 0 {tuvk_vref}
Ib 0 ib {tuvk_ibias}
Cd in 0 6p
Vsen in sn 0
Iin sn 0 dc 0 ac 1 pwl(0 0 {t0} 0 {t0+450p} {2*q/tc} {t0+tc} 0)
Xch @dut input=in output=out vref=vref ibias=ib vdd=vdd vss=0
Cdisc out 0 50f
.control
op
setplot const
let hand_gm = @q.xch.xtia.xq1.qnpn13g2[gm]
let hand_rpi = 1/@q.xch.xtia.xq1.qnpn13g2[gpi]
let roq = 1/abs(@q.xch.xtia.xq1.qnpn13g2[go])
let ro2 = 1/@n.xch.xtia.xm2.nsg13_hv_nmos[gds]
let gm2 = @n.xch.xtia.xm2.nsg13_hv_nmos[gm]
let ro3 = 1/@n.xch.xtia.xm3.nsg13_hv_pmos[gds]
let gm3 = @n.xch.xtia.xm3.nsg13_hv_pmos[gm]
let r3 = @n.xch.xtia.xr3.nr1[r_ac]
let rcasc = (1 + gm2*ro2)*roq + ro2
let rload = ro3*(1 + gm3*r3) + r3
let hand_RC = rcasc*rload/(rcasc + rload)
let hand_Rf = @n.xch.xtia.xrf.nr1[r_ac]
let hand_Cf = @c.xch.xtia.xcf.c1[capacitance]
let hand_Cin = @cd[capacitance] + @q.xch.xtia.xq1.qnpn13g2[cbe] + @q.xch.xtia.xq1.qnpn13g2[cbep] + @q.xch.xtia.xq1.qnpn13g2[cbc]
let cn2 = @n.xch.xtia.xm2.nsg13_hv_nmos[cdd] + @n.xch.xtia.xm2.nsg13_hv_nmos[cgdol] + @n.xch.xtia.xm2.nsg13_hv_nmos[cjd]
let cn2 = cn2 + @n.xch.xtia.xm3.nsg13_hv_pmos[cdd] + @n.xch.xtia.xm3.nsg13_hv_pmos[cgdol] + @n.xch.xtia.xm3.nsg13_hv_pmos[cjd]
let cg4 = @n.xch.xtia.xm4.nsg13_hv_nmos[cgg] + @n.xch.xtia.xm4.nsg13_hv_nmos[cgsol] + @n.xch.xtia.xm4.nsg13_hv_nmos[cgdol]
let cs4 = @n.xch.xtia.xm4.nsg13_hv_nmos[cgs] + @n.xch.xtia.xm4.nsg13_hv_nmos[cgsol]
let hand_tc = 1.2e-9

ac dec 100 100k 100g
let zt = v(xch.csa_out)
let ph = cph(zt)
let mz = mag(zt)
let af = mag(v(xch.csa_out)/v(xch.xtia.n2))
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
if abs(hand_Q/9e-15 - 1) > 0.01
  echo "tuvk bench: sensor pulse carries $&hand_Q C, not 9 fC"
  unlet hand_gm hand_rpi hand_RC hand_Rf hand_Cf hand_Cin hand_CL hand_Q hand_tc
end
.endc
.end
