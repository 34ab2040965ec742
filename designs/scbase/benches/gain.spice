SC-channel bench (a CSA channel with a clocked baseline stage, through the pin map): charge gain, 10-90 % rise, undershoot and recovery
* Sensor (50 um LGAD, gain 15): 6 pF detector and a triangular current pulse
* pulled out of node in: 0 at t0, peak 2q/tc at t0 + 450 ps, 0 again at
* t0 + tc (tc = 1.2 ns collection); its integral is q, checked below (1 %).
* gain = peak |out - baseline| / q at 9 fC; rise = 10-90 % of that edge;
* undershoot = largest excursion past the baseline after the peak, as a
* fraction of the peak, the worse of 9 fC and 10 fC; t_rec10 = time from
* the 10 fC pulse until out stays within 1 % of its amplitude of the
* baseline; ibias_drift = relative change of the supply current 2.4 us after
* the 10 fC pulse (a latched bias would show here).
* refchan's gain bench (designs/refchan/benches/gain.spice), with one change for a clocked stage:
* each run takes its own baseline at 19 ns (after the kit's clock has opened the auto-zero phase at
* tuvk_clk_start), since the step the switches leave is resolved by each run's own time steps.
* Each charge runs twice: the edge at 10 ps steps, the slow tail at 1 ns;
* values cross plots as control variables (set), made vectors at the end.
* Writes wave_<q>.txt (time, v(out) of the edge run) for the datasheet.
* @measures gain rise undershoot t_rec10 ibias_drift
* @timeout 900
* The switches' charge (fC) is far under ngspice's default chgtol (10 fC) and their held step
* (tenths of a mV) under what reltol 1e-3 resolves: at the defaults the held baseline moved by
* 0.2 mV with the time step and the integration method; with these it holds to 0.01 mV.
.options reltol=1e-4 chgtol=1e-17
.param q=9f t0=20n tc=1.2n
Vdd vdd 0 {vdd}
Vref vref 0 {tuvk_vref}
Ib 0 ib {tuvk_ibias}
Cd in 0 6p
Vsns in sns 0
Iin sns 0 pwl(0 0 {t0} 0 {t0+450p} {2*q/tc} {t0+tc} 0)
Xch @dut input=in output=out vref=vref ibias=ib vdd=vdd vss=0
* discriminator input (comparator gate) loading the output
Cdisc out 0 50f
.control
set qok = 1
set us9 = 0
foreach qq 9e-15 10e-15
  alterparam q = $qq
  reset
  tran 10p 60n
  wrdata wave_{$qq}.txt v(out)
  meas tran qin integ i(Vsns) from=0 to=60n
  if abs(qin/$qq - 1) > 0.01
    echo "tuvk bench: sensor pulse carries $&qin C, not $qq C"
    set qok = 0
  end
  meas tran vb find v(out) at=19n
  meas tran ib0 find i(Vdd) at=19n
  let dev = tuvk_polarity*(v(out) - vb)
  meas tran amp max dev from=19n to=60n
  meas tran tpk max_at dev from=19n to=60n
  let l10 = 0.1*amp
  let l90 = 0.9*amp
  meas tran t10 when dev=l10 rise=1
  meas tran t90 when dev=l90 rise=1
  let rise = t90 - t10
  let gain = amp/$qq
  let tpk1 = tpk + 1n
  set amp_s = $&amp
  set ib0_s = $&ib0
  set tpk1_s = $&tpk1
  set gain_$qq = $&gain
  set rise_$qq = $&rise
  tran 1n 2.5u 0 1n
  meas tran vb2 find v(out) at=19n
  let dev = tuvk_polarity*(v(out) - vb2)
  meas tran umin min dev from=$tpk1_s to=2.5u
  let us = -umin/$amp_s
  let outside = abs(dev) - 0.01*$amp_s
  meas tran tlast when outside=0 cross=last
  meas tran ib1 find i(Vdd) at=2.4u
  let trec = tlast - 20n
  let drift = abs(ib1/$ib0_s - 1)
  set us_$qq = $&us
  set trec_s = $&trec
  set drift_s = $&drift
end
* the measures, defined only when both sensor pulses carried their charge
if $qok = 1
  let gain = $gain_9e-15
  let rise = $rise_9e-15
  let undershoot = $us_9e-15
  if $us_10e-15 > undershoot
    let undershoot = $us_10e-15
  end
  let t_rec10 = $trec_s
  let ibias_drift = $drift_s
end
.endc
.end
