v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} -320 -640 0 0 0.3 0.3 {}
T {vco_stage.sch   CML delay stage of the ring oscillator} -320 -610 0 0 0.3 0.3 {}
T {============================================================} -320 -580 0 0 0.3 0.3 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=INN}
C {opin.sym} -300 -320 0 0 {name=p3 lab=OUTP}
C {opin.sym} -300 -280 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=VPL}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=VBT}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=VCC}
C {iopin.sym} -300 -120 0 0 {name=p8 lab=VSS}
T {Switching pair} 0 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {0.8 mA for the ring's noise, near peak fT} 30 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {Loads} 0 270 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 380 0 0 {name=M1 l=0.8u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l9 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 380 0 0 {name=l10 sig_type=std_logic lab=VPL}
C {lab_pin.sym} 20 350 0 0 {name=l11 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 20 380 0 0 {name=l12 sig_type=std_logic lab=VCC}
T {2x min L for flicker} 30 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 380 0 0 {name=M2 l=0.8u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l13 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 240 380 0 0 {name=l14 sig_type=std_logic lab=VPL}
C {lab_pin.sym} 280 350 0 0 {name=l15 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 280 380 0 0 {name=l16 sig_type=std_logic lab=VCC}
C {sg13g2_pr/rppd.sym} 520 380 0 0 {name=R1 w=2e-6 l=9.81e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 350 0 0 {name=l17 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 520 410 0 0 {name=l18 sig_type=std_logic lab=OUTN}
T {1.25k shunt bounds replica gain} 550 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 380 0 0 {name=R2 w=2e-6 l=9.81e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 350 0 0 {name=l19 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 780 410 0 0 {name=l20 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1040 380 0 0 {name=C1 model=cap_cmim w=4.7e-6 l=4.7e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1040 350 0 0 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1040 410 0 0 {name=l22 sig_type=std_logic lab=OUTN}
T {sets 2.8 GHz near 0.8 mA} 1070 420 0 0 0.2 0.2 {}
T {Tail} 0 650 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2v.sym} 0 760 0 0 {name=Q3 model=npn13G2v spiceprefix=X Nx=2 El=2.5 format="@spiceprefix@name @pinlist @model Nx=@Nx El=@El selft=0"}
C {lab_pin.sym} 20 730 0 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 760 0 0 {name=l24 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 20 790 0 0 {name=l25 sig_type=std_logic lab=te}
C {lab_pin.sym} 20 760 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {hv device, Vce up to 1.9 V} 30 800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 760 0 0 {name=R3 w=2e-6 l=8.40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 730 0 0 {name=l27 sig_type=std_logic lab=te}
C {lab_pin.sym} 260 790 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {1.07k, 0.7x reference} 290 800 0 0 0.2 0.2 {}
T {Wire load} 0 1030 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 1140 0 0 {name=C2 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 0 1110 0 0 {name=l29 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 1170 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {stage to stage route} 30 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 1140 0 0 {name=C3 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 260 1110 0 0 {name=l31 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 260 1170 0 0 {name=l32 sig_type=std_logic lab=VSS}
