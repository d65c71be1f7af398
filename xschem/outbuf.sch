v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -620 -420 0 0 0.3 0.3 {}
T {outbuf.sch   CML output buffer into the fabric clock} -620 -390 0 0 0.3 0.3 {}
T {============================================================} -620 -360 0 0 0.3 0.3 {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 -270 0 0 {name=p2 lab=INN}
C {opin.sym} -500 -300 0 0 {name=p3 lab=OUTP}
C {opin.sym} -500 -270 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=VCC}
C {iopin.sym} -400 -270 0 0 {name=p6 lab=VSS}

T {Input followers} -460 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} -400 0 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} -380 -30 0 0 {name=l1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -420 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} -380 30 0 0 {name=l3 sig_type=std_logic lab=BASEP}
C {lab_pin.sym} -380 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -380 100 0 0 {name=RF1 w=0.5e-6 l=44e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -380 70 0 0 {name=l5 sig_type=std_logic lab=BASEP}
C {lab_pin.sym} -380 130 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {0.1 mA, more buys no swing} -360 90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=INN}
C {lab_pin.sym} 420 30 0 0 {name=l9 sig_type=std_logic lab=BASEN}
C {lab_pin.sym} 420 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 420 100 0 0 {name=RF2 w=0.5e-6 l=44e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 70 0 0 {name=l11 sig_type=std_logic lab=BASEN}
C {lab_pin.sym} 420 130 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {Nx=1 for low input capacitance} 440 -20 0 0 0.2 0.2 {}

T {Switching pair and loads} -200 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -130 -100 0 0 {name=RL1 w=2e-6 l=1.73e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -130 -130 0 0 {name=l13 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -130 -70 0 0 {name=l14 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/rppd.sym} 170 -100 0 0 {name=RL2 w=2e-6 l=1.73e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 170 -130 0 0 {name=l15 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 170 -70 0 0 {name=l16 sig_type=std_logic lab=OUTP}
T {260 Ohm, 415 mV at 1.6 mA} 190 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -150 50 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} -130 20 0 0 {name=l17 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -170 50 0 0 {name=l18 sig_type=std_logic lab=BASEP}
C {lab_pin.sym} -130 80 0 0 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -130 50 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 150 50 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 170 20 0 0 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 130 50 0 0 {name=l22 sig_type=std_logic lab=BASEN}
C {lab_pin.sym} 170 80 0 0 {name=l23 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 170 50 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {Nx=1, smallest collector load} 190 40 0 0 0.2 0.2 {}

T {Output wire} -80 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -50 -30 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -50 -60 0 0 {name=l25 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -50 0 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 250 -30 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 250 -60 0 0 {name=l27 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 250 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {100 um to the pin} 270 -40 0 0 0.2 0.2 {}

T {Tail reference} -340 80 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -280 150 0 0 {name=RREF w=0.5e-6 l=21e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -280 120 0 0 {name=l29 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -280 180 0 0 {name=l30 sig_type=std_logic lab=BIAS}
T {0.2 mA reference} -260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -300 250 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} -280 220 0 0 {name=l31 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} -320 250 0 0 {name=l32 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} -280 280 0 0 {name=l33 sig_type=std_logic lab=REF_EMITTER}
C {lab_pin.sym} -280 250 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -280 350 0 0 {name=RE w=0.5e-6 l=2.65e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -280 320 0 0 {name=l35 sig_type=std_logic lab=REF_EMITTER}
C {lab_pin.sym} -280 380 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {0.3 V degeneration} -260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 250 0 0 {name=QT model=npn13G2 spiceprefix=X Nx=8 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 220 0 0 {name=l37 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 250 0 0 {name=l38 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 20 280 0 0 {name=l39 sig_type=std_logic lab=TAIL_EMITTER}
C {lab_pin.sym} 20 250 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {Nx=8, same density as QR} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 350 0 0 {name=RT w=2e-6 l=1.17e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 320 0 0 {name=l41 sig_type=std_logic lab=TAIL_EMITTER}
C {lab_pin.sym} 20 380 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {1/8 of RE for 1.6 mA} 40 340 0 0 0.2 0.2 {}
T {self-heating off in every npn13G2: with it on, the model gave NaN at the operating point} -400 200 0 0 0.2 0.2 {}
