* handnet: one resistor, only so the bench has a top to instantiate
.subckt handnet a b
R1 a b 1k
.ends
