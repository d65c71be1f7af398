v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -420 -320 0 0 0.3 0.3 {}
T {lvlshift.sch   Static 1.2 V to VCC level shifter} -420 -290 0 0 0.3 0.3 {}
T {============================================================} -420 -260 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=A}
C {opin.sym} -300 -200 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 -200 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -170 0 0 {name=p4 lab=VCC}
C {iopin.sym} -200 -140 0 0 {name=p5 lab=VSS}

T {Input inverter at VDD} -360 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} -280 30 0 0 {name=l3 sig_type=std_logic lab=A_BAR}
C {lab_pin.sym} -280 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 70 0 0 {name=l5 sig_type=std_logic lab=A_BAR}
C {lab_pin.sym} -320 100 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} -280 130 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {drives one 4 um hv gate} -270 150 0 0 0.2 0.2 {}

T {Cross-coupled latch} -140 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 0 0 0 {name=MP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 0 {name=l9 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -120 0 0 0 {name=l10 sig_type=std_logic lab=Y_COPY}
C {lab_pin.sym} -80 30 0 0 {name=l11 sig_type=std_logic lab=Y_BAR}
C {lab_pin.sym} -80 0 0 0 {name=l12 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l13 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 80 0 0 0 {name=l14 sig_type=std_logic lab=Y_BAR}
C {lab_pin.sym} 120 30 0 0 {name=l15 sig_type=std_logic lab=Y_COPY}
C {lab_pin.sym} 120 0 0 0 {name=l16 sig_type=std_logic lab=VCC}
T {long and narrow, loses to the pull-down} 140 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 100 0 0 {name=MN1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 70 0 0 {name=l17 sig_type=std_logic lab=Y_BAR}
C {lab_pin.sym} -120 100 0 0 {name=l18 sig_type=std_logic lab=A}
C {lab_pin.sym} -80 130 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 100 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MN2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l21 sig_type=std_logic lab=Y_COPY}
C {lab_pin.sym} 80 100 0 0 {name=l22 sig_type=std_logic lab=A_BAR}
C {lab_pin.sym} 120 130 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {wide, wins with a 0.9 V gate at ss} 140 110 0 0 0.2 0.2 {}

T {Output inverter at VCC} 260 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MO2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l25 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 280 0 0 0 {name=l26 sig_type=std_logic lab=Y_BAR}
C {lab_pin.sym} 320 30 0 0 {name=l27 sig_type=std_logic lab=Y}
C {lab_pin.sym} 320 0 0 0 {name=l28 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MO1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l29 sig_type=std_logic lab=Y}
C {lab_pin.sym} 280 100 0 0 {name=l30 sig_type=std_logic lab=Y_BAR}
C {lab_pin.sym} 320 130 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {2:1 for equal edges into 30 fF} 340 40 0 0 0.2 0.2 {}

T {Wire loads} 420 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 440 60 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l33 sig_type=std_logic lab=Y}
C {lab_pin.sym} 440 90 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {200 um route to the band or trim switches} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 220 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 440 190 0 0 {name=l35 sig_type=std_logic lab=A_BAR}
C {lab_pin.sym} 440 250 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {local wire to MN2} 460 210 0 0 0.2 0.2 {}
