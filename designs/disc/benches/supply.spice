Discriminator bench: supply voltage and pixel current at the operating point
* vdd_op: the supply the block runs at in this corner (corners.tsv).
* i_vdd: the pixel's current = current drawn from vdd plus the bias current
* that enters pin ibias (both flow to vss inside the block), with the trim
* code at 63 (all six bits set: the DAC sinks its largest current) and the
* register transparent (wr high: the latches pass the data lines, no
* contention; the data lines and strobes carry no DC current).
* @measures vdd_op i_vdd
* KLU, ngspice's sparse solver for large circuits: the extracted view's supply networks (about
* 5000 parasitic resistors after reduction, star-mesh cliques on vss and vdd) make every Newton
* step a factorisation of a dense-ish 500-node matrix; KLU factors it about 4x faster than the
* default solver, and gives the same figures (delay bench, extracted, tt: 2.90961 ns and
* 0.92751 ns both ways, every digit ngspice prints).
.options klu
Vdd vdd 0 {vdd}
Vref vref 0 1.5
Vin in 0 1.5
Ib 0 ibs 5u
Vib ibs ib 0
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
Xd in vref ib hit d0 d1 d2 d3 d4 d5 wr rd q0 q1 q2 q3 q4 q5 vdd 0 disc
.control
op
let vdd_op = v(vdd)
let i_vdd = -i(Vdd) + i(Vib)
.endc
.end
