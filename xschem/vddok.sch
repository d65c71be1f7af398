v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
vddok.sch   VDD-valid detector, HOLD high while VDD is low
============================================================} -400 -560 0 0 0.3 0.3 {}
C {ipin.sym} -400 -440 0 0 {name=p1 lab=VDD}
C {opin.sym} -240 -440 0 0 {name=p2 lab=HOLD}
C {iopin.sym} -80 -440 0 0 {name=p3 lab=VCC}
C {iopin.sym} 80 -440 0 0 {name=p4 lab=VSS}
T {Ratioed inverter} -400 -260 0 0 0.4 0.4 {}
T {One plain ratioed stage with no feedback, so HOLD is a single-valued function of VDD and VCC.
MS wins over the long load once VDD passes 0.45 to 0.71 V (ff 125 C to ss -40 C, VCC 3.135 to 3.465 V).
With VDD at 1.14 V HOLD sits within 3 mV of VSS and the load draws 0.46 to 1.12 uA from VCC.
With VDD at 0 V no current flows and HOLD is at VCC.} -400 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MS l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 130 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {thick oxide, so VDD at any level is safe on its gate} 45 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 100 0 0 {name=ML l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 130 0 0 {name=l5 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 340 100 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 70 0 0 {name=l7 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 380 100 0 0 {name=l8 sig_type=std_logic lab=VCC}
T {long load, about 1 uA} 405 138 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 100 0 0 {name=CWH model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l9 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 720 130 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {route to both pumps and eight shifters} 765 138 0 0 0.2 0.2 {}
