v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
cp.sch   Charge pump into C1 or VZ
============================================================} -400 -560 0 0 0.3 0.3 {}
C {ipin.sym} -400 -440 0 0 {name=p1 lab=UP}
C {ipin.sym} -240 -440 0 0 {name=p2 lab=UPB}
C {ipin.sym} -80 -440 0 0 {name=p3 lab=DN}
C {ipin.sym} 80 -440 0 0 {name=p4 lab=DNB}
C {iopin.sym} 240 -440 0 0 {name=p5 lab=IB}
C {ipin.sym} 400 -440 0 0 {name=p6 lab=T0}
C {ipin.sym} -400 -400 0 0 {name=p7 lab=T1}
C {ipin.sym} -240 -400 0 0 {name=p8 lab=T2}
C {opin.sym} -80 -400 0 0 {name=p9 lab=OUT}
C {iopin.sym} 80 -400 0 0 {name=p10 lab=VCC}
C {iopin.sym} 240 -400 0 0 {name=p11 lab=VDD}
C {iopin.sym} 400 -400 0 0 {name=p12 lab=VSS}
T {Reference and trim bank} -400 -260 0 0 0.4 0.4 {}
T {T0, T1 and T2 add 1, 2 and 4 units to the fixed 4, so code 4 gives a pump current equal to IB.
Change the code only while the loop is disabled, because switching a unit disturbs NREF.} -400 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MR1 l=1u w=2u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l1 sig_type=std_logic lab=xr}
C {lab_pin.sym} -20 260 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 230 0 0 {name=l3 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 20 260 0 0 {name=l4 sig_type=std_logic lab=VCC}
T {16 units, IB/16 each} 45 298 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 260 0 0 {name=MF1 l=1u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 0 {name=l5 sig_type=std_logic lab=xf}
C {lab_pin.sym} 340 260 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 380 230 0 0 {name=l7 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 380 260 0 0 {name=l8 sig_type=std_logic lab=VCC}
T {fixed 4 units} 405 298 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 260 0 0 {name=MB0T l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 0 {name=l9 sig_type=std_logic lab=x0}
C {lab_pin.sym} 700 260 0 0 {name=l10 sig_type=std_logic lab=IB}
C {lab_pin.sym} 740 230 0 0 {name=l11 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 740 260 0 0 {name=l12 sig_type=std_logic lab=VCC}
T {trim 1 unit} 765 298 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 260 0 0 {name=MB1T l=1u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 290 0 0 {name=l13 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1060 260 0 0 {name=l14 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1100 230 0 0 {name=l15 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1100 260 0 0 {name=l16 sig_type=std_logic lab=VCC}
T {trim 2 units} 1125 298 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 260 0 0 {name=MB2T l=1u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 290 0 0 {name=l17 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1420 260 0 0 {name=l18 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1460 230 0 0 {name=l19 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1460 260 0 0 {name=l20 sig_type=std_logic lab=VCC}
T {trim 4 units} 1485 298 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 260 0 0 {name=MC1 l=1u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 0 {name=l21 sig_type=std_logic lab=xc}
C {lab_pin.sym} 1780 260 0 0 {name=l22 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1820 230 0 0 {name=l23 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1820 260 0 0 {name=l24 sig_type=std_logic lab=VCC}
T {2 units for VCASN} 1845 298 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MR2 l=1u w=2u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l25 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 480 0 0 {name=l26 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 450 0 0 {name=l27 sig_type=std_logic lab=xr}
C {lab_pin.sym} 20 480 0 0 {name=l28 sig_type=std_logic lab=VCC}
T {stacked halves keep unit Vds equal} 45 518 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 480 0 0 {name=MF2 l=1u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 510 0 0 {name=l29 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 340 480 0 0 {name=l30 sig_type=std_logic lab=IB}
C {lab_pin.sym} 380 450 0 0 {name=l31 sig_type=std_logic lab=xf}
C {lab_pin.sym} 380 480 0 0 {name=l32 sig_type=std_logic lab=VCC}
T {stacked like the reference} 405 518 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 480 0 0 {name=MB0 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 510 0 0 {name=l33 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 700 480 0 0 {name=l34 sig_type=std_logic lab=IB}
C {lab_pin.sym} 740 450 0 0 {name=l35 sig_type=std_logic lab=x0}
C {lab_pin.sym} 740 480 0 0 {name=l36 sig_type=std_logic lab=VCC}
T {stacked like the reference} 765 518 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 480 0 0 {name=MB1 l=1u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 510 0 0 {name=l37 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 1060 480 0 0 {name=l38 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1100 450 0 0 {name=l39 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1100 480 0 0 {name=l40 sig_type=std_logic lab=VCC}
T {stacked like the reference} 1125 518 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 480 0 0 {name=MB2 l=1u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 510 0 0 {name=l41 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1420 480 0 0 {name=l42 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1460 450 0 0 {name=l43 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1460 480 0 0 {name=l44 sig_type=std_logic lab=VCC}
T {stacked like the reference} 1485 518 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 480 0 0 {name=MC2 l=1u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 510 0 0 {name=l45 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 1780 480 0 0 {name=l46 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1820 450 0 0 {name=l47 sig_type=std_logic lab=xc}
C {lab_pin.sym} 1820 480 0 0 {name=l48 sig_type=std_logic lab=VCC}
T {stacked like the reference} 1845 518 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MSF l=0.45u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l49 sig_type=std_logic lab=nbf}
C {lab_pin.sym} -20 700 0 0 {name=l50 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 20 730 0 0 {name=l51 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 20 700 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {always on, matches trim switches} 45 738 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 700 0 0 {name=MS0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 670 0 0 {name=l53 sig_type=std_logic lab=nb0}
C {lab_pin.sym} 340 700 0 0 {name=l54 sig_type=std_logic lab=T0}
C {lab_pin.sym} 380 730 0 0 {name=l55 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 380 700 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {trim switch} 405 738 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 700 0 0 {name=MS1 l=0.45u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 670 0 0 {name=l57 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 700 700 0 0 {name=l58 sig_type=std_logic lab=T1}
C {lab_pin.sym} 740 730 0 0 {name=l59 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 740 700 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {trim switch} 765 738 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 700 0 0 {name=MS2 l=0.45u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 670 0 0 {name=l61 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 1060 700 0 0 {name=l62 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1100 730 0 0 {name=l63 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 1100 700 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {trim switch} 1125 738 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 700 0 0 {name=MCB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 670 0 0 {name=l65 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 1420 700 0 0 {name=l66 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 1460 730 0 0 {name=l67 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 1460 700 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {one cascode unit at cascode density} 1485 738 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 700 0 0 {name=CV w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 670 0 0 {name=l69 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 1800 730 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {1 pF holds VCASN against switch kicks} 1845 738 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=MRS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 0 {name=l71 sig_type=std_logic lab=NREF}
C {lab_pin.sym} -20 920 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 950 0 0 {name=l73 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 20 920 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {half switch at half current} 45 958 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 920 0 0 {name=MRN l=2u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 890 0 0 {name=l75 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 340 920 0 0 {name=l76 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 380 950 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 920 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {tail reference, 4 units} 405 958 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 920 0 0 {name=CN w=18.2u l=18.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 720 890 0 0 {name=l79 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 720 950 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {0.5 pF on tail gates} 765 958 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 920 0 0 {name=MCL l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 890 0 0 {name=l81 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 1420 920 0 0 {name=l82 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 1460 950 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 920 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {one tail unit sets the cascode source} 1485 958 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 920 0 0 {name=CWI model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 890 0 0 {name=l85 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1800 950 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {IB route from vco_bias} 1845 958 0 0 0.2 0.2 {}
T {UP steering and mirror} -400 1060 0 0 0.4 0.4 {}
T {MDU, MOU, MEU and MED are lv devices in a well at VCC. Their gates hang from diode stacks,
so no terminal moves more than 0.8 V from VCC. MOC takes its gate from the diode stack, so bu follows
gu while the mirror recovers between pulses. With a fixed cascode bias the output delivered
4 to 5 % more charge than the input took.} -400 1300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1580 0 0 {name=MTU l=2u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1550 0 0 {name=l87 sig_type=std_logic lab=csu}
C {lab_pin.sym} -20 1580 0 0 {name=l88 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 20 1610 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1580 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {tail, 8 units for matching} 45 1618 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1580 0 0 {name=MSU l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1550 0 0 {name=l91 sig_type=std_logic lab=au}
C {lab_pin.sym} 340 1580 0 0 {name=l92 sig_type=std_logic lab=UP}
C {lab_pin.sym} 380 1610 0 0 {name=l93 sig_type=std_logic lab=csu}
C {lab_pin.sym} 380 1580 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {1 um keeps the channel charge small} 405 1618 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1580 0 0 {name=MSUB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1550 0 0 {name=l95 sig_type=std_logic lab=aub}
C {lab_pin.sym} 700 1580 0 0 {name=l96 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 740 1610 0 0 {name=l97 sig_type=std_logic lab=csu}
C {lab_pin.sym} 740 1580 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {dump side, same size} 765 1618 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1580 0 0 {name=MKU l=0.45u w=0.5u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1550 0 0 {name=l99 sig_type=std_logic lab=gc}
C {lab_pin.sym} 1060 1580 0 0 {name=l100 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 1100 1610 0 0 {name=l101 sig_type=std_logic lab=au}
C {lab_pin.sym} 1100 1580 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {small cascode, fast source node} 1125 1618 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1580 0 0 {name=MKUB l=0.45u w=0.5u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1550 0 0 {name=l103 sig_type=std_logic lab=gcd}
C {lab_pin.sym} 1420 1580 0 0 {name=l104 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 1460 1610 0 0 {name=l105 sig_type=std_logic lab=aub}
C {lab_pin.sym} 1460 1580 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {dump cascode} 1485 1618 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1580 0 0 {name=CWU model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 1550 0 0 {name=l107 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1800 1610 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {route from PFD} 1845 1618 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2160 1580 0 0 {name=CWUB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2160 1550 0 0 {name=l109 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 2160 1610 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {route from PFD} 2205 1618 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MDU l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l111 sig_type=std_logic lab=gu}
C {lab_pin.sym} -20 1800 0 0 {name=l112 sig_type=std_logic lab=gu}
C {lab_pin.sym} 20 1770 0 0 {name=l113 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 20 1800 0 0 {name=l114 sig_type=std_logic lab=VCC}
T {gate within 0.8 V of VCC, see note} 45 1838 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1800 0 0 {name=MDC l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1830 0 0 {name=l115 sig_type=std_logic lab=gc}
C {lab_pin.sym} 340 1800 0 0 {name=l116 sig_type=std_logic lab=gc}
C {lab_pin.sym} 380 1770 0 0 {name=l117 sig_type=std_logic lab=gu}
C {lab_pin.sym} 380 1800 0 0 {name=l118 sig_type=std_logic lab=VCC}
T {diode stack also biases the output cascode} 405 1838 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1800 0 0 {name=MOU l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1830 0 0 {name=l119 sig_type=std_logic lab=bu}
C {lab_pin.sym} 700 1800 0 0 {name=l120 sig_type=std_logic lab=gu}
C {lab_pin.sym} 740 1770 0 0 {name=l121 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 740 1800 0 0 {name=l122 sig_type=std_logic lab=VCC}
T {mirror output, same as MDU} 765 1838 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1800 0 0 {name=MOC l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1830 0 0 {name=l123 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1060 1800 0 0 {name=l124 sig_type=std_logic lab=gc}
C {lab_pin.sym} 1100 1770 0 0 {name=l125 sig_type=std_logic lab=bu}
C {lab_pin.sym} 1100 1800 0 0 {name=l126 sig_type=std_logic lab=VCC}
T {output cascode tracks the diode side} 1125 1838 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1800 0 0 {name=MEU l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1830 0 0 {name=l127 sig_type=std_logic lab=geu}
C {lab_pin.sym} 1420 1800 0 0 {name=l128 sig_type=std_logic lab=geu}
C {lab_pin.sym} 1460 1770 0 0 {name=l129 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1460 1800 0 0 {name=l130 sig_type=std_logic lab=VCC}
T {dump stack copies the mirror input} 1485 1838 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1800 0 0 {name=MEC l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1830 0 0 {name=l131 sig_type=std_logic lab=gcd}
C {lab_pin.sym} 1780 1800 0 0 {name=l132 sig_type=std_logic lab=gcd}
C {lab_pin.sym} 1820 1770 0 0 {name=l133 sig_type=std_logic lab=geu}
C {lab_pin.sym} 1820 1800 0 0 {name=l134 sig_type=std_logic lab=VCC}
T {so both pair drains sit alike} 1845 1838 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2160 1800 0 0 {name=CWG model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2160 1770 0 0 {name=l135 sig_type=std_logic lab=gc}
C {lab_pin.sym} 2160 1830 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {mirror wiring} 2205 1838 0 0 0.2 0.2 {}
T {DN steering} -400 1940 0 0 0.4 0.4 {}
T {The dump cascodes drain into copies of the mirror input (about 1.4 V) instead of VCC, so both drains of
each pair sit near the same voltage and the tail node does not move when the pair switches.} -400 2180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2460 0 0 {name=MTD l=2u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l137 sig_type=std_logic lab=csd}
C {lab_pin.sym} -20 2460 0 0 {name=l138 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 20 2490 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2460 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {tail, same as MTU} 45 2498 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2460 0 0 {name=MSD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2430 0 0 {name=l141 sig_type=std_logic lab=ad}
C {lab_pin.sym} 340 2460 0 0 {name=l142 sig_type=std_logic lab=DN}
C {lab_pin.sym} 380 2490 0 0 {name=l143 sig_type=std_logic lab=csd}
C {lab_pin.sym} 380 2460 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {same as MSU} 405 2498 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2460 0 0 {name=MSDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2430 0 0 {name=l145 sig_type=std_logic lab=adb}
C {lab_pin.sym} 700 2460 0 0 {name=l146 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 740 2490 0 0 {name=l147 sig_type=std_logic lab=csd}
C {lab_pin.sym} 740 2460 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {dump side, same size} 765 2498 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 2460 0 0 {name=MKD l=0.45u w=0.5u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2430 0 0 {name=l149 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1060 2460 0 0 {name=l150 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 1100 2490 0 0 {name=l151 sig_type=std_logic lab=ad}
C {lab_pin.sym} 1100 2460 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {shields MSD from OUT} 1125 2498 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 2460 0 0 {name=MKDB l=0.45u w=0.5u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2430 0 0 {name=l153 sig_type=std_logic lab=gdd}
C {lab_pin.sym} 1420 2460 0 0 {name=l154 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 1460 2490 0 0 {name=l155 sig_type=std_logic lab=adb}
C {lab_pin.sym} 1460 2460 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {dump cascode} 1485 2498 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 2460 0 0 {name=CWD model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 2430 0 0 {name=l157 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1800 2490 0 0 {name=l158 sig_type=std_logic lab=VSS}
T {route from PFD} 1845 2498 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2160 2460 0 0 {name=CWDB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2160 2430 0 0 {name=l159 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 2160 2490 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {route from PFD} 2205 2498 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2680 0 0 {name=MED l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2710 0 0 {name=l161 sig_type=std_logic lab=ged}
C {lab_pin.sym} -20 2680 0 0 {name=l162 sig_type=std_logic lab=ged}
C {lab_pin.sym} 20 2650 0 0 {name=l163 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 20 2680 0 0 {name=l164 sig_type=std_logic lab=VCC}
T {dump stack near the window centre} 45 2718 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 2680 0 0 {name=MEE l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2710 0 0 {name=l165 sig_type=std_logic lab=gdd}
C {lab_pin.sym} 340 2680 0 0 {name=l166 sig_type=std_logic lab=gdd}
C {lab_pin.sym} 380 2650 0 0 {name=l167 sig_type=std_logic lab=ged}
C {lab_pin.sym} 380 2680 0 0 {name=l168 sig_type=std_logic lab=VCC}
T {same as the mirror input} 405 2718 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 2680 0 0 {name=CWO model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 2650 0 0 {name=l169 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1800 2710 0 0 {name=l170 sig_type=std_logic lab=VSS}
T {route to the filter} 1845 2718 0 0 0.2 0.2 {}
T {UP mirror keep-alive} -400 2840 0 0 0.4 0.4 {}
T {Without a standing current the UP mirror idles below threshold, and the first UP pulses after an idle
spell only charge its gates, so they reach OUT tens of ns late. MTK keeps about 0.55 uA (1 % of the pump
current) in the mirror, and MTC, its twin, takes the copy back from OUT; their mismatch acts for the whole
period, so they are long devices and the current is kept small.} -400 2880 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3060 0 0 {name=MTK l=12u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3030 0 0 {name=l171 sig_type=std_logic lab=ak}
C {lab_pin.sym} -20 3060 0 0 {name=l172 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 20 3090 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3060 0 0 {name=l174 sig_type=std_logic lab=VSS}
T {1/12 of a tail unit, W/L 1/24} 45 3098 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 3060 0 0 {name=MKK l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3030 0 0 {name=l175 sig_type=std_logic lab=gc}
C {lab_pin.sym} 340 3060 0 0 {name=l176 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 380 3090 0 0 {name=l177 sig_type=std_logic lab=ak}
C {lab_pin.sym} 380 3060 0 0 {name=l178 sig_type=std_logic lab=VSS}
T {cascode unit like MKU} 405 3098 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3060 0 0 {name=MTC l=12u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 3030 0 0 {name=l179 sig_type=std_logic lab=oc}
C {lab_pin.sym} 700 3060 0 0 {name=l180 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 740 3090 0 0 {name=l181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 3060 0 0 {name=l182 sig_type=std_logic lab=VSS}
T {twin of MTK, placed beside it} 765 3098 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 3060 0 0 {name=MKC l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 3030 0 0 {name=l183 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1060 3060 0 0 {name=l184 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 1100 3090 0 0 {name=l185 sig_type=std_logic lab=oc}
C {lab_pin.sym} 1100 3060 0 0 {name=l186 sig_type=std_logic lab=VSS}
T {cascode unit like MKD} 1125 3098 0 0 0.2 0.2 {}
