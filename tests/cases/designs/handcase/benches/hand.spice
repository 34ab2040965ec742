handcase hand bench: the issue's example inputs, and ngspice figures set by hand
* wn and noise near the hand values, zeta far off (no note), gain far off (noted),
* slope declared but never set (an ERROR row), jitter near.
* @measures hand_gm hand_RD hand_Rf hand_Cf hand_Cin hand_CL hand_gamma hand_Q
* @measures sim_wn sim_zeta sim_gain sim_slope sim_noise sim_jitter
X1 a 0 handnet
V1 a 0 1
.control
op
let hand_gm = 0.013
let hand_RD = 2000
let hand_Rf = 11e3
let hand_Cf = 50e-15
let hand_Cin = 6.2e-12
let hand_CL = 0.2e-12
let hand_gamma = 0.67
let hand_Q = 9e-15
let sim_wn = 9e8
let sim_zeta = 0.7
let sim_gain = 1e12
let sim_noise = 1.5e-4
let sim_jitter = 8e-12
.endc
.end
