v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -60 120 -60 {}
L 4 -120 60 120 60 {}
L 4 -120 -60 -120 60 {}
L 4 120 -60 120 60 {}
B 5 -162.5 -42.5 -157.5 -37.5 {name=VDDA dir=inout}
L 7 -160 -40 -120 -40 {}
T {VDDA} -115 -46 0 0 0.2 0.2 {}
B 5 -162.5 -22.5 -157.5 -17.5 {name=VSSA dir=inout}
L 7 -160 -20 -120 -20 {}
T {VSSA} -115 -26 0 0 0.2 0.2 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=IREF_SINK dir=inout}
L 7 -160 0 -120 0 {}
T {IREF_SINK} -115 -6 0 0 0.2 0.2 {}
B 5 -162.5 17.5 -157.5 22.5 {name=VTH_REF dir=in}
L 7 -160 20 -120 20 {}
T {VTH_REF} -115 14 0 0 0.2 0.2 {}
B 5 -162.5 37.5 -157.5 42.5 {name=SENSOR_IN dir=inout}
L 7 -160 40 -120 40 {}
T {SENSOR_IN} -115 34 0 0 0.2 0.2 {}
B 5 157.5 -42.5 162.5 -37.5 {name=TO_DISC dir=out}
L 7 120 -40 160 -40 {}
T {TO_DISC} 115 -46 0 1 0.2 0.2 {}
T {@symname} 0 65 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -90 0 0 0.25 0.25 {hcenter=true}
T {team B CSA channel} -110 46 0 0 0.15 0.15 {}
