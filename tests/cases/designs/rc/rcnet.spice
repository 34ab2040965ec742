* rcnet: first-order RC low-pass; the tests read R1 and C1 from this file
.subckt rcnet in out gnd
R1 in out 1k
C1 out gnd 1p
.ends
