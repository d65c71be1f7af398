v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
loop_filter.sch   C1, zero network and preset switches
============================================================} -400 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=VCTRL}
C {iopin.sym} -240 -440 0 0 {name=p2 lab=VZ}
C {iopin.sym} -80 -440 0 0 {name=p3 lab=VMID}
C {ipin.sym} 80 -440 0 0 {name=p4 lab=PRESET}
C {iopin.sym} 240 -440 0 0 {name=p5 lab=VCC}
C {iopin.sym} 400 -440 0 0 {name=p6 lab=VSS}
T {Filter and zero} -400 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 40 0 0 {name=C1 w=28.8u l=28.8u m=32 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 10 0 0 {name=l1 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 0 70 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {C1 = 40 pF, halves the integral gain at the same zero} 45 78 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 40 0 0 {name=R1 w=1u l=38.66u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 360 10 0 0 {name=l3 sig_type=std_logic lab=VZ}
C {lab_pin.sym} 360 70 0 0 {name=l4 sig_type=std_logic lab=VMID}
T {10 kOhm, proportional gain set here} 405 78 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 40 0 0 {name=C2 w=22.4u l=22.4u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 720 10 0 0 {name=l5 sig_type=std_logic lab=VZ}
C {lab_pin.sym} 720 70 0 0 {name=l6 sig_type=std_logic lab=VMID}
T {C2 = 0.75 pF, pole near 21 MHz} 765 78 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 40 0 0 {name=CWC model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1080 10 0 0 {name=l7 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1080 70 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {route to vco_bias} 1125 78 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 40 0 0 {name=CWZ model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1440 10 0 0 {name=l9 sig_type=std_logic lab=VZ}
C {lab_pin.sym} 1440 70 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {route to vco_bias} 1485 78 0 0 0.2 0.2 {}
T {Preset switches} -400 180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MNC l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l11 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} -20 480 0 0 {name=l12 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 20 510 0 0 {name=l13 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 20 480 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {settles C1 within 0.4 us} 45 518 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 480 0 0 {name=MNZ l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 450 0 0 {name=l15 sig_type=std_logic lab=VZ}
C {lab_pin.sym} 340 480 0 0 {name=l16 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 380 510 0 0 {name=l17 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 380 480 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {same as MNC} 405 518 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 480 0 0 {name=MNI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 450 0 0 {name=l19 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 700 480 0 0 {name=l20 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 740 510 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 480 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {complement at VCC} 765 518 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MPC l=0.4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=l23 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} -20 700 0 0 {name=l24 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 20 670 0 0 {name=l25 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 20 700 0 0 {name=l26 sig_type=std_logic lab=VCC}
T {twice MNC for equal on-resistance} 45 738 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 700 0 0 {name=MPZ l=0.4u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 730 0 0 {name=l27 sig_type=std_logic lab=VZ}
C {lab_pin.sym} 340 700 0 0 {name=l28 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 380 670 0 0 {name=l29 sig_type=std_logic lab=VMID}
C {lab_pin.sym} 380 700 0 0 {name=l30 sig_type=std_logic lab=VCC}
T {same as MPC} 405 738 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 700 0 0 {name=MPI l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 730 0 0 {name=l31 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 700 700 0 0 {name=l32 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 740 670 0 0 {name=l33 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 740 700 0 0 {name=l34 sig_type=std_logic lab=VCC}
T {complement at VCC} 765 738 0 0 0.2 0.2 {}
