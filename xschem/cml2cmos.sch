v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
cml2cmos.sch   CML to 1.2 V CMOS clock converter
============================================================} -400 -560 0 0 0.3 0.3 {}
C {ipin.sym} -400 -480 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -440 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -400 0 0 {name=p3 lab=OUT}
C {iopin.sym} -400 -360 0 0 {name=p4 lab=VCC}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 -270 0 0 {name=l2 sig_type=std_logic lab=AP}
T {150 fF against the Miller load of MN1 and MP1} 20 -290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l3 sig_type=std_logic lab=INN}
C {lab_pin.sym} 0 30 0 0 {name=l4 sig_type=std_logic lab=AN}
C {sg13g2_pr/rhigh.sym} 250 -420 0 0 {name=RF1 w=0.5u l=101.4u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 -450 0 0 {name=l5 sig_type=std_logic lab=AP}
C {lab_pin.sym} 250 -390 0 0 {name=l6 sig_type=std_logic lab=BP}
T {300k, high-pass below 100 MHz} 270 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 250 -120 0 0 {name=RF2 w=0.5u l=101.4u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 -150 0 0 {name=l7 sig_type=std_logic lab=AN}
C {lab_pin.sym} 250 -90 0 0 {name=l8 sig_type=std_logic lab=BN}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -300 0 0 {name=MP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -330 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 170 -270 0 0 {name=l10 sig_type=std_logic lab=BP}
C {lab_pin.sym} 130 -300 0 0 {name=l11 sig_type=std_logic lab=AP}
C {lab_pin.sym} 170 -300 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {biased at its own trip point} 190 -290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -200 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -230 0 0 {name=l13 sig_type=std_logic lab=BP}
C {lab_pin.sym} 170 -170 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 130 -200 0 0 {name=l15 sig_type=std_logic lab=AP}
C {lab_pin.sym} 170 -200 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 0 0 0 {name=MP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 170 30 0 0 {name=l18 sig_type=std_logic lab=BN}
C {lab_pin.sym} 130 0 0 0 {name=l19 sig_type=std_logic lab=AN}
C {lab_pin.sym} 170 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 100 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 70 0 0 {name=l21 sig_type=std_logic lab=BN}
C {lab_pin.sym} 170 130 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 130 100 0 0 {name=l23 sig_type=std_logic lab=AN}
C {lab_pin.sym} 170 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -300 0 0 {name=MP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -330 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 -270 0 0 {name=l26 sig_type=std_logic lab=CP}
C {lab_pin.sym} 430 -300 0 0 {name=l27 sig_type=std_logic lab=BP}
C {lab_pin.sym} 470 -300 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {wide, still fast at ss and -40 C} 490 -290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -200 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -230 0 0 {name=l29 sig_type=std_logic lab=CP}
C {lab_pin.sym} 470 -170 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 430 -200 0 0 {name=l31 sig_type=std_logic lab=BP}
C {lab_pin.sym} 470 -200 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 0 0 0 {name=MP4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -30 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 30 0 0 {name=l34 sig_type=std_logic lab=CN}
C {lab_pin.sym} 430 0 0 0 {name=l35 sig_type=std_logic lab=BN}
C {lab_pin.sym} 470 0 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 100 0 0 {name=MN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 70 0 0 {name=l37 sig_type=std_logic lab=CN}
C {lab_pin.sym} 470 130 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 430 100 0 0 {name=l39 sig_type=std_logic lab=BN}
C {lab_pin.sym} 470 100 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -300 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -330 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 -270 0 0 {name=l42 sig_type=std_logic lab=CN}
C {lab_pin.sym} 730 -300 0 0 {name=l43 sig_type=std_logic lab=CP}
C {lab_pin.sym} 770 -300 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {weak, keeps CP and CN complementary} 790 -290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -200 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -230 0 0 {name=l45 sig_type=std_logic lab=CN}
C {lab_pin.sym} 770 -170 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 730 -200 0 0 {name=l47 sig_type=std_logic lab=CP}
C {lab_pin.sym} 770 -200 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 30 0 0 {name=l50 sig_type=std_logic lab=CP}
C {lab_pin.sym} 730 0 0 0 {name=l51 sig_type=std_logic lab=CN}
C {lab_pin.sym} 770 0 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 100 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 70 0 0 {name=l53 sig_type=std_logic lab=CP}
C {lab_pin.sym} 770 130 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 730 100 0 0 {name=l55 sig_type=std_logic lab=CN}
C {lab_pin.sym} 770 100 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -300 0 0 {name=MP7 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -330 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1070 -270 0 0 {name=l58 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1030 -300 0 0 {name=l59 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1070 -300 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {counter clock, about 20 fF} 1090 -290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -200 0 0 {name=MN7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -230 0 0 {name=l61 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1070 -170 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1030 -200 0 0 {name=l63 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1070 -200 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 0 0 0 {name=MP8 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -30 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1070 30 0 0 {name=l66 sig_type=std_logic lab=DUMMY}
C {lab_pin.sym} 1030 0 0 0 {name=l67 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1070 0 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {matches the load on CP} 1090 10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 100 0 0 {name=MN8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 70 0 0 {name=l69 sig_type=std_logic lab=DUMMY}
C {lab_pin.sym} 1070 130 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1030 100 0 0 {name=l71 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1070 100 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 300 300 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l73 sig_type=std_logic lab=AP}
C {lab_pin.sym} 300 330 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 420 300 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l75 sig_type=std_logic lab=AN}
C {lab_pin.sym} 420 330 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 540 300 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 540 270 0 0 {name=l77 sig_type=std_logic lab=CP}
C {lab_pin.sym} 540 330 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 660 300 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 660 270 0 0 {name=l79 sig_type=std_logic lab=CN}
C {lab_pin.sym} 660 330 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 780 300 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 780 270 0 0 {name=l81 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 780 330 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {2 fF each, about 20 um of wire} 300 380 0 0 0.15 0.15 {}
T {VCC has no device. The coupling capacitors take the level shift,
so no lv gate sees more than about 0.9 V.} -400 450 0 0 0.2 0.2 {}
