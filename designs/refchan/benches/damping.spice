CSA-channel bench (refchan and every channel of its kind, through the pin map): damping of the CSA
* The brief asks for a critically damped CSA (seed 000 sec. 3: zeta = 1,
* "the system should be operated in a damped condition, which is obtained
* at zeta >= 1"). Transimpedance Zt = v(<csa_out>)/I from the sensor current
* to the CSA's output net, which a channel of this kind names csa_out inside
* its top cell (xch.csa_out: the same net in the schematic and the extracted
* view), .ac 100 kHz - 100 GHz at 100 points per decade, with the 6 pF
* detector and the discriminator's load on the channel's output.
* For the CSA's two-pole form K/(s^2 + 2 zeta wn s + wn^2):
*   wn_csa   where the phase of Zt has turned by -90 deg (that is wn,
*            whatever zeta), in rad/s;
*   zeta     |Zt(100 kHz)| / (2 |Zt(wn)|) (|Zt(j wn)| = |Zt(0)|/(2 zeta));
* the same two figures as benches/hand.spice's sim_wn and sim_zeta, here on
* every corner and view.
* @measures zeta wn_csa
Vdd vdd 0 {vdd}
Vref vref 0 {tuvk_vref}
Ib 0 ib {tuvk_ibias}
Cd in 0 6p
Iin in 0 dc 0 ac 1
Xch @dut input=in output=out vref=vref ibias=ib vdd=vdd vss=0
Cdisc out 0 50f
.control
ac dec 100 100k 100g
let zt = v(xch.csa_out)
let ph = cph(zt)
let mz = mag(zt)
meas ac z0 find mz at=100k
meas ac fn when ph=-1.5707963 fall=1
meas ac zn find mz at=fn
let wn_csa = 2*pi*fn
let zeta = z0/(2*zn)
.endc
.end
