v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
cml_div2.sch   CML divide-by-2, npn master-slave latches
============================================================} -400 -560 0 0 0.3 0.3 {}
C {ipin.sym} -400 -480 0 0 {name=p1 lab=CKP}
C {ipin.sym} -400 -440 0 0 {name=p2 lab=CKN}
C {opin.sym} -400 -400 0 0 {name=p3 lab=QP}
C {opin.sym} -400 -360 0 0 {name=p4 lab=QN}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=VCC}
C {iopin.sym} -400 -280 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 20 -270 0 0 {name=l3 sig_type=std_logic lab=CLKP}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {small base load on the ring} 40 -290 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 200 -300 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 220 -330 0 0 {name=l5 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 180 -300 0 0 {name=l6 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 220 -270 0 0 {name=l7 sig_type=std_logic lab=CLKN}
C {lab_pin.sym} 220 -300 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 -150 0 0 {name=QS1 model=npn13G2 spiceprefix=X Nx=2 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 -180 0 0 {name=l9 sig_type=std_logic lab=CLKP}
C {lab_pin.sym} -20 -150 0 0 {name=l10 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 20 -120 0 0 {name=l11 sig_type=std_logic lab=DF1}
C {lab_pin.sym} 20 -150 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {2 units, fast fall of CLKP} 40 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 200 -150 0 0 {name=QS2 model=npn13G2 spiceprefix=X Nx=2 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 220 -180 0 0 {name=l13 sig_type=std_logic lab=CLKN}
C {lab_pin.sym} 180 -150 0 0 {name=l14 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 220 -120 0 0 {name=l15 sig_type=std_logic lab=DF2}
C {lab_pin.sym} 220 -150 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 20 -60 0 0 {name=RF1 w=0.5u l=4.59u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -90 0 0 {name=l17 sig_type=std_logic lab=DF1}
C {lab_pin.sym} 20 -30 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {2.5k, a half of RDR} 40 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 220 -60 0 0 {name=RF2 w=0.5u l=4.59u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -90 0 0 {name=l19 sig_type=std_logic lab=DF2}
C {lab_pin.sym} 220 -30 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 500 -420 0 0 {name=RL1 w=1u l=3.08u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -450 0 0 {name=l21 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 500 -390 0 0 {name=l22 sig_type=std_logic lab=MP}
T {870 ohm, 350 mV at the tail current} 520 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 700 -420 0 0 {name=RL2 w=1u l=3.08u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -450 0 0 {name=l23 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 700 -390 0 0 {name=l24 sig_type=std_logic lab=MN}
C {sg13g2_pr/npn13G2.sym} 500 -300 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 520 -330 0 0 {name=l25 sig_type=std_logic lab=MP}
C {lab_pin.sym} 480 -300 0 0 {name=l26 sig_type=std_logic lab=QP}
C {lab_pin.sym} 520 -270 0 0 {name=l27 sig_type=std_logic lab=EMD}
C {lab_pin.sym} 520 -300 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 -300 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 720 -330 0 0 {name=l29 sig_type=std_logic lab=MN}
C {lab_pin.sym} 680 -300 0 0 {name=l30 sig_type=std_logic lab=QN}
C {lab_pin.sym} 720 -270 0 0 {name=l31 sig_type=std_logic lab=EMD}
C {lab_pin.sym} 720 -300 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 900 -300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 920 -330 0 0 {name=l33 sig_type=std_logic lab=MP}
C {lab_pin.sym} 880 -300 0 0 {name=l34 sig_type=std_logic lab=MN}
C {lab_pin.sym} 920 -270 0 0 {name=l35 sig_type=std_logic lab=EMH}
C {lab_pin.sym} 920 -300 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1100 -300 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1120 -330 0 0 {name=l37 sig_type=std_logic lab=MN}
C {lab_pin.sym} 1080 -300 0 0 {name=l38 sig_type=std_logic lab=MP}
C {lab_pin.sym} 1120 -270 0 0 {name=l39 sig_type=std_logic lab=EMH}
C {lab_pin.sym} 1120 -300 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 -150 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 620 -180 0 0 {name=l41 sig_type=std_logic lab=EMD}
C {lab_pin.sym} 580 -150 0 0 {name=l42 sig_type=std_logic lab=CLKN}
C {lab_pin.sym} 620 -120 0 0 {name=l43 sig_type=std_logic lab=TM}
C {lab_pin.sym} 620 -150 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 -150 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1020 -180 0 0 {name=l45 sig_type=std_logic lab=EMH}
C {lab_pin.sym} 980 -150 0 0 {name=l46 sig_type=std_logic lab=CLKP}
C {lab_pin.sym} 1020 -120 0 0 {name=l47 sig_type=std_logic lab=TM}
C {lab_pin.sym} 1020 -150 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QT1 model=npn13G2 spiceprefix=X Nx=6 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 820 -30 0 0 {name=l49 sig_type=std_logic lab=TM}
C {lab_pin.sym} 780 0 0 0 {name=l50 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 820 30 0 0 {name=l51 sig_type=std_logic lab=DT1}
C {lab_pin.sym} 820 0 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {6 units, 0.36 mA tail} 840 10 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 820 90 0 0 {name=RT1 w=1u l=2.95u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 60 0 0 {name=l53 sig_type=std_logic lab=DT1}
C {lab_pin.sym} 820 120 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {833 ohm, a sixth of RDR} 840 100 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 -420 0 0 {name=RL3 w=1u l=3.08u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -450 0 0 {name=l55 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1500 -390 0 0 {name=l56 sig_type=std_logic lab=QP}
C {sg13g2_pr/rppd.sym} 1700 -420 0 0 {name=RL4 w=1u l=3.08u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -450 0 0 {name=l57 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1700 -390 0 0 {name=l58 sig_type=std_logic lab=QN}
C {sg13g2_pr/npn13G2.sym} 1500 -300 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1520 -330 0 0 {name=l59 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1480 -300 0 0 {name=l60 sig_type=std_logic lab=MP}
C {lab_pin.sym} 1520 -270 0 0 {name=l61 sig_type=std_logic lab=ESD}
C {lab_pin.sym} 1520 -300 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1700 -300 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1720 -330 0 0 {name=l63 sig_type=std_logic lab=QP}
C {lab_pin.sym} 1680 -300 0 0 {name=l64 sig_type=std_logic lab=MN}
C {lab_pin.sym} 1720 -270 0 0 {name=l65 sig_type=std_logic lab=ESD}
C {lab_pin.sym} 1720 -300 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1900 -300 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1920 -330 0 0 {name=l67 sig_type=std_logic lab=QP}
C {lab_pin.sym} 1880 -300 0 0 {name=l68 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1920 -270 0 0 {name=l69 sig_type=std_logic lab=ESH}
C {lab_pin.sym} 1920 -300 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2100 -300 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 2120 -330 0 0 {name=l71 sig_type=std_logic lab=QN}
C {lab_pin.sym} 2080 -300 0 0 {name=l72 sig_type=std_logic lab=QP}
C {lab_pin.sym} 2120 -270 0 0 {name=l73 sig_type=std_logic lab=ESH}
C {lab_pin.sym} 2120 -300 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 -150 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1620 -180 0 0 {name=l75 sig_type=std_logic lab=ESD}
C {lab_pin.sym} 1580 -150 0 0 {name=l76 sig_type=std_logic lab=CLKP}
C {lab_pin.sym} 1620 -120 0 0 {name=l77 sig_type=std_logic lab=TS}
C {lab_pin.sym} 1620 -150 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2000 -150 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 2020 -180 0 0 {name=l79 sig_type=std_logic lab=ESH}
C {lab_pin.sym} 1980 -150 0 0 {name=l80 sig_type=std_logic lab=CLKN}
C {lab_pin.sym} 2020 -120 0 0 {name=l81 sig_type=std_logic lab=TS}
C {lab_pin.sym} 2020 -150 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QT2 model=npn13G2 spiceprefix=X Nx=6 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1820 -30 0 0 {name=l83 sig_type=std_logic lab=TS}
C {lab_pin.sym} 1780 0 0 0 {name=l84 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 1820 30 0 0 {name=l85 sig_type=std_logic lab=DT2}
C {lab_pin.sym} 1820 0 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1820 90 0 0 {name=RT2 w=1u l=2.95u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 60 0 0 {name=l87 sig_type=std_logic lab=DT2}
C {lab_pin.sym} 1820 120 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=RREF w=0.5u l=71.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 120 0 0 {name=l89 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 0 180 0 0 {name=l90 sig_type=std_logic lab=REF}
T {37k rppd like the loads, so the swing tracks} 20 160 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 250 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 220 0 0 {name=l91 sig_type=std_logic lab=REF}
C {lab_pin.sym} -20 250 0 0 {name=l92 sig_type=std_logic lab=REF}
C {lab_pin.sym} 20 280 0 0 {name=l93 sig_type=std_logic lab=DR}
C {lab_pin.sym} 20 250 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {60 uA unit} 40 260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 20 340 0 0 {name=RDR w=0.5u l=9.46u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 310 0 0 {name=l95 sig_type=std_logic lab=DR}
C {lab_pin.sym} 20 370 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {5k, 0.3 V of degeneration} 40 350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 150 0 0 {name=RB w=0.5u l=9.46u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 120 0 0 {name=l97 sig_type=std_logic lab=REF}
C {lab_pin.sym} 200 180 0 0 {name=l98 sig_type=std_logic lab=BIAS}
C {sg13g2_pr/cap_cmim.sym} 200 250 0 0 {name=CB model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 200 220 0 0 {name=l99 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 200 280 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {RB 5k and CB 55 fF keep tail kicks off QR} 220 260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 300 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l101 sig_type=std_logic lab=CLKP}
C {lab_pin.sym} 400 330 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 300 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l103 sig_type=std_logic lab=CLKN}
C {lab_pin.sym} 520 330 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 300 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 640 270 0 0 {name=l105 sig_type=std_logic lab=MP}
C {lab_pin.sym} 640 330 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 760 300 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 760 270 0 0 {name=l107 sig_type=std_logic lab=MN}
C {lab_pin.sym} 760 330 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 880 300 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 880 270 0 0 {name=l109 sig_type=std_logic lab=QP}
C {lab_pin.sym} 880 330 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 300 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l111 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1000 330 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {3 fF each, about 30 um of wire} 400 380 0 0 0.15 0.15 {}
T {All npn run with selft=0. ngspice stops transients of this cell with a NaN in the
VBIC self-heating node at random steps, and the largest device rise is about 4 K.} -400 450 0 0 0.2 0.2 {}
