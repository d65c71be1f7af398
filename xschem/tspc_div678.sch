v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
tspc_div678.sch   TSPC counter dividing CK by 6, 7 or 8
========================================================} -600 -760 0 0 0.35 0.35 {}
C {ipin.sym} -600 -500 0 0 {name=p1 lab=CK}
C {ipin.sym} -600 -460 0 0 {name=p2 lab=NSEL0}
C {ipin.sym} -600 -420 0 0 {name=p3 lab=NSEL1}
C {opin.sym} -400 -500 0 0 {name=p4 lab=FB}
C {iopin.sym} -400 -460 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -420 0 0 {name=p6 lab=VSS}
T {Prescaler by 2 or 3
-----------------------} 0 -330 0 0 0.3 0.3 {}
T {Q1 <= NOR(Q1, Q2 and MC), Q2 <= Q1
F1 and F2 store the complements of Q1 and Q2. Their outputs then never stay high
across an edge, so Q1 and Q2 carry no TSPC output glitch and Q1 can clock the counter.} 0 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPF1a1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=F1a_u0}
C {lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {3-high stack, settles in CK low} 140 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 130 0 0 {name=MPF1a2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 130 0 0 {name=l11 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 20 100 0 1 {name=l12 sig_type=std_logic lab=F1a_u0}
C {lab_pin.sym} 20 160 0 1 {name=l13 sig_type=std_logic lab=F1a_u1}
C {lab_pin.sym} 20 130 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {same stack} 140 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 130 0 0 {name=MPF1a3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 130 0 0 {name=l15 sig_type=std_logic lab=MC}
C {lab_pin.sym} 320 100 0 1 {name=l16 sig_type=std_logic lab=F1a_u0}
C {lab_pin.sym} 320 160 0 1 {name=l17 sig_type=std_logic lab=F1a_u1}
C {lab_pin.sym} 320 130 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {same stack} 440 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPF1a4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 260 0 0 {name=l19 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 230 0 1 {name=l20 sig_type=std_logic lab=F1a_u1}
C {lab_pin.sym} 20 290 0 1 {name=l21 sig_type=std_logic lab=A1}
C {lab_pin.sym} 20 260 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {clock next to A} 140 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 390 0 0 {name=MNF1a5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 390 0 0 {name=l23 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 20 360 0 1 {name=l24 sig_type=std_logic lab=A1}
C {lab_pin.sym} 20 420 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 390 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {minimum, only discharges} 140 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 390 0 0 {name=MNF1a6 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 390 0 0 {name=l27 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 320 360 0 1 {name=l28 sig_type=std_logic lab=A1}
C {lab_pin.sym} 320 420 0 1 {name=l29 sig_type=std_logic lab=F1a_d10}
C {lab_pin.sym} 320 390 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {series pair, wider} 440 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=MNF1a7 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 520 0 0 {name=l31 sig_type=std_logic lab=MC}
C {lab_pin.sym} 320 490 0 1 {name=l32 sig_type=std_logic lab=F1a_d10}
C {lab_pin.sym} 320 550 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 520 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {series pair, wider} 440 510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPF1b1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l35 sig_type=std_logic lab=CK}
C {lab_pin.sym} 520 -30 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 30 0 1 {name=l37 sig_type=std_logic lab=B1}
C {lab_pin.sym} 520 0 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {precharge, small} 640 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 130 0 0 {name=MNF1b2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 130 0 0 {name=l39 sig_type=std_logic lab=A1}
C {lab_pin.sym} 520 100 0 1 {name=l40 sig_type=std_logic lab=B1}
C {lab_pin.sym} 520 160 0 1 {name=l41 sig_type=std_logic lab=F1_b}
C {lab_pin.sym} 520 130 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {fast discharge, short glitch} 640 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 0 {name=MNF1b3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 260 0 0 {name=l43 sig_type=std_logic lab=CK}
C {lab_pin.sym} 520 230 0 1 {name=l44 sig_type=std_logic lab=F1_b}
C {lab_pin.sym} 520 290 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 260 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {same as above} 640 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPF1c1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l47 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1020 -30 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 30 0 1 {name=l49 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1020 0 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {drives the next stage} 1140 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 130 0 0 {name=MNF1c2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 130 0 0 {name=l51 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1020 100 0 1 {name=l52 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1020 160 0 1 {name=l53 sig_type=std_logic lab=F1_c}
C {lab_pin.sym} 1020 130 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {pull-down stack} 1140 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 260 0 0 {name=MNF1c3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 260 0 0 {name=l55 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1020 230 0 1 {name=l56 sig_type=std_logic lab=F1_c}
C {lab_pin.sym} 1020 290 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 260 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {pull-down stack} 1140 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPF1k1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l59 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1520 -30 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 30 0 1 {name=l61 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1520 0 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {weak, holds B while Q is low} 1640 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 130 0 0 {name=MPF1k2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 130 0 0 {name=l63 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1520 100 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 160 0 1 {name=l65 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1520 130 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {weak feedback on Q} 1640 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=MNF1k3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 260 0 0 {name=l67 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1520 230 0 1 {name=l68 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1520 290 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 260 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {weak feedback on Q} 1640 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPF2a1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l71 sig_type=std_logic lab=N1}
C {lab_pin.sym} 2120 -30 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 30 0 1 {name=l73 sig_type=std_logic lab=F2a_u0}
C {lab_pin.sym} 2120 0 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {single data PMOS} 2240 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 130 0 0 {name=MPF2a2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 130 0 0 {name=l75 sig_type=std_logic lab=CK}
C {lab_pin.sym} 2120 100 0 1 {name=l76 sig_type=std_logic lab=F2a_u0}
C {lab_pin.sym} 2120 160 0 1 {name=l77 sig_type=std_logic lab=A2}
C {lab_pin.sym} 2120 130 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {clock next to A} 2240 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=MNF2a3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 260 0 0 {name=l79 sig_type=std_logic lab=N1}
C {lab_pin.sym} 2120 230 0 1 {name=l80 sig_type=std_logic lab=A2}
C {lab_pin.sym} 2120 290 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 260 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {minimum, only discharges} 2240 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MPF2b1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 0 0 0 {name=l83 sig_type=std_logic lab=CK}
C {lab_pin.sym} 2620 -30 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 30 0 1 {name=l85 sig_type=std_logic lab=B2}
C {lab_pin.sym} 2620 0 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {precharge, small} 2740 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 130 0 0 {name=MNF2b2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 130 0 0 {name=l87 sig_type=std_logic lab=A2}
C {lab_pin.sym} 2620 100 0 1 {name=l88 sig_type=std_logic lab=B2}
C {lab_pin.sym} 2620 160 0 1 {name=l89 sig_type=std_logic lab=F2_b}
C {lab_pin.sym} 2620 130 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {fast discharge, short glitch} 2740 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 260 0 0 {name=MNF2b3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 260 0 0 {name=l91 sig_type=std_logic lab=CK}
C {lab_pin.sym} 2620 230 0 1 {name=l92 sig_type=std_logic lab=F2_b}
C {lab_pin.sym} 2620 290 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 260 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {same as above} 2740 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 0 0 0 {name=MPF2c1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 0 0 0 {name=l95 sig_type=std_logic lab=B2}
C {lab_pin.sym} 3120 -30 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3120 30 0 1 {name=l97 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 3120 0 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {drives F1 and N2} 3240 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 130 0 0 {name=MNF2c2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 130 0 0 {name=l99 sig_type=std_logic lab=CK}
C {lab_pin.sym} 3120 100 0 1 {name=l100 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 3120 160 0 1 {name=l101 sig_type=std_logic lab=F2_c}
C {lab_pin.sym} 3120 130 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {pull-down stack} 3240 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 260 0 0 {name=MNF2c3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 260 0 0 {name=l103 sig_type=std_logic lab=B2}
C {lab_pin.sym} 3120 230 0 1 {name=l104 sig_type=std_logic lab=F2_c}
C {lab_pin.sym} 3120 290 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 260 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {pull-down stack} 3240 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MPF2k1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 0 0 0 {name=l107 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 3620 -30 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 30 0 1 {name=l109 sig_type=std_logic lab=B2}
C {lab_pin.sym} 3620 0 0 1 {name=l110 sig_type=std_logic lab=VDD}
T {weak, holds B while Q is low} 3740 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 130 0 0 {name=MPF2k2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 130 0 0 {name=l111 sig_type=std_logic lab=N2}
C {lab_pin.sym} 3620 100 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 160 0 1 {name=l113 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 3620 130 0 1 {name=l114 sig_type=std_logic lab=VDD}
T {weak feedback on Q} 3740 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 260 0 0 {name=MNF2k3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 260 0 0 {name=l115 sig_type=std_logic lab=N2}
C {lab_pin.sym} 3620 230 0 1 {name=l116 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 3620 290 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 260 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {weak feedback on Q} 3740 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=MPI1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 0 0 0 {name=l119 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 4220 -30 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4220 30 0 1 {name=l121 sig_type=std_logic lab=N1}
C {lab_pin.sym} 4220 0 0 1 {name=l122 sig_type=std_logic lab=VDD}
T {drives F2} 4340 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 130 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 130 0 0 {name=l123 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 4220 100 0 1 {name=l124 sig_type=std_logic lab=N1}
C {lab_pin.sym} 4220 160 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 130 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {half the PMOS} 4340 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 0 0 0 {name=MPI3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4580 0 0 0 {name=l127 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 4620 -30 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4620 30 0 1 {name=l129 sig_type=std_logic lab=N2}
C {lab_pin.sym} 4620 0 0 1 {name=l130 sig_type=std_logic lab=VDD}
T {drives R} 4740 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 130 0 0 {name=MNI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 130 0 0 {name=l131 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 4620 100 0 1 {name=l132 sig_type=std_logic lab=N2}
C {lab_pin.sym} 4620 160 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4620 130 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {half the PMOS} 4740 120 0 0 0.15 0.15 {}
T {Output retiming
-------------------} 0 600 0 0 0.3 0.3 {}
T {FB <= Q2 and CA, high for one CK period per count} 0 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPRa1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l135 sig_type=std_logic lab=N2}
C {lab_pin.sym} 20 870 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 930 0 1 {name=l137 sig_type=std_logic lab=Ra_u0}
C {lab_pin.sym} 20 900 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {3-high stack} 140 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1030 0 0 {name=MPRa2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1030 0 0 {name=l139 sig_type=std_logic lab=NA}
C {lab_pin.sym} 20 1000 0 1 {name=l140 sig_type=std_logic lab=Ra_u0}
C {lab_pin.sym} 20 1060 0 1 {name=l141 sig_type=std_logic lab=Ra_u1}
C {lab_pin.sym} 20 1030 0 1 {name=l142 sig_type=std_logic lab=VDD}
T {same stack} 140 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1160 0 0 {name=MPRa3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1160 0 0 {name=l143 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 1130 0 1 {name=l144 sig_type=std_logic lab=Ra_u1}
C {lab_pin.sym} 20 1190 0 1 {name=l145 sig_type=std_logic lab=AR}
C {lab_pin.sym} 20 1160 0 1 {name=l146 sig_type=std_logic lab=VDD}
T {clock next to A} 140 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1290 0 0 {name=MNRa4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1290 0 0 {name=l147 sig_type=std_logic lab=N2}
C {lab_pin.sym} 20 1260 0 1 {name=l148 sig_type=std_logic lab=AR}
C {lab_pin.sym} 20 1320 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1290 0 1 {name=l150 sig_type=std_logic lab=VSS}
T {minimum, only discharges} 140 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1290 0 0 {name=MNRa5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1290 0 0 {name=l151 sig_type=std_logic lab=NA}
C {lab_pin.sym} 320 1260 0 1 {name=l152 sig_type=std_logic lab=AR}
C {lab_pin.sym} 320 1320 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1290 0 1 {name=l154 sig_type=std_logic lab=VSS}
T {minimum, only discharges} 440 1280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=MPRb1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 900 0 0 {name=l155 sig_type=std_logic lab=CK}
C {lab_pin.sym} 520 870 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 930 0 1 {name=l157 sig_type=std_logic lab=BR}
C {lab_pin.sym} 520 900 0 1 {name=l158 sig_type=std_logic lab=VDD}
T {precharge, small} 640 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1030 0 0 {name=MNRb2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1030 0 0 {name=l159 sig_type=std_logic lab=AR}
C {lab_pin.sym} 520 1000 0 1 {name=l160 sig_type=std_logic lab=BR}
C {lab_pin.sym} 520 1060 0 1 {name=l161 sig_type=std_logic lab=R_b}
C {lab_pin.sym} 520 1030 0 1 {name=l162 sig_type=std_logic lab=VSS}
T {fast discharge, short glitch} 640 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1160 0 0 {name=MNRb3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1160 0 0 {name=l163 sig_type=std_logic lab=CK}
C {lab_pin.sym} 520 1130 0 1 {name=l164 sig_type=std_logic lab=R_b}
C {lab_pin.sym} 520 1190 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1160 0 1 {name=l166 sig_type=std_logic lab=VSS}
T {same as above} 640 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=MPRc1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 900 0 0 {name=l167 sig_type=std_logic lab=BR}
C {lab_pin.sym} 1020 870 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 930 0 1 {name=l169 sig_type=std_logic lab=FBI}
C {lab_pin.sym} 1020 900 0 1 {name=l170 sig_type=std_logic lab=VDD}
T {sets CK to FB delay} 1140 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1030 0 0 {name=MNRc2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1030 0 0 {name=l171 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1020 1000 0 1 {name=l172 sig_type=std_logic lab=FBI}
C {lab_pin.sym} 1020 1060 0 1 {name=l173 sig_type=std_logic lab=R_c}
C {lab_pin.sym} 1020 1030 0 1 {name=l174 sig_type=std_logic lab=VSS}
T {pull-down stack} 1140 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1160 0 0 {name=MNRc3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1160 0 0 {name=l175 sig_type=std_logic lab=BR}
C {lab_pin.sym} 1020 1130 0 1 {name=l176 sig_type=std_logic lab=R_c}
C {lab_pin.sym} 1020 1190 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1160 0 1 {name=l178 sig_type=std_logic lab=VSS}
T {pull-down stack} 1140 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=MPRk1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 900 0 0 {name=l179 sig_type=std_logic lab=FBI}
C {lab_pin.sym} 1520 870 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 930 0 1 {name=l181 sig_type=std_logic lab=BR}
C {lab_pin.sym} 1520 900 0 1 {name=l182 sig_type=std_logic lab=VDD}
T {weak, holds B while Q is low} 1640 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1030 0 0 {name=MPRk2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1030 0 0 {name=l183 sig_type=std_logic lab=FBN}
C {lab_pin.sym} 1520 1000 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1060 0 1 {name=l185 sig_type=std_logic lab=FBI}
C {lab_pin.sym} 1520 1030 0 1 {name=l186 sig_type=std_logic lab=VDD}
T {weak feedback on Q} 1640 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1160 0 0 {name=MNRk3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1160 0 0 {name=l187 sig_type=std_logic lab=FBN}
C {lab_pin.sym} 1520 1130 0 1 {name=l188 sig_type=std_logic lab=FBI}
C {lab_pin.sym} 1520 1190 0 1 {name=l189 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 1160 0 1 {name=l190 sig_type=std_logic lab=VSS}
T {weak feedback on Q} 1640 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 900 0 0 {name=MPO1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 900 0 0 {name=l191 sig_type=std_logic lab=FBI}
C {lab_pin.sym} 2120 870 0 1 {name=l192 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 930 0 1 {name=l193 sig_type=std_logic lab=FBN}
C {lab_pin.sym} 2120 900 0 1 {name=l194 sig_type=std_logic lab=VDD}
T {isolates the dynamic node} 2240 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1030 0 0 {name=MNO1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1030 0 0 {name=l195 sig_type=std_logic lab=FBI}
C {lab_pin.sym} 2120 1000 0 1 {name=l196 sig_type=std_logic lab=FBN}
C {lab_pin.sym} 2120 1060 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1030 0 1 {name=l198 sig_type=std_logic lab=VSS}
T {half the PMOS} 2240 1020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 900 0 0 {name=MPO2 l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 900 0 0 {name=l199 sig_type=std_logic lab=FBN}
C {lab_pin.sym} 2520 870 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 930 0 1 {name=l201 sig_type=std_logic lab=FB}
C {lab_pin.sym} 2520 900 0 1 {name=l202 sig_type=std_logic lab=VDD}
T {FB wire and PFD flop clock} 2640 890 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1030 0 0 {name=MNO2 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 1030 0 0 {name=l203 sig_type=std_logic lab=FBN}
C {lab_pin.sym} 2520 1000 0 1 {name=l204 sig_type=std_logic lab=FB}
C {lab_pin.sym} 2520 1060 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 1030 0 1 {name=l206 sig_type=std_logic lab=VSS}
T {half the PMOS} 2640 1020 0 0 0.15 0.15 {}
T {Counter by 3
----------------} 0 1500 0 0 0.3 0.3 {}
T {CA <= NOR(CA, CB), CB <= CA, on the rising edge of Q1
The counter moves at the start of each prescaler cycle, so MC and the FB decode
have two CK periods to settle.} 0 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1800 0 0 {name=MPK1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 1800 0 0 {name=l207 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 4220 1770 0 1 {name=l208 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4220 1830 0 1 {name=l209 sig_type=std_logic lab=PCKB}
C {lab_pin.sym} 4220 1800 0 1 {name=l210 sig_type=std_logic lab=VDD}
T {light load on Q1} 4340 1790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1930 0 0 {name=MNK1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 1930 0 0 {name=l211 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 4220 1900 0 1 {name=l212 sig_type=std_logic lab=PCKB}
C {lab_pin.sym} 4220 1960 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 1930 0 1 {name=l214 sig_type=std_logic lab=VSS}
T {half the PMOS} 4340 1920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 1800 0 0 {name=MPK2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4580 1800 0 0 {name=l215 sig_type=std_logic lab=PCKB}
C {lab_pin.sym} 4620 1770 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4620 1830 0 1 {name=l217 sig_type=std_logic lab=PCK}
C {lab_pin.sym} 4620 1800 0 1 {name=l218 sig_type=std_logic lab=VDD}
T {clocks both counter flops} 4740 1790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 1930 0 0 {name=MNK2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 1930 0 0 {name=l219 sig_type=std_logic lab=PCKB}
C {lab_pin.sym} 4620 1900 0 1 {name=l220 sig_type=std_logic lab=PCK}
C {lab_pin.sym} 4620 1960 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4620 1930 0 1 {name=l222 sig_type=std_logic lab=VSS}
T {half the PMOS} 4740 1920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPG1a1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l223 sig_type=std_logic lab=CA}
C {lab_pin.sym} 20 1770 0 1 {name=l224 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1830 0 1 {name=l225 sig_type=std_logic lab=G1a_u0}
C {lab_pin.sym} 20 1800 0 1 {name=l226 sig_type=std_logic lab=VDD}
T {runs at CK/2 at most} 140 1790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1930 0 0 {name=MPG1a2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1930 0 0 {name=l227 sig_type=std_logic lab=CB}
C {lab_pin.sym} 20 1900 0 1 {name=l228 sig_type=std_logic lab=G1a_u0}
C {lab_pin.sym} 20 1960 0 1 {name=l229 sig_type=std_logic lab=G1a_u1}
C {lab_pin.sym} 20 1930 0 1 {name=l230 sig_type=std_logic lab=VDD}
T {same stack} 140 1920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2060 0 0 {name=MPG1a3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2060 0 0 {name=l231 sig_type=std_logic lab=PCK}
C {lab_pin.sym} 20 2030 0 1 {name=l232 sig_type=std_logic lab=G1a_u1}
C {lab_pin.sym} 20 2090 0 1 {name=l233 sig_type=std_logic lab=AG1}
C {lab_pin.sym} 20 2060 0 1 {name=l234 sig_type=std_logic lab=VDD}
T {clock next to A} 140 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2190 0 0 {name=MNG1a4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2190 0 0 {name=l235 sig_type=std_logic lab=CA}
C {lab_pin.sym} 20 2160 0 1 {name=l236 sig_type=std_logic lab=AG1}
C {lab_pin.sym} 20 2220 0 1 {name=l237 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2190 0 1 {name=l238 sig_type=std_logic lab=VSS}
T {minimum, only discharges} 140 2180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2190 0 0 {name=MNG1a5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2190 0 0 {name=l239 sig_type=std_logic lab=CB}
C {lab_pin.sym} 320 2160 0 1 {name=l240 sig_type=std_logic lab=AG1}
C {lab_pin.sym} 320 2220 0 1 {name=l241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2190 0 1 {name=l242 sig_type=std_logic lab=VSS}
T {minimum, only discharges} 440 2180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1800 0 0 {name=MPG1b1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1800 0 0 {name=l243 sig_type=std_logic lab=PCK}
C {lab_pin.sym} 520 1770 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 1830 0 1 {name=l245 sig_type=std_logic lab=BG1}
C {lab_pin.sym} 520 1800 0 1 {name=l246 sig_type=std_logic lab=VDD}
T {precharge, small} 640 1790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1930 0 0 {name=MNG1b2 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1930 0 0 {name=l247 sig_type=std_logic lab=AG1}
C {lab_pin.sym} 520 1900 0 1 {name=l248 sig_type=std_logic lab=BG1}
C {lab_pin.sym} 520 1960 0 1 {name=l249 sig_type=std_logic lab=G1_b}
C {lab_pin.sym} 520 1930 0 1 {name=l250 sig_type=std_logic lab=VSS}
T {fast discharge, short glitch} 640 1920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2060 0 0 {name=MNG1b3 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2060 0 0 {name=l251 sig_type=std_logic lab=PCK}
C {lab_pin.sym} 520 2030 0 1 {name=l252 sig_type=std_logic lab=G1_b}
C {lab_pin.sym} 520 2090 0 1 {name=l253 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 2060 0 1 {name=l254 sig_type=std_logic lab=VSS}
T {same as above} 640 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1800 0 0 {name=MPG1c1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1800 0 0 {name=l255 sig_type=std_logic lab=BG1}
C {lab_pin.sym} 1020 1770 0 1 {name=l256 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1830 0 1 {name=l257 sig_type=std_logic lab=CA}
C {lab_pin.sym} 1020 1800 0 1 {name=l258 sig_type=std_logic lab=VDD}
T {drives the next stage} 1140 1790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1930 0 0 {name=MNG1c2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1930 0 0 {name=l259 sig_type=std_logic lab=PCK}
C {lab_pin.sym} 1020 1900 0 1 {name=l260 sig_type=std_logic lab=CA}
C {lab_pin.sym} 1020 1960 0 1 {name=l261 sig_type=std_logic lab=G1_c}
C {lab_pin.sym} 1020 1930 0 1 {name=l262 sig_type=std_logic lab=VSS}
T {pull-down stack} 1140 1920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2060 0 0 {name=MNG1c3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2060 0 0 {name=l263 sig_type=std_logic lab=BG1}
C {lab_pin.sym} 1020 2030 0 1 {name=l264 sig_type=std_logic lab=G1_c}
C {lab_pin.sym} 1020 2090 0 1 {name=l265 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 2060 0 1 {name=l266 sig_type=std_logic lab=VSS}
T {pull-down stack} 1140 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1800 0 0 {name=MPG1k1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1800 0 0 {name=l267 sig_type=std_logic lab=CA}
C {lab_pin.sym} 1520 1770 0 1 {name=l268 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1830 0 1 {name=l269 sig_type=std_logic lab=BG1}
C {lab_pin.sym} 1520 1800 0 1 {name=l270 sig_type=std_logic lab=VDD}
T {weak, holds B while Q is low} 1640 1790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1930 0 0 {name=MPG1k2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1930 0 0 {name=l271 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1520 1900 0 1 {name=l272 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1960 0 1 {name=l273 sig_type=std_logic lab=CA}
C {lab_pin.sym} 1520 1930 0 1 {name=l274 sig_type=std_logic lab=VDD}
T {weak feedback on Q} 1640 1920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2060 0 0 {name=MNG1k3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2060 0 0 {name=l275 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1520 2030 0 1 {name=l276 sig_type=std_logic lab=CA}
C {lab_pin.sym} 1520 2090 0 1 {name=l277 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 2060 0 1 {name=l278 sig_type=std_logic lab=VSS}
T {weak feedback on Q} 1640 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1800 0 0 {name=MPG2a1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1800 0 0 {name=l279 sig_type=std_logic lab=NA}
C {lab_pin.sym} 2120 1770 0 1 {name=l280 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 1830 0 1 {name=l281 sig_type=std_logic lab=G2a_u0}
C {lab_pin.sym} 2120 1800 0 1 {name=l282 sig_type=std_logic lab=VDD}
T {runs at CK/2 at most} 2240 1790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1930 0 0 {name=MPG2a2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1930 0 0 {name=l283 sig_type=std_logic lab=PCK}
C {lab_pin.sym} 2120 1900 0 1 {name=l284 sig_type=std_logic lab=G2a_u0}
C {lab_pin.sym} 2120 1960 0 1 {name=l285 sig_type=std_logic lab=AG2}
C {lab_pin.sym} 2120 1930 0 1 {name=l286 sig_type=std_logic lab=VDD}
T {clock next to A} 2240 1920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2060 0 0 {name=MNG2a3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 2060 0 0 {name=l287 sig_type=std_logic lab=NA}
C {lab_pin.sym} 2120 2030 0 1 {name=l288 sig_type=std_logic lab=AG2}
C {lab_pin.sym} 2120 2090 0 1 {name=l289 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 2060 0 1 {name=l290 sig_type=std_logic lab=VSS}
T {minimum, only discharges} 2240 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1800 0 0 {name=MPG2b1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 1800 0 0 {name=l291 sig_type=std_logic lab=PCK}
C {lab_pin.sym} 2620 1770 0 1 {name=l292 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 1830 0 1 {name=l293 sig_type=std_logic lab=BG2}
C {lab_pin.sym} 2620 1800 0 1 {name=l294 sig_type=std_logic lab=VDD}
T {precharge, small} 2740 1790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1930 0 0 {name=MNG2b2 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 1930 0 0 {name=l295 sig_type=std_logic lab=AG2}
C {lab_pin.sym} 2620 1900 0 1 {name=l296 sig_type=std_logic lab=BG2}
C {lab_pin.sym} 2620 1960 0 1 {name=l297 sig_type=std_logic lab=G2_b}
C {lab_pin.sym} 2620 1930 0 1 {name=l298 sig_type=std_logic lab=VSS}
T {fast discharge, short glitch} 2740 1920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2060 0 0 {name=MNG2b3 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 2060 0 0 {name=l299 sig_type=std_logic lab=PCK}
C {lab_pin.sym} 2620 2030 0 1 {name=l300 sig_type=std_logic lab=G2_b}
C {lab_pin.sym} 2620 2090 0 1 {name=l301 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 2060 0 1 {name=l302 sig_type=std_logic lab=VSS}
T {same as above} 2740 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 1800 0 0 {name=MPG2c1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 1800 0 0 {name=l303 sig_type=std_logic lab=BG2}
C {lab_pin.sym} 3120 1770 0 1 {name=l304 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3120 1830 0 1 {name=l305 sig_type=std_logic lab=CB}
C {lab_pin.sym} 3120 1800 0 1 {name=l306 sig_type=std_logic lab=VDD}
T {drives the next stage} 3240 1790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1930 0 0 {name=MNG2c2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 1930 0 0 {name=l307 sig_type=std_logic lab=PCK}
C {lab_pin.sym} 3120 1900 0 1 {name=l308 sig_type=std_logic lab=CB}
C {lab_pin.sym} 3120 1960 0 1 {name=l309 sig_type=std_logic lab=G2_c}
C {lab_pin.sym} 3120 1930 0 1 {name=l310 sig_type=std_logic lab=VSS}
T {pull-down stack} 3240 1920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 2060 0 0 {name=MNG2c3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 2060 0 0 {name=l311 sig_type=std_logic lab=BG2}
C {lab_pin.sym} 3120 2030 0 1 {name=l312 sig_type=std_logic lab=G2_c}
C {lab_pin.sym} 3120 2090 0 1 {name=l313 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 2060 0 1 {name=l314 sig_type=std_logic lab=VSS}
T {pull-down stack} 3240 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1800 0 0 {name=MPG2k1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 1800 0 0 {name=l315 sig_type=std_logic lab=CB}
C {lab_pin.sym} 3620 1770 0 1 {name=l316 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 1830 0 1 {name=l317 sig_type=std_logic lab=BG2}
C {lab_pin.sym} 3620 1800 0 1 {name=l318 sig_type=std_logic lab=VDD}
T {weak, holds B while Q is low} 3740 1790 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1930 0 0 {name=MPG2k2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 1930 0 0 {name=l319 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3620 1900 0 1 {name=l320 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 1960 0 1 {name=l321 sig_type=std_logic lab=CB}
C {lab_pin.sym} 3620 1930 0 1 {name=l322 sig_type=std_logic lab=VDD}
T {weak feedback on Q} 3740 1920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 2060 0 0 {name=MNG2k3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 2060 0 0 {name=l323 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3620 2030 0 1 {name=l324 sig_type=std_logic lab=CB}
C {lab_pin.sym} 3620 2090 0 1 {name=l325 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 2060 0 1 {name=l326 sig_type=std_logic lab=VSS}
T {weak feedback on Q} 3740 2050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 2200 0 0 {name=MPI2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 2200 0 0 {name=l327 sig_type=std_logic lab=CA}
C {lab_pin.sym} 4220 2170 0 1 {name=l328 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4220 2230 0 1 {name=l329 sig_type=std_logic lab=NA}
C {lab_pin.sym} 4220 2200 0 1 {name=l330 sig_type=std_logic lab=VDD}
T {drives G2 and R} 4340 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 2330 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 2330 0 0 {name=l331 sig_type=std_logic lab=CA}
C {lab_pin.sym} 4220 2300 0 1 {name=l332 sig_type=std_logic lab=NA}
C {lab_pin.sym} 4220 2360 0 1 {name=l333 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 2330 0 1 {name=l334 sig_type=std_logic lab=VSS}
T {half the PMOS} 4340 2320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 2200 0 0 {name=MPI4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4580 2200 0 0 {name=l335 sig_type=std_logic lab=CB}
C {lab_pin.sym} 4620 2170 0 1 {name=l336 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4620 2230 0 1 {name=l337 sig_type=std_logic lab=NB}
C {lab_pin.sym} 4620 2200 0 1 {name=l338 sig_type=std_logic lab=VDD}
T {keeper feedback only} 4740 2190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 2330 0 0 {name=MNI4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 2330 0 0 {name=l339 sig_type=std_logic lab=CB}
C {lab_pin.sym} 4620 2300 0 1 {name=l340 sig_type=std_logic lab=NB}
C {lab_pin.sym} 4620 2360 0 1 {name=l341 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4620 2330 0 1 {name=l342 sig_type=std_logic lab=VSS}
T {half the PMOS} 4740 2320 0 0 0.15 0.15 {}
T {Keepers hold B and Q through long clock phases. Without them, leakage at the
fast corner and 125 C flips Q1 below about 200 MHz.} 3100 650 0 0 0.2 0.2 {}
T {Modulus decode
------------------} 0 2600 0 0 0.3 0.3 {}
T {MC = NSEL1 and CA, or (NSEL0 or NSEL1) and CB
NSEL = 3 decodes as 8} 0 2680 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 100 2900 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 40 2880 0 0 {name=l343 sig_type=std_logic lab=NSEL0}
C {lab_pin.sym} 40 2920 0 0 {name=l344 sig_type=std_logic lab=NSEL1}
C {lab_pin.sym} 160 2900 0 1 {name=l345 sig_type=std_logic lab=E0}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 500 2900 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 420 2840 0 0 {name=l346 sig_type=std_logic lab=NSEL1}
C {lab_pin.sym} 420 2880 0 0 {name=l347 sig_type=std_logic lab=CA}
C {lab_pin.sym} 420 2920 0 0 {name=l348 sig_type=std_logic lab=E0}
C {lab_pin.sym} 420 2960 0 0 {name=l349 sig_type=std_logic lab=CB}
C {lab_pin.sym} 580 2900 0 1 {name=l350 sig_type=std_logic lab=MCN}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 2900 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 860 2900 0 0 {name=l351 sig_type=std_logic lab=MCN}
C {lab_pin.sym} 940 2900 0 1 {name=l352 sig_type=std_logic lab=MC}
T {static, smallest cell} 40 2980 0 0 0.15 0.15 {}
T {two CK periods of slack, size 1} 440 2990 0 0 0.15 0.15 {}
T {drives F1 stage 1} 860 2950 0 0 0.15 0.15 {}
T {Wire loads
--------------} 1400 2600 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1400 2900 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1400 2870 0 1 {name=l353 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1400 2930 0 1 {name=l354 sig_type=std_logic lab=VSS}
T {CK to three flops} 1440 2890 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1700 2900 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1700 2870 0 1 {name=l355 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1700 2930 0 1 {name=l356 sig_type=std_logic lab=VSS}
T {F1, I1 and K1} 1740 2890 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2000 2900 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 2870 0 1 {name=l357 sig_type=std_logic lab=PCK}
C {lab_pin.sym} 2000 2930 0 1 {name=l358 sig_type=std_logic lab=VSS}
T {both counter flops} 2040 2890 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2300 2900 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2300 2870 0 1 {name=l359 sig_type=std_logic lab=MC}
C {lab_pin.sym} 2300 2930 0 1 {name=l360 sig_type=std_logic lab=VSS}
T {back to F1} 2340 2890 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2600 2900 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 2870 0 1 {name=l361 sig_type=std_logic lab=FB}
C {lab_pin.sym} 2600 2930 0 1 {name=l362 sig_type=std_logic lab=VSS}
T {to the cell edge} 2640 2890 0 0 0.15 0.15 {}
