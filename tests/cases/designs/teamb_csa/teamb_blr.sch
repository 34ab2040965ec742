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
C {ipin.sym} -500 80 0 0 {name=p5 lab=CSA_OUT}
N -500 80 -340 80 {lab=CSA_OUT}
C {lab_pin.sym} -340 80 0 1 {name=l6 sig_type=std_logic lab=CSA_OUT}
C {ipin.sym} -500 120 0 0 {name=p7 lab=VTH_REF}
N -500 120 -340 120 {lab=VTH_REF}
C {lab_pin.sym} -340 120 0 1 {name=l8 sig_type=std_logic lab=VTH_REF}
C {opin.sym} -500 160 0 0 {name=p9 lab=TO_DISC}
N -500 160 -340 160 {lab=TO_DISC}
C {lab_pin.sym} -340 160 0 1 {name=l10 sig_type=std_logic lab=TO_DISC}
C {ipin.sym} -500 200 0 0 {name=p11 lab=PB_LO}
N -500 200 -340 200 {lab=PB_LO}
C {lab_pin.sym} -340 200 0 1 {name=l12 sig_type=std_logic lab=PB_LO}
T {teamb_blr: AC coupling CC, PMOS follower to TO_DISC (non-inverting), degenerated OTA restorer to VTH_REF} -500 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC model=cap_cmim w=17u l=17u m=1 spiceprefix=X}
N 0 -30 80 -30 {lab=ga}
C {lab_pin.sym} 80 -30 0 1 {name=l13 sig_type=std_logic lab=ga}
N 0 30 80 30 {lab=CSA_OUT}
C {lab_pin.sym} 80 30 0 1 {name=l14 sig_type=std_logic lab=CSA_OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MO l=0.45u w=4u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
N 320 30 400 30 {lab=VSSA}
C {lab_pin.sym} 400 30 0 1 {name=l15 sig_type=std_logic lab=VSSA}
N 280 0 200 0 {lab=ga}
C {lab_pin.sym} 200 0 0 0 {name=l16 sig_type=std_logic lab=ga}
N 320 -30 400 -30 {lab=TO_DISC}
C {lab_pin.sym} 400 -30 0 1 {name=l17 sig_type=std_logic lab=TO_DISC}
N 320 0 400 0 {lab=TO_DISC}
C {lab_pin.sym} 400 0 0 1 {name=l18 sig_type=std_logic lab=TO_DISC}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MSF l=1u w=10u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
N 620 30 700 30 {lab=TO_DISC}
C {lab_pin.sym} 700 30 0 1 {name=l19 sig_type=std_logic lab=TO_DISC}
N 580 0 500 0 {lab=PB_LO}
C {lab_pin.sym} 500 0 0 0 {name=l20 sig_type=std_logic lab=PB_LO}
N 620 -30 700 -30 {lab=VDDA}
C {lab_pin.sym} 700 -30 0 1 {name=l21 sig_type=std_logic lab=VDDA}
N 620 0 700 0 {lab=VDDA}
C {lab_pin.sym} 700 0 0 1 {name=l22 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MT l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 330 100 330 {lab=rt}
C {lab_pin.sym} 100 330 0 1 {name=l23 sig_type=std_logic lab=rt}
N -20 300 -100 300 {lab=PB_LO}
C {lab_pin.sym} -100 300 0 0 {name=l24 sig_type=std_logic lab=PB_LO}
N 20 270 100 270 {lab=VDDA}
C {lab_pin.sym} 100 270 0 1 {name=l25 sig_type=std_logic lab=VDDA}
N 20 300 100 300 {lab=VDDA}
C {lab_pin.sym} 100 300 0 1 {name=l26 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=RD1 w=0.5u l=80u model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 300 270 380 270 {lab=rt}
C {lab_pin.sym} 380 270 0 1 {name=l27 sig_type=std_logic lab=rt}
N 300 330 380 330 {lab=s1}
C {lab_pin.sym} 380 330 0 1 {name=l28 sig_type=std_logic lab=s1}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RD2 w=0.5u l=80u model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 600 270 680 270 {lab=rt}
C {lab_pin.sym} 680 270 0 1 {name=l29 sig_type=std_logic lab=rt}
N 600 330 680 330 {lab=s2}
C {lab_pin.sym} 680 330 0 1 {name=l30 sig_type=std_logic lab=s2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MA1 l=4u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
N 20 630 100 630 {lab=ga}
C {lab_pin.sym} 100 630 0 1 {name=l31 sig_type=std_logic lab=ga}
N -20 600 -100 600 {lab=TO_DISC}
C {lab_pin.sym} -100 600 0 0 {name=l32 sig_type=std_logic lab=TO_DISC}
N 20 570 100 570 {lab=s1}
C {lab_pin.sym} 100 570 0 1 {name=l33 sig_type=std_logic lab=s1}
N 20 600 100 600 {lab=rt}
C {lab_pin.sym} 100 600 0 1 {name=l34 sig_type=std_logic lab=rt}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=MA2 l=4u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
N 320 630 400 630 {lab=dr}
C {lab_pin.sym} 400 630 0 1 {name=l35 sig_type=std_logic lab=dr}
N 280 600 200 600 {lab=VTH_REF}
C {lab_pin.sym} 200 600 0 0 {name=l36 sig_type=std_logic lab=VTH_REF}
N 320 570 400 570 {lab=s2}
C {lab_pin.sym} 400 570 0 1 {name=l37 sig_type=std_logic lab=s2}
N 320 600 400 600 {lab=rt}
C {lab_pin.sym} 400 600 0 1 {name=l38 sig_type=std_logic lab=rt}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MM1 l=30u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 620 570 700 570 {lab=dr}
C {lab_pin.sym} 700 570 0 1 {name=l39 sig_type=std_logic lab=dr}
N 580 600 500 600 {lab=dr}
C {lab_pin.sym} 500 600 0 0 {name=l40 sig_type=std_logic lab=dr}
N 620 630 700 630 {lab=VSSA}
C {lab_pin.sym} 700 630 0 1 {name=l41 sig_type=std_logic lab=VSSA}
N 620 600 700 600 {lab=VSSA}
C {lab_pin.sym} 700 600 0 1 {name=l42 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=MM2 l=30u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 920 570 1000 570 {lab=ga}
C {lab_pin.sym} 1000 570 0 1 {name=l43 sig_type=std_logic lab=ga}
N 880 600 800 600 {lab=dr}
C {lab_pin.sym} 800 600 0 0 {name=l44 sig_type=std_logic lab=dr}
N 920 630 1000 630 {lab=VSSA}
C {lab_pin.sym} 1000 630 0 1 {name=l45 sig_type=std_logic lab=VSSA}
N 920 600 1000 600 {lab=VSSA}
C {lab_pin.sym} 1000 600 0 1 {name=l46 sig_type=std_logic lab=VSSA}
