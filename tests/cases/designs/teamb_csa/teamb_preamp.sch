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
C {iopin.sym} -500 80 0 0 {name=p5 lab=SENSOR_IN}
N -500 80 -340 80 {lab=SENSOR_IN}
C {lab_pin.sym} -340 80 0 1 {name=l6 sig_type=std_logic lab=SENSOR_IN}
C {opin.sym} -500 120 0 0 {name=p7 lab=CSA_OUT}
N -500 120 -340 120 {lab=CSA_OUT}
C {lab_pin.sym} -340 120 0 1 {name=l8 sig_type=std_logic lab=CSA_OUT}
C {ipin.sym} -500 160 0 0 {name=p9 lab=PB_LOAD}
N -500 160 -340 160 {lab=PB_LOAD}
C {lab_pin.sym} -340 160 0 1 {name=l10 sig_type=std_logic lab=PB_LOAD}
C {ipin.sym} -500 200 0 0 {name=p11 lab=NB}
N -500 200 -340 200 {lab=NB}
C {lab_pin.sym} -340 200 0 1 {name=l12 sig_type=std_logic lab=NB}
C {ipin.sym} -500 240 0 0 {name=p13 lab=VCAS}
N -500 240 -340 240 {lab=VCAS}
C {lab_pin.sym} -340 240 0 1 {name=l14 sig_type=std_logic lab=VCAS}
T {teamb_preamp: NMOS-input cascoded CSA, NMOS follower, Rf || Cf from CSA_OUT to SENSOR_IN} -500 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=8u ng=1 m=112 model=sg13_hv_nmos spiceprefix=X}
N 20 -30 100 -30 {lab=n1}
C {lab_pin.sym} 100 -30 0 1 {name=l15 sig_type=std_logic lab=n1}
N -20 0 -100 0 {lab=SENSOR_IN}
C {lab_pin.sym} -100 0 0 0 {name=l16 sig_type=std_logic lab=SENSOR_IN}
N 20 30 100 30 {lab=VSSA}
C {lab_pin.sym} 100 30 0 1 {name=l17 sig_type=std_logic lab=VSSA}
N 20 0 100 0 {lab=VSSA}
C {lab_pin.sym} 100 0 0 1 {name=l18 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MC l=0.45u w=8u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
N 320 -30 400 -30 {lab=n2}
C {lab_pin.sym} 400 -30 0 1 {name=l19 sig_type=std_logic lab=n2}
N 280 0 200 0 {lab=VCAS}
C {lab_pin.sym} 200 0 0 0 {name=l20 sig_type=std_logic lab=VCAS}
N 320 30 400 30 {lab=n1}
C {lab_pin.sym} 400 30 0 1 {name=l21 sig_type=std_logic lab=n1}
N 320 0 400 0 {lab=VSSA}
C {lab_pin.sym} 400 0 0 1 {name=l22 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=ML l=2u w=1u ng=1 m=100 model=sg13_hv_pmos spiceprefix=X}
N 620 30 700 30 {lab=n2}
C {lab_pin.sym} 700 30 0 1 {name=l23 sig_type=std_logic lab=n2}
N 580 0 500 0 {lab=PB_LOAD}
C {lab_pin.sym} 500 0 0 0 {name=l24 sig_type=std_logic lab=PB_LOAD}
N 620 -30 700 -30 {lab=VDDA}
C {lab_pin.sym} 700 -30 0 1 {name=l25 sig_type=std_logic lab=VDDA}
N 620 0 700 0 {lab=VDDA}
C {lab_pin.sym} 700 0 0 1 {name=l26 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MF l=0.45u w=8u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
N 20 270 100 270 {lab=VDDA}
C {lab_pin.sym} 100 270 0 1 {name=l27 sig_type=std_logic lab=VDDA}
N -20 300 -100 300 {lab=n2}
C {lab_pin.sym} -100 300 0 0 {name=l28 sig_type=std_logic lab=n2}
N 20 330 100 330 {lab=CSA_OUT}
C {lab_pin.sym} 100 330 0 1 {name=l29 sig_type=std_logic lab=CSA_OUT}
N 20 300 100 300 {lab=VSSA}
C {lab_pin.sym} 100 300 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MS l=2u w=4u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
N 320 270 400 270 {lab=CSA_OUT}
C {lab_pin.sym} 400 270 0 1 {name=l31 sig_type=std_logic lab=CSA_OUT}
N 280 300 200 300 {lab=NB}
C {lab_pin.sym} 200 300 0 0 {name=l32 sig_type=std_logic lab=NB}
N 320 330 400 330 {lab=VSSA}
C {lab_pin.sym} 400 330 0 1 {name=l33 sig_type=std_logic lab=VSSA}
N 320 300 400 300 {lab=VSSA}
C {lab_pin.sym} 400 300 0 1 {name=l34 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RF w=0.5u l=26u model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 600 270 680 270 {lab=CSA_OUT}
C {lab_pin.sym} 680 270 0 1 {name=l35 sig_type=std_logic lab=CSA_OUT}
N 600 330 680 330 {lab=SENSOR_IN}
C {lab_pin.sym} 680 330 0 1 {name=l36 sig_type=std_logic lab=SENSOR_IN}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=CF model=cap_cmim w=8.5u l=8.5u m=1 spiceprefix=X}
N 900 270 980 270 {lab=CSA_OUT}
C {lab_pin.sym} 980 270 0 1 {name=l37 sig_type=std_logic lab=CSA_OUT}
N 900 330 980 330 {lab=SENSOR_IN}
C {lab_pin.sym} 980 330 0 1 {name=l38 sig_type=std_logic lab=SENSOR_IN}
