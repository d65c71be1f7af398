v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -320 -640 0 0 0.3 0.3 {}
T {vco_bias.sch   Replica, band and control bias of the ring} -320 -610 0 0 0.3 0.3 {}
T {============================================================} -320 -580 0 0 0.3 0.3 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=VCTRL}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=VZ}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=B0}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=B1}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=B2}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=B3}
C {opin.sym} -300 -160 0 0 {name=p7 lab=VPL}
C {opin.sym} -300 -120 0 0 {name=p8 lab=VBT}
C {opin.sym} -300 -80 0 0 {name=p9 lab=VMID}
C {opin.sym} -300 -40 0 0 {name=p10 lab=IBM}
C {opin.sym} -300 0 0 0 {name=p11 lab=IBA}
C {iopin.sym} -300 40 0 0 {name=p12 lab=VCC}
C {iopin.sym} -300 80 0 0 {name=p13 lab=VSS}
T {Supply-referenced unit (16 uA)} 0 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R10 w=0.5e-6 l=245.19e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=nref}
T {125k} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M10 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l3 sig_type=std_logic lab=nref}
C {lab_pin.sym} 240 0 0 0 {name=l4 sig_type=std_logic lab=nref}
C {lab_pin.sym} 280 30 0 0 {name=l5 sig_type=std_logic lab=nrs}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {long L for matching} 290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R11 w=0.5e-6 l=36.78e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l7 sig_type=std_logic lab=nrs}
C {lab_pin.sym} 520 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {18.75k, 0.3 V in every unit} 550 40 0 0 0.2 0.2 {}
T {PTAT unit (16 uA) and start-up} 0 270 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 380 0 0 {name=M20 l=1.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l9 sig_type=std_logic lab=pa}
C {lab_pin.sym} -20 380 0 0 {name=l10 sig_type=std_logic lab=ptg}
C {lab_pin.sym} 20 350 0 0 {name=l11 sig_type=std_logic lab=pt1}
C {lab_pin.sym} 20 380 0 0 {name=l12 sig_type=std_logic lab=VCC}
T {wide enough for ss at 125 C} 30 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 380 0 0 {name=R20 w=0.5e-6 l=36.78e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 350 0 0 {name=l13 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 260 410 0 0 {name=l14 sig_type=std_logic lab=pt1}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 380 0 0 {name=M21 l=1.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l15 sig_type=std_logic lab=ptg}
C {lab_pin.sym} 500 380 0 0 {name=l16 sig_type=std_logic lab=ptg}
C {lab_pin.sym} 540 350 0 0 {name=l17 sig_type=std_logic lab=pt2}
C {lab_pin.sym} 540 380 0 0 {name=l18 sig_type=std_logic lab=VCC}
C {sg13g2_pr/rppd.sym} 780 380 0 0 {name=R21 w=0.5e-6 l=36.78e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 350 0 0 {name=l19 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 780 410 0 0 {name=l20 sig_type=std_logic lab=pt2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 380 0 0 {name=M22 l=1.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 0 {name=l21 sig_type=std_logic lab=npt}
C {lab_pin.sym} 1020 380 0 0 {name=l22 sig_type=std_logic lab=ptg}
C {lab_pin.sym} 1060 350 0 0 {name=l23 sig_type=std_logic lab=pt3}
C {lab_pin.sym} 1060 380 0 0 {name=l24 sig_type=std_logic lab=VCC}
C {sg13g2_pr/rppd.sym} 1300 380 0 0 {name=R22 w=0.5e-6 l=36.78e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 350 0 0 {name=l25 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1300 410 0 0 {name=l26 sig_type=std_logic lab=pt3}
C {sg13g2_pr/npn13G2v.sym} 0 580 0 0 {name=Q20 model=npn13G2v spiceprefix=X Nx=1 El=2.5 format="@spiceprefix@name @pinlist @model Nx=@Nx El=@El selft=0"}
C {lab_pin.sym} 20 550 0 0 {name=l27 sig_type=std_logic lab=pa}
C {lab_pin.sym} -20 580 0 0 {name=l28 sig_type=std_logic lab=pa}
C {lab_pin.sym} 20 610 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 580 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {hv devices, Vce near 2 V} 30 620 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 260 580 0 0 {name=Q21 model=npn13G2v spiceprefix=X Nx=4 El=5 format="@spiceprefix@name @pinlist @model Nx=@Nx El=@El selft=0"}
C {lab_pin.sym} 280 550 0 0 {name=l31 sig_type=std_logic lab=ptg}
C {lab_pin.sym} 240 580 0 0 {name=l32 sig_type=std_logic lab=pa}
C {lab_pin.sym} 280 610 0 0 {name=l33 sig_type=std_logic lab=pe}
C {lab_pin.sym} 280 580 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {8x emitter area} 290 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 580 0 0 {name=R23 w=1e-6 l=13.22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 550 0 0 {name=l35 sig_type=std_logic lab=pe}
C {lab_pin.sym} 520 610 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {3.37k, Vt ln8 / 16 uA} 550 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 580 0 0 {name=M23 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 550 0 0 {name=l37 sig_type=std_logic lab=npt}
C {lab_pin.sym} 760 580 0 0 {name=l38 sig_type=std_logic lab=npt}
C {lab_pin.sym} 800 610 0 0 {name=l39 sig_type=std_logic lab=nps}
C {lab_pin.sym} 800 580 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {PTAT line for the bank} 810 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 580 0 0 {name=R24 w=0.5e-6 l=36.78e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 550 0 0 {name=l41 sig_type=std_logic lab=nps}
C {lab_pin.sym} 1040 610 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 580 0 0 {name=M24 l=1.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 610 0 0 {name=l43 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1280 580 0 0 {name=l44 sig_type=std_logic lab=ptg}
C {lab_pin.sym} 1320 550 0 0 {name=l45 sig_type=std_logic lab=st1}
C {lab_pin.sym} 1320 580 0 0 {name=l46 sig_type=std_logic lab=VCC}
T {PTAT copy, 16 uA} 1330 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 580 0 0 {name=R26 w=0.5e-6 l=36.78e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 550 0 0 {name=l361 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1560 610 0 0 {name=l362 sig_type=std_logic lab=st1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=M25 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l47 sig_type=std_logic lab=sd}
C {lab_pin.sym} -20 780 0 0 {name=l48 sig_type=std_logic lab=nref}
C {lab_pin.sym} 20 810 0 0 {name=l49 sig_type=std_logic lab=sbs}
C {lab_pin.sym} 20 780 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {quarter supply unit, 4 uA, outweighed once the core runs} 30 820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 780 0 0 {name=R25 w=0.5e-6 l=147.12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 750 0 0 {name=l51 sig_type=std_logic lab=sbs}
C {lab_pin.sym} 260 810 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 780 0 0 {name=M26 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 810 0 0 {name=l53 sig_type=std_logic lab=pa}
C {lab_pin.sym} 500 780 0 0 {name=l54 sig_type=std_logic lab=sd}
C {lab_pin.sym} 540 750 0 0 {name=l55 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 540 780 0 0 {name=l56 sig_type=std_logic lab=VCC}
T {feeds Q20 while the core is below 4 uA, so no zero-current state exists} 550 820 0 0 0.2 0.2 {}
T {Unit copies} 0 1050 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1160 0 0 {name=M30 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l57 sig_type=std_logic lab=vsw}
C {lab_pin.sym} -20 1160 0 0 {name=l58 sig_type=std_logic lab=nref}
C {lab_pin.sym} 20 1190 0 0 {name=l59 sig_type=std_logic lab=s30}
C {lab_pin.sym} 20 1160 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {swing reference} 30 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 1160 0 0 {name=R30 w=0.5e-6 l=36.78e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1130 0 0 {name=l61 sig_type=std_logic lab=s30}
C {lab_pin.sym} 260 1190 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1160 0 0 {name=M31 l=2u w=4u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1130 0 0 {name=l63 sig_type=std_logic lab=pbg}
C {lab_pin.sym} 500 1160 0 0 {name=l64 sig_type=std_logic lab=npt_filtered}
C {lab_pin.sym} 540 1190 0 0 {name=l65 sig_type=std_logic lab=s31}
C {lab_pin.sym} 540 1160 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {bank feed, five PTAT units lift the band current 30 % from cold to hot, where the ring is slower} 550 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 1160 0 0 {name=R31 w=0.5e-6 l=36.78e-6 model=rppd body=VSS spiceprefix=X b=0 m=5}
C {lab_pin.sym} 780 1130 0 0 {name=l67 sig_type=std_logic lab=s31}
C {lab_pin.sym} 780 1190 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1160 0 0 {name=M35 l=2u w=4u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1130 0 0 {name=l69 sig_type=std_logic lab=pbg}
C {lab_pin.sym} 1020 1160 0 0 {name=l70 sig_type=std_logic lab=nref_filtered}
C {lab_pin.sym} 1060 1190 0 0 {name=l71 sig_type=std_logic lab=s35}
C {lab_pin.sym} 1060 1160 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {bank feed, three supply units, since more PTAT overshoots the top bands at ss} 1070 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 1160 0 0 {name=R35 w=0.5e-6 l=36.78e-6 model=rppd body=VSS spiceprefix=X b=0 m=3}
C {lab_pin.sym} 1300 1130 0 0 {name=l73 sig_type=std_logic lab=s35}
C {lab_pin.sym} 1300 1190 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1360 0 0 {name=M32 l=2u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l75 sig_type=std_logic lab=fa}
C {lab_pin.sym} -20 1360 0 0 {name=l76 sig_type=std_logic lab=nref}
C {lab_pin.sym} 20 1390 0 0 {name=l77 sig_type=std_logic lab=s32}
C {lab_pin.sym} 20 1360 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 260 1360 0 0 {name=R32 w=0.5e-6 l=36.78e-6 model=rppd body=VSS spiceprefix=X b=0 m=2}
C {lab_pin.sym} 260 1330 0 0 {name=l79 sig_type=std_logic lab=s32}
C {lab_pin.sym} 260 1390 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1360 0 0 {name=M33 l=2u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1330 0 0 {name=l81 sig_type=std_logic lab=fb}
C {lab_pin.sym} 500 1360 0 0 {name=l82 sig_type=std_logic lab=nref}
C {lab_pin.sym} 540 1390 0 0 {name=l83 sig_type=std_logic lab=s33}
C {lab_pin.sym} 540 1360 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 780 1360 0 0 {name=R33 w=0.5e-6 l=36.78e-6 model=rppd body=VSS spiceprefix=X b=0 m=2}
C {lab_pin.sym} 780 1330 0 0 {name=l85 sig_type=std_logic lab=s33}
C {lab_pin.sym} 780 1390 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1360 0 0 {name=M34 l=2u w=4u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1330 0 0 {name=l87 sig_type=std_logic lab=mt}
C {lab_pin.sym} 1020 1360 0 0 {name=l88 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1060 1390 0 0 {name=l89 sig_type=std_logic lab=s34}
C {lab_pin.sym} 1060 1360 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {VMID buffer tail} 1070 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 1360 0 0 {name=R34 w=0.5e-6 l=36.78e-6 model=rppd body=VSS spiceprefix=X b=0 m=12}
C {lab_pin.sym} 1300 1330 0 0 {name=l91 sig_type=std_logic lab=s34}
C {lab_pin.sym} 1300 1390 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1560 1160 0 0 {name=R36 w=0.5e-6 l=490e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1130 0 0 {name=l445 sig_type=std_logic lab=npt}
C {lab_pin.sym} 1560 1190 0 0 {name=l446 sig_type=std_logic lab=npt_filtered}
T {250k, a gate line, so no drop and no flicker} 1590 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 1160 0 0 {name=C36 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 1130 0 0 {name=l447 sig_type=std_logic lab=npt_filtered}
C {lab_pin.sym} 1820 1190 0 0 {name=l448 sig_type=std_logic lab=VSS}
T {0.46 MHz with R36, and 0.34 us keeps start-up within 2 us} 1850 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 1360 0 0 {name=R37 w=0.5e-6 l=490e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1330 0 0 {name=l449 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1560 1390 0 0 {name=l450 sig_type=std_logic lab=nref_filtered}
T {250k, as R36} 1590 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 1360 0 0 {name=C37 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 1330 0 0 {name=l451 sig_type=std_logic lab=nref_filtered}
C {lab_pin.sym} 1820 1390 0 0 {name=l452 sig_type=std_logic lab=VSS}
T {0.46 MHz with R37, keeps the supply unit off the bank} 1850 1400 0 0 0.2 0.2 {}
T {Swing reference} 0 1630 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 1740 0 0 {name=R40 w=1e-6 l=85.92e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1710 0 0 {name=l93 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 1770 0 0 {name=l94 sig_type=std_logic lab=vsw}
T {21.9k, 350 mV at 16 uA} 30 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1740 0 0 {name=C40 model=cap_cmim w=30e-6 l=30e-6 m=6 spiceprefix=X}
C {lab_pin.sym} 260 1710 0 0 {name=l95 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 260 1770 0 0 {name=l96 sig_type=std_logic lab=VCC}
T {8.1 pF, 0.9 MHz with R40, well under the loop bandwidth} 290 1780 0 0 0.2 0.2 {}
T {Band bank (8 uA units)} 0 2010 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2120 0 0 {name=M50 l=1u w=8u ng=2 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2150 0 0 {name=l97 sig_type=std_logic lab=pbg}
C {lab_pin.sym} -20 2120 0 0 {name=l98 sig_type=std_logic lab=pbg}
C {lab_pin.sym} 20 2090 0 0 {name=l99 sig_type=std_logic lab=pbs}
C {lab_pin.sym} 20 2120 0 0 {name=l100 sig_type=std_logic lab=VCC}
T {128 uA, 8 uA a unit} 30 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 2120 0 0 {name=R50 w=0.5e-6 l=36.68e-6 model=rppd body=VSS spiceprefix=X b=0 m=16}
C {lab_pin.sym} 260 2090 0 0 {name=l101 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 260 2150 0 0 {name=l102 sig_type=std_logic lab=pbs}
T {wide units keep headroom at ss} 290 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2120 0 0 {name=M51 l=1u w=8u ng=2 m=19 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2150 0 0 {name=l103 sig_type=std_logic lab=oc}
C {lab_pin.sym} 500 2120 0 0 {name=l104 sig_type=std_logic lab=pbg}
C {lab_pin.sym} 540 2090 0 0 {name=l105 sig_type=std_logic lab=po0}
C {lab_pin.sym} 540 2120 0 0 {name=l106 sig_type=std_logic lab=VCC}
T {offset, 152 uA} 550 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 2120 0 0 {name=R51 w=0.5e-6 l=36.68e-6 model=rppd body=VSS spiceprefix=X b=0 m=19}
C {lab_pin.sym} 780 2090 0 0 {name=l107 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 780 2150 0 0 {name=l108 sig_type=std_logic lab=po0}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2120 0 0 {name=M52 l=1u w=8u ng=2 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2150 0 0 {name=l109 sig_type=std_logic lab=d0}
C {lab_pin.sym} 1020 2120 0 0 {name=l110 sig_type=std_logic lab=pbg}
C {lab_pin.sym} 1060 2090 0 0 {name=l111 sig_type=std_logic lab=po1}
C {lab_pin.sym} 1060 2120 0 0 {name=l112 sig_type=std_logic lab=VCC}
T {B0, 32 uA} 1070 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 2120 0 0 {name=R52 w=0.5e-6 l=36.68e-6 model=rppd body=VSS spiceprefix=X b=0 m=4}
C {lab_pin.sym} 1300 2090 0 0 {name=l113 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1300 2150 0 0 {name=l114 sig_type=std_logic lab=po1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2320 0 0 {name=M53 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2350 0 0 {name=l115 sig_type=std_logic lab=VBT}
C {lab_pin.sym} -20 2320 0 0 {name=l116 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 20 2290 0 0 {name=l117 sig_type=std_logic lab=d0}
C {lab_pin.sym} 20 2320 0 0 {name=l118 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2320 0 0 {name=M54 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2350 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 2320 0 0 {name=l120 sig_type=std_logic lab=B0}
C {lab_pin.sym} 280 2290 0 0 {name=l121 sig_type=std_logic lab=d0}
C {lab_pin.sym} 280 2320 0 0 {name=l122 sig_type=std_logic lab=VCC}
T {steers to VSS when off} 290 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2320 0 0 {name=M55 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2290 0 0 {name=l123 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 500 2320 0 0 {name=l124 sig_type=std_logic lab=B0}
C {lab_pin.sym} 540 2350 0 0 {name=l125 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 540 2320 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {pulls the gate to vcb, so the switch cascodes} 550 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 2320 0 0 {name=M70 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2350 0 0 {name=l127 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 760 2320 0 0 {name=l128 sig_type=std_logic lab=B0}
C {lab_pin.sym} 800 2290 0 0 {name=l129 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 800 2320 0 0 {name=l130 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2320 0 0 {name=M56 l=1u w=8u ng=2 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2350 0 0 {name=l131 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1020 2320 0 0 {name=l132 sig_type=std_logic lab=pbg}
C {lab_pin.sym} 1060 2290 0 0 {name=l133 sig_type=std_logic lab=po2}
C {lab_pin.sym} 1060 2320 0 0 {name=l134 sig_type=std_logic lab=VCC}
T {B1, 64 uA} 1070 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 2320 0 0 {name=R56 w=0.5e-6 l=36.68e-6 model=rppd body=VSS spiceprefix=X b=0 m=8}
C {lab_pin.sym} 1300 2290 0 0 {name=l135 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1300 2350 0 0 {name=l136 sig_type=std_logic lab=po2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2520 0 0 {name=M57 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2550 0 0 {name=l137 sig_type=std_logic lab=VBT}
C {lab_pin.sym} -20 2520 0 0 {name=l138 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 20 2490 0 0 {name=l139 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 2520 0 0 {name=l140 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2520 0 0 {name=M58 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2550 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 2520 0 0 {name=l142 sig_type=std_logic lab=B1}
C {lab_pin.sym} 280 2490 0 0 {name=l143 sig_type=std_logic lab=d1}
C {lab_pin.sym} 280 2520 0 0 {name=l144 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2520 0 0 {name=M59 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2490 0 0 {name=l145 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 500 2520 0 0 {name=l146 sig_type=std_logic lab=B1}
C {lab_pin.sym} 540 2550 0 0 {name=l147 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 540 2520 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 2520 0 0 {name=M71 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2550 0 0 {name=l149 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 760 2520 0 0 {name=l150 sig_type=std_logic lab=B1}
C {lab_pin.sym} 800 2490 0 0 {name=l151 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 800 2520 0 0 {name=l152 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2520 0 0 {name=M60 l=1u w=8u ng=2 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2550 0 0 {name=l153 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1020 2520 0 0 {name=l154 sig_type=std_logic lab=pbg}
C {lab_pin.sym} 1060 2490 0 0 {name=l155 sig_type=std_logic lab=po3}
C {lab_pin.sym} 1060 2520 0 0 {name=l156 sig_type=std_logic lab=VCC}
T {B2, 128 uA} 1070 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 2520 0 0 {name=R60 w=0.5e-6 l=36.68e-6 model=rppd body=VSS spiceprefix=X b=0 m=16}
C {lab_pin.sym} 1300 2490 0 0 {name=l157 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1300 2550 0 0 {name=l158 sig_type=std_logic lab=po3}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2720 0 0 {name=M61 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2750 0 0 {name=l159 sig_type=std_logic lab=VBT}
C {lab_pin.sym} -20 2720 0 0 {name=l160 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 20 2690 0 0 {name=l161 sig_type=std_logic lab=d2}
C {lab_pin.sym} 20 2720 0 0 {name=l162 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2720 0 0 {name=M62 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2750 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 2720 0 0 {name=l164 sig_type=std_logic lab=B2}
C {lab_pin.sym} 280 2690 0 0 {name=l165 sig_type=std_logic lab=d2}
C {lab_pin.sym} 280 2720 0 0 {name=l166 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2720 0 0 {name=M63 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2690 0 0 {name=l167 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 500 2720 0 0 {name=l168 sig_type=std_logic lab=B2}
C {lab_pin.sym} 540 2750 0 0 {name=l169 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 540 2720 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 2720 0 0 {name=M72 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2750 0 0 {name=l171 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 760 2720 0 0 {name=l172 sig_type=std_logic lab=B2}
C {lab_pin.sym} 800 2690 0 0 {name=l173 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 800 2720 0 0 {name=l174 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 2720 0 0 {name=M64 l=1u w=8u ng=2 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2750 0 0 {name=l175 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1020 2720 0 0 {name=l176 sig_type=std_logic lab=pbg}
C {lab_pin.sym} 1060 2690 0 0 {name=l177 sig_type=std_logic lab=po4}
C {lab_pin.sym} 1060 2720 0 0 {name=l178 sig_type=std_logic lab=VCC}
T {B3, 256 uA} 1070 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 2720 0 0 {name=R64 w=0.5e-6 l=36.68e-6 model=rppd body=VSS spiceprefix=X b=0 m=32}
C {lab_pin.sym} 1300 2690 0 0 {name=l179 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1300 2750 0 0 {name=l180 sig_type=std_logic lab=po4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2920 0 0 {name=M65 l=0.4u w=8u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2950 0 0 {name=l181 sig_type=std_logic lab=VBT}
C {lab_pin.sym} -20 2920 0 0 {name=l182 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 20 2890 0 0 {name=l183 sig_type=std_logic lab=d3}
C {lab_pin.sym} 20 2920 0 0 {name=l184 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2920 0 0 {name=M66 l=0.4u w=8u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2950 0 0 {name=l185 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 2920 0 0 {name=l186 sig_type=std_logic lab=B3}
C {lab_pin.sym} 280 2890 0 0 {name=l187 sig_type=std_logic lab=d3}
C {lab_pin.sym} 280 2920 0 0 {name=l188 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2920 0 0 {name=M67 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2890 0 0 {name=l189 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 500 2920 0 0 {name=l190 sig_type=std_logic lab=B3}
C {lab_pin.sym} 540 2950 0 0 {name=l191 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 540 2920 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 2920 0 0 {name=M73 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2950 0 0 {name=l193 sig_type=std_logic lab=nb3}
C {lab_pin.sym} 760 2920 0 0 {name=l194 sig_type=std_logic lab=B3}
C {lab_pin.sym} 800 2890 0 0 {name=l195 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 800 2920 0 0 {name=l196 sig_type=std_logic lab=VCC}
C {sg13g2_pr/cap_cmim.sym} 1560 2120 0 0 {name=C50 model=cap_cmim w=30e-6 l=30e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1560 2090 0 0 {name=l453 sig_type=std_logic lab=pbg}
C {lab_pin.sym} 1560 2150 0 0 {name=l454 sig_type=std_logic lab=VCC}
T {5.4 pF, 2 MHz on the diode itself. A series resistor would hold a band switch's kick through the count window.} 1590 2160 0 0 0.2 0.2 {}
T {Fine and proportional V-to-I} 0 3190 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3300 0 0 {name=M80 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3270 0 0 {name=l197 sig_type=std_logic lab=fd}
C {lab_pin.sym} -20 3300 0 0 {name=l198 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 20 3330 0 0 {name=l199 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 20 3300 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {MOS gate, no load on VCTRL} 30 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 3300 0 0 {name=R80 w=1e-6 l=58.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 3270 0 0 {name=l201 sig_type=std_logic lab=vcs}
C {lab_pin.sym} 260 3330 0 0 {name=l202 sig_type=std_logic lab=VSS}
T {15k} 290 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 3300 0 0 {name=M81 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3270 0 0 {name=l203 sig_type=std_logic lab=fd}
C {lab_pin.sym} 500 3300 0 0 {name=l204 sig_type=std_logic lab=VZ}
C {lab_pin.sym} 540 3330 0 0 {name=l205 sig_type=std_logic lab=vzs}
C {lab_pin.sym} 540 3300 0 0 {name=l206 sig_type=std_logic lab=VSS}
T {same gain as VCTRL} 550 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 3300 0 0 {name=R81 w=1e-6 l=58.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 3270 0 0 {name=l207 sig_type=std_logic lab=vzs}
C {lab_pin.sym} 780 3330 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 3300 0 0 {name=M82 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3330 0 0 {name=l209 sig_type=std_logic lab=fd}
C {lab_pin.sym} 1020 3300 0 0 {name=l210 sig_type=std_logic lab=fd}
C {lab_pin.sym} 1060 3270 0 0 {name=l211 sig_type=std_logic lab=fds}
C {lab_pin.sym} 1060 3300 0 0 {name=l212 sig_type=std_logic lab=VCC}
T {short L keeps the VZ path fast} 1070 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 3300 0 0 {name=R82 w=2e-6 l=3.92e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 3270 0 0 {name=l213 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1300 3330 0 0 {name=l214 sig_type=std_logic lab=fds}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3500 0 0 {name=M83 l=0.5u w=16u ng=2 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3530 0 0 {name=l215 sig_type=std_logic lab=VBT}
C {lab_pin.sym} -20 3500 0 0 {name=l216 sig_type=std_logic lab=fd}
C {lab_pin.sym} 20 3470 0 0 {name=l217 sig_type=std_logic lab=fos}
C {lab_pin.sym} 20 3500 0 0 {name=l218 sig_type=std_logic lab=VCC}
T {gain 2} 30 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 3500 0 0 {name=R83 w=2e-6 l=3.92e-6 model=rppd body=VSS spiceprefix=X b=0 m=2}
C {lab_pin.sym} 260 3470 0 0 {name=l219 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 260 3530 0 0 {name=l220 sig_type=std_logic lab=fos}
T {Shared tail reference} 0 3770 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2v.sym} 0 3880 0 0 {name=Q90 model=npn13G2v spiceprefix=X Nx=1 El=2.5 format="@spiceprefix@name @pinlist @model Nx=@Nx El=@El selft=0"}
C {lab_pin.sym} 20 3850 0 0 {name=l221 sig_type=std_logic lab=VBT}
C {lab_pin.sym} -20 3880 0 0 {name=l222 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 20 3910 0 0 {name=l223 sig_type=std_logic lab=re}
C {lab_pin.sym} 20 3880 0 0 {name=l224 sig_type=std_logic lab=VSS}
T {0.3 to 0.9 mA, every tail copies it} 30 3920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 3880 0 0 {name=R90 w=2e-6 l=12.00e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 3850 0 0 {name=l225 sig_type=std_logic lab=re}
C {lab_pin.sym} 260 3910 0 0 {name=l226 sig_type=std_logic lab=VSS}
T {1.53k, 0.5 V at 0.33 mA} 290 3920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 3880 0 0 {name=C90 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 520 3850 0 0 {name=l227 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 520 3910 0 0 {name=l228 sig_type=std_logic lab=VSS}
T {route to three stages} 550 3920 0 0 0.2 0.2 {}
T {Replica of one stage (half size)} 0 4150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4260 0 0 {name=M100 l=0.8u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4290 0 0 {name=l229 sig_type=std_logic lab=rep}
C {lab_pin.sym} -20 4260 0 0 {name=l230 sig_type=std_logic lab=VPL}
C {lab_pin.sym} 20 4230 0 0 {name=l231 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 20 4260 0 0 {name=l232 sig_type=std_logic lab=VCC}
T {half a load} 30 4300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 4260 0 0 {name=R100 w=2e-6 l=19.62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 4230 0 0 {name=l233 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 260 4290 0 0 {name=l234 sig_type=std_logic lab=rep}
T {twice the load shunt} 290 4300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 4260 0 0 {name=Q100 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 540 4230 0 0 {name=l235 sig_type=std_logic lab=rep}
C {lab_pin.sym} 500 4260 0 0 {name=l236 sig_type=std_logic lab=rb}
C {lab_pin.sym} 540 4290 0 0 {name=l237 sig_type=std_logic lab=rt}
C {lab_pin.sym} 540 4260 0 0 {name=l238 sig_type=std_logic lab=VSS}
T {on side of a stage} 550 4300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 4260 0 0 {name=R101 w=1e-6 l=3.9e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 4230 0 0 {name=l239 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 780 4290 0 0 {name=l240 sig_type=std_logic lab=rb}
T {base resistor aids the operating point} 810 4300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 1040 4260 0 0 {name=Q101 model=npn13G2v spiceprefix=X Nx=2 El=2.5 format="@spiceprefix@name @pinlist @model Nx=@Nx El=@El selft=0"}
C {lab_pin.sym} 1060 4230 0 0 {name=l241 sig_type=std_logic lab=rt}
C {lab_pin.sym} 1020 4260 0 0 {name=l242 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 1060 4290 0 0 {name=l243 sig_type=std_logic lab=rte}
C {lab_pin.sym} 1060 4260 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1300 4260 0 0 {name=R102 w=2e-6 l=16.79e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 4230 0 0 {name=l245 sig_type=std_logic lab=rte}
C {lab_pin.sym} 1300 4290 0 0 {name=l246 sig_type=std_logic lab=VSS}
T {2.14k, half a tail} 1330 4300 0 0 0.2 0.2 {}
T {the six load gates on VPL set the dominant pole} 0 4500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 4460 0 0 {name=C101 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 260 4430 0 0 {name=l249 sig_type=std_logic lab=VPL}
C {lab_pin.sym} 260 4490 0 0 {name=l250 sig_type=std_logic lab=VSS}
T {route to three stages} 290 4500 0 0 0.2 0.2 {}
T {Swing amplifier} 0 4730 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 4840 0 0 {name=Q110 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 4810 0 0 {name=l251 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -20 4840 0 0 {name=l252 sig_type=std_logic lab=rep}
C {lab_pin.sym} 20 4870 0 0 {name=l253 sig_type=std_logic lab=fa1}
C {lab_pin.sym} 20 4840 0 0 {name=l254 sig_type=std_logic lab=VSS}
T {32 uA followers} 30 4880 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 4840 0 0 {name=Q111 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 280 4810 0 0 {name=l255 sig_type=std_logic lab=fa1}
C {lab_pin.sym} 240 4840 0 0 {name=l256 sig_type=std_logic lab=fa1}
C {lab_pin.sym} 280 4870 0 0 {name=l257 sig_type=std_logic lab=fa}
C {lab_pin.sym} 280 4840 0 0 {name=l258 sig_type=std_logic lab=VSS}
T {second Vbe shift for headroom} 290 4880 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 4840 0 0 {name=Q112 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 540 4810 0 0 {name=l259 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 500 4840 0 0 {name=l260 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 540 4870 0 0 {name=l261 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 540 4840 0 0 {name=l262 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 780 4840 0 0 {name=Q113 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 800 4810 0 0 {name=l263 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 760 4840 0 0 {name=l264 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 800 4870 0 0 {name=l265 sig_type=std_logic lab=fb}
C {lab_pin.sym} 800 4840 0 0 {name=l266 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1040 4840 0 0 {name=Q114 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1060 4810 0 0 {name=l267 sig_type=std_logic lab=ca}
C {lab_pin.sym} 1020 4840 0 0 {name=l268 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1060 4870 0 0 {name=l269 sig_type=std_logic lab=at}
C {lab_pin.sym} 1060 4840 0 0 {name=l270 sig_type=std_logic lab=VSS}
T {fast pair, no PMOS input} 1070 4880 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 4840 0 0 {name=Q115 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1320 4810 0 0 {name=l271 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1280 4840 0 0 {name=l272 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1320 4870 0 0 {name=l273 sig_type=std_logic lab=at}
C {lab_pin.sym} 1320 4840 0 0 {name=l274 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5040 0 0 {name=M110 l=1u w=10u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5010 0 0 {name=l275 sig_type=std_logic lab=at}
C {lab_pin.sym} -20 5040 0 0 {name=l276 sig_type=std_logic lab=cn}
C {lab_pin.sym} 20 5070 0 0 {name=l277 sig_type=std_logic lab=ate}
C {lab_pin.sym} 20 5040 0 0 {name=l278 sig_type=std_logic lab=VSS}
T {tail tracks ring current} 30 5080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 5040 0 0 {name=R110 w=1e-6 l=5.88e-6 model=rppd body=VSS spiceprefix=X b=0 m=2}
C {lab_pin.sym} 260 5010 0 0 {name=l279 sig_type=std_logic lab=ate}
C {lab_pin.sym} 260 5070 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 5040 0 0 {name=M111 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 5070 0 0 {name=l281 sig_type=std_logic lab=ca}
C {lab_pin.sym} 500 5040 0 0 {name=l282 sig_type=std_logic lab=ca}
C {lab_pin.sym} 540 5010 0 0 {name=l283 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 540 5040 0 0 {name=l284 sig_type=std_logic lab=VCC}
T {min L for speed} 550 5080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 5040 0 0 {name=M112 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 5070 0 0 {name=l285 sig_type=std_logic lab=cb}
C {lab_pin.sym} 760 5040 0 0 {name=l286 sig_type=std_logic lab=cb}
C {lab_pin.sym} 800 5010 0 0 {name=l287 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 800 5040 0 0 {name=l288 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 5040 0 0 {name=M113 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 5070 0 0 {name=l289 sig_type=std_logic lab=VPL}
C {lab_pin.sym} 1020 5040 0 0 {name=l290 sig_type=std_logic lab=ca}
C {lab_pin.sym} 1060 5010 0 0 {name=l291 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1060 5040 0 0 {name=l292 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 5040 0 0 {name=M114 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 5070 0 0 {name=l293 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1280 5040 0 0 {name=l294 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1320 5010 0 0 {name=l295 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1320 5040 0 0 {name=l296 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5240 0 0 {name=M115 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5210 0 0 {name=l297 sig_type=std_logic lab=nc}
C {lab_pin.sym} -20 5240 0 0 {name=l298 sig_type=std_logic lab=nc}
C {lab_pin.sym} 20 5270 0 0 {name=l299 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 5240 0 0 {name=l300 sig_type=std_logic lab=VSS}
T {output reaches 0.6 V at ss} 30 5280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 5240 0 0 {name=M116 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 5210 0 0 {name=l301 sig_type=std_logic lab=VPL}
C {lab_pin.sym} 240 5240 0 0 {name=l302 sig_type=std_logic lab=nc}
C {lab_pin.sym} 280 5270 0 0 {name=l303 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 5240 0 0 {name=l304 sig_type=std_logic lab=VSS}
T {VMID buffer} 0 5510 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 5620 0 0 {name=R120 w=1e-6 l=62.50e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 5590 0 0 {name=l305 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 5650 0 0 {name=l306 sig_type=std_logic lab=mr}
T {ratio gives (VCC - 0.1 V)/2} 30 5660 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 5620 0 0 {name=R121 w=1e-6 l=58.82e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 5590 0 0 {name=l307 sig_type=std_logic lab=mr}
C {lab_pin.sym} 260 5650 0 0 {name=l308 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2v.sym} 520 5620 0 0 {name=Q120 model=npn13G2v spiceprefix=X Nx=1 El=2.5 format="@spiceprefix@name @pinlist @model Nx=@Nx El=@El selft=0"}
C {lab_pin.sym} 540 5590 0 0 {name=l309 sig_type=std_logic lab=mc}
C {lab_pin.sym} 500 5620 0 0 {name=l310 sig_type=std_logic lab=mr}
C {lab_pin.sym} 540 5650 0 0 {name=l311 sig_type=std_logic lab=mt}
C {lab_pin.sym} 540 5620 0 0 {name=l312 sig_type=std_logic lab=VSS}
T {hv devices, Vce up to 1.8 V} 550 5660 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2v.sym} 780 5620 0 0 {name=Q121 model=npn13G2v spiceprefix=X Nx=1 El=2.5 format="@spiceprefix@name @pinlist @model Nx=@Nx El=@El selft=0"}
C {lab_pin.sym} 800 5590 0 0 {name=l313 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 760 5620 0 0 {name=l314 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 800 5650 0 0 {name=l315 sig_type=std_logic lab=mt}
C {lab_pin.sym} 800 5620 0 0 {name=l316 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 5620 0 0 {name=M120 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 5650 0 0 {name=l317 sig_type=std_logic lab=mc}
C {lab_pin.sym} 1020 5620 0 0 {name=l318 sig_type=std_logic lab=mc}
C {lab_pin.sym} 1060 5590 0 0 {name=l319 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1060 5620 0 0 {name=l320 sig_type=std_logic lab=VCC}
T {192 uA tail, 0.7k out} 1070 5660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 5620 0 0 {name=M121 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 5650 0 0 {name=l321 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 1280 5620 0 0 {name=l322 sig_type=std_logic lab=mc}
C {lab_pin.sym} 1320 5590 0 0 {name=l323 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1320 5620 0 0 {name=l324 sig_type=std_logic lab=VCC}
T {Pump bias copies} 0 5890 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2v.sym} 0 6000 0 0 {name=Q130 model=npn13G2v spiceprefix=X Nx=1 El=2.5 format="@spiceprefix@name @pinlist @model Nx=@Nx El=@El selft=0"}
C {lab_pin.sym} 20 5970 0 0 {name=l325 sig_type=std_logic lab=cp}
C {lab_pin.sym} -20 6000 0 0 {name=l326 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 20 6030 0 0 {name=l327 sig_type=std_logic lab=ce}
C {lab_pin.sym} 20 6000 0 0 {name=l328 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 260 6000 0 0 {name=R130 w=1e-6 l=70.81e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 5970 0 0 {name=l329 sig_type=std_logic lab=ce}
C {lab_pin.sym} 260 6030 0 0 {name=l330 sig_type=std_logic lab=VSS}
T {50 uA at 2.8 GHz} 290 6040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 6000 0 0 {name=M130 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 6030 0 0 {name=l331 sig_type=std_logic lab=cp}
C {lab_pin.sym} 500 6000 0 0 {name=l332 sig_type=std_logic lab=cp}
C {lab_pin.sym} 540 5970 0 0 {name=l333 sig_type=std_logic lab=cps}
C {lab_pin.sym} 540 6000 0 0 {name=l334 sig_type=std_logic lab=VCC}
T {wide, Q130 keeps Vce} 550 6040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 6000 0 0 {name=R131 w=1e-6 l=5.88e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 5970 0 0 {name=l335 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 780 6030 0 0 {name=l336 sig_type=std_logic lab=cps}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 6000 0 0 {name=M131 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 6030 0 0 {name=l337 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1020 6000 0 0 {name=l338 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1060 5970 0 0 {name=l339 sig_type=std_logic lab=cpo}
C {lab_pin.sym} 1060 6000 0 0 {name=l340 sig_type=std_logic lab=VCC}
C {sg13g2_pr/rppd.sym} 1300 6000 0 0 {name=R132 w=1e-6 l=5.88e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 5970 0 0 {name=l341 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1300 6030 0 0 {name=l342 sig_type=std_logic lab=cpo}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 6200 0 0 {name=M132 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6170 0 0 {name=l343 sig_type=std_logic lab=cn}
C {lab_pin.sym} -20 6200 0 0 {name=l344 sig_type=std_logic lab=cn}
C {lab_pin.sym} 20 6230 0 0 {name=l345 sig_type=std_logic lab=cns}
C {lab_pin.sym} 20 6200 0 0 {name=l346 sig_type=std_logic lab=VSS}
T {also biases the swing amplifier} 30 6240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 6200 0 0 {name=R133 w=1e-6 l=11.77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 6170 0 0 {name=l347 sig_type=std_logic lab=cns}
C {lab_pin.sym} 260 6230 0 0 {name=l348 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 6200 0 0 {name=M133 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 6170 0 0 {name=l349 sig_type=std_logic lab=IBM}
C {lab_pin.sym} 500 6200 0 0 {name=l350 sig_type=std_logic lab=cn}
C {lab_pin.sym} 540 6230 0 0 {name=l351 sig_type=std_logic lab=ims}
C {lab_pin.sym} 540 6200 0 0 {name=l352 sig_type=std_logic lab=VSS}
T {sink, 1.0 V to VCC - 0.6 V} 550 6240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 6200 0 0 {name=R134 w=1e-6 l=11.77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 6170 0 0 {name=l353 sig_type=std_logic lab=ims}
C {lab_pin.sym} 780 6230 0 0 {name=l354 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 6200 0 0 {name=M134 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 6170 0 0 {name=l355 sig_type=std_logic lab=IBA}
C {lab_pin.sym} 1020 6200 0 0 {name=l356 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1060 6230 0 0 {name=l357 sig_type=std_logic lab=ias}
C {lab_pin.sym} 1060 6200 0 0 {name=l358 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1300 6200 0 0 {name=R135 w=1e-6 l=11.77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 6170 0 0 {name=l359 sig_type=std_logic lab=ias}
C {lab_pin.sym} 1300 6230 0 0 {name=l360 sig_type=std_logic lab=VSS}
T {Band cascode bias} 0 6470 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 6580 0 0 {name=M142 l=0.4u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 6610 0 0 {name=l401 sig_type=std_logic lab=VBT}
C {lab_pin.sym} -20 6580 0 0 {name=l402 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 20 6550 0 0 {name=l403 sig_type=std_logic lab=oc}
C {lab_pin.sym} 20 6580 0 0 {name=l404 sig_type=std_logic lab=VCC}
T {offset cascode, keeps bank drains off VBT} 30 6620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 6580 0 0 {name=M140 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 6610 0 0 {name=l405 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 240 6580 0 0 {name=l406 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 280 6550 0 0 {name=l407 sig_type=std_logic lab=vcr}
C {lab_pin.sym} 280 6580 0 0 {name=l408 sig_type=std_logic lab=VCC}
T {switch copy at the B1 and B2 density sets vcb} 290 6620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 6580 0 0 {name=R140 w=0.5e-6 l=79.69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 6550 0 0 {name=l409 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 520 6610 0 0 {name=l410 sig_type=std_logic lab=vcr}
T {40.6k, 0.65 V below VCC} 550 6620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 6580 0 0 {name=M141 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 6550 0 0 {name=l411 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 760 6580 0 0 {name=l412 sig_type=std_logic lab=nref}
C {lab_pin.sym} 800 6610 0 0 {name=l413 sig_type=std_logic lab=s141}
C {lab_pin.sym} 800 6580 0 0 {name=l414 sig_type=std_logic lab=VSS}
T {16 uA unit} 810 6620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 6580 0 0 {name=R141 w=0.5e-6 l=36.78e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 6550 0 0 {name=l415 sig_type=std_logic lab=s141}
C {lab_pin.sym} 1040 6610 0 0 {name=l416 sig_type=std_logic lab=VSS}
T {VZ feed-forward} 0 6750 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 6860 0 0 {name=M150 l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6830 0 0 {name=l417 sig_type=std_logic lab=ffx}
C {lab_pin.sym} -20 6860 0 0 {name=l418 sig_type=std_logic lab=VZ}
C {lab_pin.sym} 20 6890 0 0 {name=l419 sig_type=std_logic lab=ffs}
C {lab_pin.sym} 20 6860 0 0 {name=l420 sig_type=std_logic lab=VSS}
T {inverts VZ} 30 6900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 6860 0 0 {name=R150 w=0.5e-6 l=13.72e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 6830 0 0 {name=l421 sig_type=std_logic lab=ffs}
C {lab_pin.sym} 260 6890 0 0 {name=l422 sig_type=std_logic lab=VSS}
T {7k, 25 uA for 0.2 V} 290 6900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 6860 0 0 {name=R151 w=0.5e-6 l=29.40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 6830 0 0 {name=l423 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 520 6890 0 0 {name=l424 sig_type=std_logic lab=ffx}
T {15k} 550 6900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 6860 0 0 {name=M152 l=1.6u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 6890 0 0 {name=l425 sig_type=std_logic lab=ffx}
C {lab_pin.sym} 760 6860 0 0 {name=l426 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 6830 0 0 {name=l427 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 800 6860 0 0 {name=l428 sig_type=std_logic lab=VCC}
T {triode half of the load, gain follows PMOS mobility} 810 6900 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 6860 0 0 {name=Q150 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1060 6830 0 0 {name=l429 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1020 6860 0 0 {name=l430 sig_type=std_logic lab=ffx}
C {lab_pin.sym} 1060 6890 0 0 {name=l431 sig_type=std_logic lab=ffe}
C {lab_pin.sym} 1060 6860 0 0 {name=l432 sig_type=std_logic lab=VSS}
T {follower drives the coupling caps} 1070 6900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 6860 0 0 {name=M151 l=2u w=4u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 6830 0 0 {name=l433 sig_type=std_logic lab=ffe}
C {lab_pin.sym} 1280 6860 0 0 {name=l434 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1320 6890 0 0 {name=l435 sig_type=std_logic lab=s151}
C {lab_pin.sym} 1320 6860 0 0 {name=l436 sig_type=std_logic lab=VSS}
T {96 uA, slews the caps} 1330 6900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 7060 0 0 {name=R152 w=0.5e-6 l=36.78e-6 model=rppd body=VSS spiceprefix=X b=0 m=6}
C {lab_pin.sym} 0 7030 0 0 {name=l437 sig_type=std_logic lab=s151}
C {lab_pin.sym} 0 7090 0 0 {name=l438 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 260 7060 0 0 {name=C150 model=cap_cmim w=9.8e-6 l=9.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 7030 0 0 {name=l439 sig_type=std_logic lab=ffe}
C {lab_pin.sym} 260 7090 0 0 {name=l440 sig_type=std_logic lab=VPL}
T {moves VPL with VZ ahead of the replica loop} 290 7100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 7060 0 0 {name=C151 model=cap_cmim w=4.83e-6 l=4.83e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 7030 0 0 {name=l441 sig_type=std_logic lab=VZ}
C {lab_pin.sym} 520 7090 0 0 {name=l442 sig_type=std_logic lab=VBT}
T {moves VBT with VZ ahead of fd} 550 7100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 7060 0 0 {name=C152 model=cap_cmim w=4.47e-6 l=4.47e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 7030 0 0 {name=l443 sig_type=std_logic lab=ffe}
C {lab_pin.sym} 780 7090 0 0 {name=l444 sig_type=std_logic lab=fd}
T {cancels the kick of M81's gate-drain capacitance} 810 7100 0 0 0.2 0.2 {}
