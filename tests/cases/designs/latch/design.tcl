# latch: a bistable cell for the tests of the operating-point checks (tests/opcheck.test).
top      latch
pins     {q qb vdd vss}
netlist  {latch.spice}
# a misleading start: Newton from here lands in the q-high state, which op_sane calls wrong
nodeset  {q 3.3 qb 0}
op_sane {
    v(q)   {-0.1 0.3}     "at power-up q, loaded by 1 pF in the benches, rises slower than qb and stays low"
    i(vdd) {-1e-6 1e-6}   "a settled CMOS latch draws no DC current"
}
