Channel bench (refchan_hit): supply voltage and the pixel's current, sensor to hit
* vdd_op: the supply at this corner; i_vdd: current from vdd plus the two
* bias currents that enter the channel (refchan's 10 uA at ibias, the
* discriminator's 5 uA at idisc), trim code 63 (the DAC's largest current),
* register transparent (wr high).
* @measures vdd_op i_vdd
Vdd vdd 0 {vdd}
Vref vref 0 1.5
Ib 0 ibs 10u
Vib ibs ib 0
Id 0 ids 5u
Vid ids id 0
Cd in 0 6p
Vwr wr 0 {vdd}
Vrd rd 0 0
Vd0 d0 0 {vdd}
Vd1 d1 0 {vdd}
Vd2 d2 0 {vdd}
Vd3 d3 0 {vdd}
Vd4 d4 0 {vdd}
Vd5 d5 0 {vdd}
Rq0 q0 0 10meg
Rq1 q1 0 10meg
Rq2 q2 0 10meg
Rq3 q3 0 10meg
Rq4 q4 0 10meg
Rq5 q5 0 10meg
Xh in hit vref ib id d0 d1 d2 d3 d4 d5 wr rd q0 q1 q2 q3 q4 q5 vdd 0 refchan_hit
.control
op
let vdd_op = v(vdd)
let i_vdd = -i(Vdd) + i(Vib) + i(Vid)
.endc
.end
