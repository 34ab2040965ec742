v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -50 120 -50 {}
L 4 -120 50 120 50 {}
L 4 -120 -50 -120 50 {}
L 4 120 -50 120 50 {}
B 5 -162.5 -32.5 -157.5 -27.5 {name=VDDA dir=inout}
L 7 -160 -30 -120 -30 {}
T {VDDA} -115 -36 0 0 0.2 0.2 {}
B 5 -162.5 -12.5 -157.5 -7.5 {name=VSSA dir=inout}
L 7 -160 -10 -120 -10 {}
T {VSSA} -115 -16 0 0 0.2 0.2 {}
B 5 -162.5 7.5 -157.5 12.5 {name=CSA_OUT dir=in}
L 7 -160 10 -120 10 {}
T {CSA_OUT} -115 4 0 0 0.2 0.2 {}
B 5 -162.5 27.5 -157.5 32.5 {name=VTH_REF dir=in}
L 7 -160 30 -120 30 {}
T {VTH_REF} -115 24 0 0 0.2 0.2 {}
B 5 157.5 -32.5 162.5 -27.5 {name=TO_DISC dir=out}
L 7 120 -30 160 -30 {}
T {TO_DISC} 115 -36 0 1 0.2 0.2 {}
B 5 157.5 -12.5 162.5 -7.5 {name=PB_LO dir=in}
L 7 120 -10 160 -10 {}
T {PB_LO} 115 -16 0 1 0.2 0.2 {}
T {@symname} 0 55 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -80 0 0 0.25 0.25 {hcenter=true}
T {AC coupling + restorer} -110 36 0 0 0.15 0.15 {}
