v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 0 0 0 {name=p1 lab=VDDA}
N -500 0 -340 0 {lab=VDDA}
C {lab_pin.sym} -340 0 0 1 {name=l2 sig_type=std_logic lab=VDDA}
C {iopin.sym} -500 40 0 0 {name=p3 lab=VSSA}
N -500 40 -340 40 {lab=VSSA}
C {lab_pin.sym} -340 40 0 1 {name=l4 sig_type=std_logic lab=VSSA}
C {iopin.sym} -500 80 0 0 {name=p5 lab=IREF_SINK}
N -500 80 -340 80 {lab=IREF_SINK}
C {lab_pin.sym} -340 80 0 1 {name=l6 sig_type=std_logic lab=IREF_SINK}
C {ipin.sym} -500 120 0 0 {name=p7 lab=VTH_REF}
N -500 120 -340 120 {lab=VTH_REF}
C {lab_pin.sym} -340 120 0 1 {name=l8 sig_type=std_logic lab=VTH_REF}
C {iopin.sym} -500 160 0 0 {name=p9 lab=SENSOR_IN}
N -500 160 -340 160 {lab=SENSOR_IN}
C {lab_pin.sym} -340 160 0 1 {name=l10 sig_type=std_logic lab=SENSOR_IN}
C {opin.sym} -500 200 0 0 {name=p11 lab=TO_DISC}
N -500 200 -340 200 {lab=TO_DISC}
C {lab_pin.sym} -340 200 0 1 {name=l12 sig_type=std_logic lab=TO_DISC}
T {teamb_csa: team B timing-pixel channel (CSA + AC coupling with baseline restorer), positive pulse at TO_DISC around VTH_REF} -500 -250 0 0 0.4 0.4 {}
C {teamb_bias.sym} 0 0 0 0 {name=xbias}
N -160 -30 -240 -30 {lab=VDDA}
C {lab_pin.sym} -240 -30 0 0 {name=l13 sig_type=std_logic lab=VDDA}
N -160 -10 -240 -10 {lab=VSSA}
C {lab_pin.sym} -240 -10 0 0 {name=l14 sig_type=std_logic lab=VSSA}
N -160 10 -240 10 {lab=IREF_SINK}
C {lab_pin.sym} -240 10 0 0 {name=l15 sig_type=std_logic lab=IREF_SINK}
N 160 -30 240 -30 {lab=pb_load}
C {lab_pin.sym} 240 -30 0 1 {name=l16 sig_type=std_logic lab=pb_load}
N 160 -10 240 -10 {lab=nb}
C {lab_pin.sym} 240 -10 0 1 {name=l17 sig_type=std_logic lab=nb}
N 160 10 240 10 {lab=vcas}
C {lab_pin.sym} 240 10 0 1 {name=l18 sig_type=std_logic lab=vcas}
N 160 30 240 30 {lab=pb_lo}
C {lab_pin.sym} 240 30 0 1 {name=l19 sig_type=std_logic lab=pb_lo}
C {teamb_preamp.sym} 700 0 0 0 {name=xpre}
N 540 -30 460 -30 {lab=VDDA}
C {lab_pin.sym} 460 -30 0 0 {name=l20 sig_type=std_logic lab=VDDA}
N 540 -10 460 -10 {lab=VSSA}
C {lab_pin.sym} 460 -10 0 0 {name=l21 sig_type=std_logic lab=VSSA}
N 540 10 460 10 {lab=SENSOR_IN}
C {lab_pin.sym} 460 10 0 0 {name=l22 sig_type=std_logic lab=SENSOR_IN}
N 860 -30 940 -30 {lab=csa_out}
C {lab_pin.sym} 940 -30 0 1 {name=l23 sig_type=std_logic lab=csa_out}
N 860 -10 940 -10 {lab=pb_load}
C {lab_pin.sym} 940 -10 0 1 {name=l24 sig_type=std_logic lab=pb_load}
N 860 10 940 10 {lab=nb}
C {lab_pin.sym} 940 10 0 1 {name=l25 sig_type=std_logic lab=nb}
N 860 30 940 30 {lab=vcas}
C {lab_pin.sym} 940 30 0 1 {name=l26 sig_type=std_logic lab=vcas}
C {teamb_blr.sym} 1400 0 0 0 {name=xblr}
N 1240 -30 1160 -30 {lab=VDDA}
C {lab_pin.sym} 1160 -30 0 0 {name=l27 sig_type=std_logic lab=VDDA}
N 1240 -10 1160 -10 {lab=VSSA}
C {lab_pin.sym} 1160 -10 0 0 {name=l28 sig_type=std_logic lab=VSSA}
N 1240 10 1160 10 {lab=csa_out}
C {lab_pin.sym} 1160 10 0 0 {name=l29 sig_type=std_logic lab=csa_out}
N 1240 30 1160 30 {lab=VTH_REF}
C {lab_pin.sym} 1160 30 0 0 {name=l30 sig_type=std_logic lab=VTH_REF}
N 1560 -30 1640 -30 {lab=TO_DISC}
C {lab_pin.sym} 1640 -30 0 1 {name=l31 sig_type=std_logic lab=TO_DISC}
N 1560 -10 1640 -10 {lab=pb_lo}
C {lab_pin.sym} 1640 -10 0 1 {name=l32 sig_type=std_logic lab=pb_lo}
