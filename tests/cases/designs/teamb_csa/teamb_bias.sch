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
C {opin.sym} -500 120 0 0 {name=p7 lab=PB_LOAD}
N -500 120 -340 120 {lab=PB_LOAD}
C {lab_pin.sym} -340 120 0 1 {name=l8 sig_type=std_logic lab=PB_LOAD}
C {opin.sym} -500 160 0 0 {name=p9 lab=NB}
N -500 160 -340 160 {lab=NB}
C {lab_pin.sym} -340 160 0 1 {name=l10 sig_type=std_logic lab=NB}
C {opin.sym} -500 200 0 0 {name=p11 lab=VCAS}
N -500 200 -340 200 {lab=VCAS}
C {lab_pin.sym} -340 200 0 1 {name=l12 sig_type=std_logic lab=VCAS}
C {opin.sym} -500 240 0 0 {name=p13 lab=PB_LO}
N -500 240 -340 240 {lab=PB_LO}
C {lab_pin.sym} -340 240 0 1 {name=l14 sig_type=std_logic lab=PB_LO}
T {teamb_bias: every bias from the 10 uA that the periphery sinks OUT of IREF_SINK} -500 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPR l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 30 100 30 {lab=IREF_SINK}
C {lab_pin.sym} 100 30 0 1 {name=l15 sig_type=std_logic lab=IREF_SINK}
N -20 0 -100 0 {lab=IREF_SINK}
C {lab_pin.sym} -100 0 0 0 {name=l16 sig_type=std_logic lab=IREF_SINK}
N 20 -30 100 -30 {lab=VDDA}
C {lab_pin.sym} 100 -30 0 1 {name=l17 sig_type=std_logic lab=VDDA}
N 20 0 100 0 {lab=VDDA}
C {lab_pin.sym} 100 0 0 1 {name=l18 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RPB w=0.5u l=96u model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 300 -30 380 -30 {lab=IREF_SINK}
C {lab_pin.sym} 380 -30 0 1 {name=l19 sig_type=std_logic lab=IREF_SINK}
N 300 30 380 30 {lab=PB_LOAD}
C {lab_pin.sym} 380 30 0 1 {name=l20 sig_type=std_logic lab=PB_LOAD}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CPB model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
N 600 -30 680 -30 {lab=PB_LOAD}
C {lab_pin.sym} 680 -30 0 1 {name=l21 sig_type=std_logic lab=PB_LOAD}
N 600 30 680 30 {lab=VDDA}
C {lab_pin.sym} 680 30 0 1 {name=l22 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MCPB l=10u w=10u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
N 920 30 1000 30 {lab=VDDA}
C {lab_pin.sym} 1000 30 0 1 {name=l23 sig_type=std_logic lab=VDDA}
N 880 0 800 0 {lab=PB_LOAD}
C {lab_pin.sym} 800 0 0 0 {name=l24 sig_type=std_logic lab=PB_LOAD}
N 920 -30 1000 -30 {lab=VDDA}
C {lab_pin.sym} 1000 -30 0 1 {name=l25 sig_type=std_logic lab=VDDA}
N 920 0 1000 0 {lab=VDDA}
C {lab_pin.sym} 1000 0 0 1 {name=l26 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MPN l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 330 100 330 {lab=NB}
C {lab_pin.sym} 100 330 0 1 {name=l27 sig_type=std_logic lab=NB}
N -20 300 -100 300 {lab=IREF_SINK}
C {lab_pin.sym} -100 300 0 0 {name=l28 sig_type=std_logic lab=IREF_SINK}
N 20 270 100 270 {lab=VDDA}
C {lab_pin.sym} 100 270 0 1 {name=l29 sig_type=std_logic lab=VDDA}
N 20 300 100 300 {lab=VDDA}
C {lab_pin.sym} 100 300 0 1 {name=l30 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MND l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 320 270 400 270 {lab=NB}
C {lab_pin.sym} 400 270 0 1 {name=l31 sig_type=std_logic lab=NB}
N 280 300 200 300 {lab=NB}
C {lab_pin.sym} 200 300 0 0 {name=l32 sig_type=std_logic lab=NB}
N 320 330 400 330 {lab=VSSA}
C {lab_pin.sym} 400 330 0 1 {name=l33 sig_type=std_logic lab=VSSA}
N 320 300 400 300 {lab=VSSA}
C {lab_pin.sym} 400 300 0 1 {name=l34 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=MPC l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 330 700 330 {lab=VCAS}
C {lab_pin.sym} 700 330 0 1 {name=l35 sig_type=std_logic lab=VCAS}
N 580 300 500 300 {lab=IREF_SINK}
C {lab_pin.sym} 500 300 0 0 {name=l36 sig_type=std_logic lab=IREF_SINK}
N 620 270 700 270 {lab=VDDA}
C {lab_pin.sym} 700 270 0 1 {name=l37 sig_type=std_logic lab=VDDA}
N 620 300 700 300 {lab=VDDA}
C {lab_pin.sym} 700 300 0 1 {name=l38 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=MNC l=6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 920 270 1000 270 {lab=VCAS}
C {lab_pin.sym} 1000 270 0 1 {name=l39 sig_type=std_logic lab=VCAS}
N 880 300 800 300 {lab=VCAS}
C {lab_pin.sym} 800 300 0 0 {name=l40 sig_type=std_logic lab=VCAS}
N 920 330 1000 330 {lab=VSSA}
C {lab_pin.sym} 1000 330 0 1 {name=l41 sig_type=std_logic lab=VSSA}
N 920 300 1000 300 {lab=VSSA}
C {lab_pin.sym} 1000 300 0 1 {name=l42 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=CVC model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
N 1200 270 1280 270 {lab=VCAS}
C {lab_pin.sym} 1280 270 0 1 {name=l43 sig_type=std_logic lab=VCAS}
N 1200 330 1280 330 {lab=VSSA}
C {lab_pin.sym} 1280 330 0 1 {name=l44 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNL l=8u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 570 100 570 {lab=plr}
C {lab_pin.sym} 100 570 0 1 {name=l45 sig_type=std_logic lab=plr}
N -20 600 -100 600 {lab=NB}
C {lab_pin.sym} -100 600 0 0 {name=l46 sig_type=std_logic lab=NB}
N 20 630 100 630 {lab=VSSA}
C {lab_pin.sym} 100 630 0 1 {name=l47 sig_type=std_logic lab=VSSA}
N 20 600 100 600 {lab=VSSA}
C {lab_pin.sym} 100 600 0 1 {name=l48 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=MPL l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 320 630 400 630 {lab=plr}
C {lab_pin.sym} 400 630 0 1 {name=l49 sig_type=std_logic lab=plr}
N 280 600 200 600 {lab=plr}
C {lab_pin.sym} 200 600 0 0 {name=l50 sig_type=std_logic lab=plr}
N 320 570 400 570 {lab=VDDA}
C {lab_pin.sym} 400 570 0 1 {name=l51 sig_type=std_logic lab=VDDA}
N 320 600 400 600 {lab=VDDA}
C {lab_pin.sym} 400 600 0 1 {name=l52 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RPL w=0.5u l=96u model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 600 570 680 570 {lab=plr}
C {lab_pin.sym} 680 570 0 1 {name=l53 sig_type=std_logic lab=plr}
N 600 630 680 630 {lab=PB_LO}
C {lab_pin.sym} 680 630 0 1 {name=l54 sig_type=std_logic lab=PB_LO}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=CPL model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
N 900 570 980 570 {lab=PB_LO}
C {lab_pin.sym} 980 570 0 1 {name=l55 sig_type=std_logic lab=PB_LO}
N 900 630 980 630 {lab=VDDA}
C {lab_pin.sym} 980 630 0 1 {name=l56 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MCPL l=10u w=10u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
N 1220 630 1300 630 {lab=VDDA}
C {lab_pin.sym} 1300 630 0 1 {name=l57 sig_type=std_logic lab=VDDA}
N 1180 600 1100 600 {lab=PB_LO}
C {lab_pin.sym} 1100 600 0 0 {name=l58 sig_type=std_logic lab=PB_LO}
N 1220 570 1300 570 {lab=VDDA}
C {lab_pin.sym} 1300 570 0 1 {name=l59 sig_type=std_logic lab=VDDA}
N 1220 600 1300 600 {lab=VDDA}
C {lab_pin.sym} 1300 600 0 1 {name=l60 sig_type=std_logic lab=VDDA}
