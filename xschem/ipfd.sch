v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* ipfd.sch   Interleaved phase-frequency detector
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1300 -300 0 0 {name=l1 lab=REF}
C {ipin.sym} -1300 -270 0 0 {name=l2 lab=FB}
C {ipin.sym} -1300 -240 0 0 {name=l3 lab=RSTN}
C {opin.sym} -1300 -210 0 0 {name=l4 lab=UP}
C {opin.sym} -1300 -180 0 0 {name=l5 lab=UPB}
C {opin.sym} -1300 -150 0 0 {name=l6 lab=DN}
C {opin.sym} -1300 -120 0 0 {name=l7 lab=DNB}
C {iopin.sym} -1300 -90 0 0 {name=l8 lab=VDD}
C {iopin.sym} -1300 -60 0 0 {name=l9 lab=VSS}
C {xschem/sg13g2_tiehi.sym} -1200 100 0 0 {name=xhigh VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -1150 100 0 1 {name=l10 sig_type=std_logic lab=high}
T {Divide by 2} -1000 -420 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -800 -300 0 0 {name=xref_half VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -890 -320 0 0 {name=l11 sig_type=std_logic lab=REF}
C {lab_pin.sym} -890 -300 0 0 {name=l12 sig_type=std_logic lab=ref_half_b}
C {lab_pin.sym} -890 -280 0 0 {name=l13 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} -710 -320 0 1 {name=l14 sig_type=std_logic lab=ref_rise}
C {lab_pin.sym} -710 -300 0 1 {name=l15 sig_type=std_logic lab=ref_half_b}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -800 -130 0 0 {name=xfb_half VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -890 -150 0 0 {name=l16 sig_type=std_logic lab=FB}
C {lab_pin.sym} -890 -130 0 0 {name=l17 sig_type=std_logic lab=fb_half_b}
C {lab_pin.sym} -890 -110 0 0 {name=l18 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} -710 -150 0 1 {name=l19 sig_type=std_logic lab=fb_rise}
C {lab_pin.sym} -710 -130 0 1 {name=l20 sig_type=std_logic lab=fb_half_b}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 100 0 0 {name=Mref_fall_p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 70 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -920 100 0 0 {name=l22 sig_type=std_logic lab=ref_rise}
C {lab_pin.sym} -880 130 0 1 {name=l23 sig_type=std_logic lab=ref_fall}
C {lab_pin.sym} -880 100 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 180 0 0 {name=Mref_fall_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 150 0 1 {name=l25 sig_type=std_logic lab=ref_fall}
C {lab_pin.sym} -920 180 0 0 {name=l26 sig_type=std_logic lab=ref_rise}
C {lab_pin.sym} -880 210 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -880 180 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {Q fall plus this matches Q rise} -960 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 100 0 0 {name=Mfb_fall_p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 70 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -620 100 0 0 {name=l30 sig_type=std_logic lab=fb_rise}
C {lab_pin.sym} -580 130 0 1 {name=l31 sig_type=std_logic lab=fb_fall}
C {lab_pin.sym} -580 100 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 180 0 0 {name=Mfb_fall_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 150 0 1 {name=l33 sig_type=std_logic lab=fb_fall}
C {lab_pin.sym} -620 180 0 0 {name=l34 sig_type=std_logic lab=fb_rise}
C {lab_pin.sym} -580 210 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 180 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {PFD on rising edges} -120 -420 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -300 0 0 {name=xup_rise VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -90 -320 0 0 {name=l45 sig_type=std_logic lab=ref_rise}
C {lab_pin.sym} -90 -300 0 0 {name=l46 sig_type=std_logic lab=high}
C {lab_pin.sym} -90 -280 0 0 {name=l47 sig_type=std_logic lab=reset_rise_b}
C {lab_pin.sym} 90 -320 0 1 {name=l48 sig_type=std_logic lab=up_rise}
C {lab_pin.sym} 90 -300 0 1 {name=l49 sig_type=std_logic lab=up_rise_b}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -130 0 0 {name=xdn_rise VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -90 -150 0 0 {name=l50 sig_type=std_logic lab=fb_rise}
C {lab_pin.sym} -90 -130 0 0 {name=l51 sig_type=std_logic lab=high}
C {lab_pin.sym} -90 -110 0 0 {name=l52 sig_type=std_logic lab=reset_rise_b}
C {lab_pin.sym} 90 -150 0 1 {name=l53 sig_type=std_logic lab=dn_rise}
C {lab_pin.sym} 90 -130 0 1 {name=l54 sig_type=std_logic lab=dn_rise_b}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 420 -300 0 0 {name=xboth_rise VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 -320 0 0 {name=l55 sig_type=std_logic lab=up_rise_b}
C {lab_pin.sym} 360 -280 0 0 {name=l56 sig_type=std_logic lab=dn_rise_b}
C {lab_pin.sym} 480 -300 0 1 {name=l57 sig_type=std_logic lab=both_rise}
T {on Q_N to keep its Miller load off Q} 360 -265 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 420 -180 0 0 {name=xdelay_rise VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 380 -180 0 0 {name=l58 sig_type=std_logic lab=both_rise}
C {lab_pin.sym} 460 -180 0 1 {name=l59 sig_type=std_logic lab=late_rise}
T {reset pulse five times t_d} 360 -145 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 420 -60 0 0 {name=xreset_rise VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 -80 0 0 {name=l60 sig_type=std_logic lab=late_rise}
C {lab_pin.sym} 360 -40 0 0 {name=l61 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 480 -60 0 1 {name=l62 sig_type=std_logic lab=reset_rise_b}
T {PFD on falling edges} -120 130 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 250 0 0 {name=xup_fall VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -90 230 0 0 {name=l63 sig_type=std_logic lab=ref_fall}
C {lab_pin.sym} -90 250 0 0 {name=l64 sig_type=std_logic lab=high}
C {lab_pin.sym} -90 270 0 0 {name=l65 sig_type=std_logic lab=reset_fall_b}
C {lab_pin.sym} 90 230 0 1 {name=l66 sig_type=std_logic lab=up_fall}
C {lab_pin.sym} 90 250 0 1 {name=l67 sig_type=std_logic lab=up_fall_b}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 420 0 0 {name=xdn_fall VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -90 400 0 0 {name=l68 sig_type=std_logic lab=fb_fall}
C {lab_pin.sym} -90 420 0 0 {name=l69 sig_type=std_logic lab=high}
C {lab_pin.sym} -90 440 0 0 {name=l70 sig_type=std_logic lab=reset_fall_b}
C {lab_pin.sym} 90 400 0 1 {name=l71 sig_type=std_logic lab=dn_fall}
C {lab_pin.sym} 90 420 0 1 {name=l72 sig_type=std_logic lab=dn_fall_b}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 420 250 0 0 {name=xboth_fall VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 230 0 0 {name=l73 sig_type=std_logic lab=up_fall_b}
C {lab_pin.sym} 360 270 0 0 {name=l74 sig_type=std_logic lab=dn_fall_b}
C {lab_pin.sym} 480 250 0 1 {name=l75 sig_type=std_logic lab=both_fall}
T {on Q_N to keep its Miller load off Q} 360 285 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 420 370 0 0 {name=xdelay_fall VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 380 370 0 0 {name=l76 sig_type=std_logic lab=both_fall}
C {lab_pin.sym} 460 370 0 1 {name=l77 sig_type=std_logic lab=late_fall}
T {reset pulse five times t_d} 360 405 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 420 490 0 0 {name=xreset_fall VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 360 470 0 0 {name=l78 sig_type=std_logic lab=late_fall}
C {lab_pin.sym} 360 510 0 0 {name=l79 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 480 490 0 1 {name=l80 sig_type=std_logic lab=reset_fall_b}
T {Merge} 880 -420 0 0 0.4 0.4 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1000 -300 0 0 {name=xup_merge VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 -320 0 0 {name=l81 sig_type=std_logic lab=up_rise}
C {lab_pin.sym} 940 -280 0 0 {name=l82 sig_type=std_logic lab=up_fall}
C {lab_pin.sym} 1060 -300 0 1 {name=l83 sig_type=std_logic lab=up_nor}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1360 -340 0 0 {name=xup_merged VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1320 -340 0 0 {name=l84 sig_type=std_logic lab=up_nor}
C {lab_pin.sym} 1400 -340 0 1 {name=l85 sig_type=std_logic lab=up_merged}
T {sharp edge into the gates} 1300 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -180 0 0 {name=Mup_merged_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -210 0 1 {name=l86 sig_type=std_logic lab=up_nor}
C {lab_pin.sym} 1320 -180 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 -150 0 1 {name=l88 sig_type=std_logic lab=up_merged_b}
C {lab_pin.sym} 1360 -180 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -100 0 0 {name=Mup_merged_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -130 0 1 {name=l90 sig_type=std_logic lab=up_nor}
C {lab_pin.sym} 1320 -100 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 -70 0 1 {name=l92 sig_type=std_logic lab=up_merged_b}
C {lab_pin.sym} 1360 -100 0 1 {name=l93 sig_type=std_logic lab=VDD}
T {tracks the inv_4 above} 1280 -250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1000 250 0 0 {name=xdn_merge VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 940 230 0 0 {name=l96 sig_type=std_logic lab=dn_rise}
C {lab_pin.sym} 940 270 0 0 {name=l97 sig_type=std_logic lab=dn_fall}
C {lab_pin.sym} 1060 250 0 1 {name=l98 sig_type=std_logic lab=dn_nor}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1360 210 0 0 {name=xdn_merged VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1320 210 0 0 {name=l99 sig_type=std_logic lab=dn_nor}
C {lab_pin.sym} 1400 210 0 1 {name=l100 sig_type=std_logic lab=dn_merged}
T {sharp edge into the gates} 1300 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 370 0 0 {name=Mdn_merged_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 340 0 1 {name=l101 sig_type=std_logic lab=dn_nor}
C {lab_pin.sym} 1320 370 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 400 0 1 {name=l103 sig_type=std_logic lab=dn_merged_b}
C {lab_pin.sym} 1360 370 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 450 0 0 {name=Mdn_merged_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 420 0 1 {name=l105 sig_type=std_logic lab=dn_nor}
C {lab_pin.sym} 1320 450 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 480 0 1 {name=l107 sig_type=std_logic lab=dn_merged_b}
C {lab_pin.sym} 1360 450 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {tracks the inv_4 above} 1280 300 0 0 0.2 0.2 {}
T {Reset pulse removal} 1880 -420 0 0 0.4 0.4 {}
T {Output drivers} 3330 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=Mdn_leg1_p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -300 0 0 {name=l112 sig_type=std_logic lab=dn_merged}
C {lab_pin.sym} 2020 -270 0 1 {name=l113 sig_type=std_logic lab=dn_delay_b}
C {lab_pin.sym} 2020 -300 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -220 0 0 {name=Mdn_leg1_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -250 0 1 {name=l115 sig_type=std_logic lab=dn_delay_b}
C {lab_pin.sym} 1980 -220 0 0 {name=l116 sig_type=std_logic lab=dn_merged}
C {lab_pin.sym} 2020 -190 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -220 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {sets t_d} 1940 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -300 0 0 {name=Mdn_leg2_p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -330 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 -300 0 0 {name=l120 sig_type=std_logic lab=dn_delay_b}
C {lab_pin.sym} 2320 -270 0 1 {name=l121 sig_type=std_logic lab=dn_delay}
C {lab_pin.sym} 2320 -300 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -220 0 0 {name=Mdn_leg2_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -250 0 1 {name=l123 sig_type=std_logic lab=dn_delay}
C {lab_pin.sym} 2280 -220 0 0 {name=l124 sig_type=std_logic lab=dn_delay_b}
C {lab_pin.sym} 2320 -190 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 -220 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {drives the late pair} 2240 -370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2650 -300 0 0 {name=xdn_late_b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2610 -300 0 0 {name=l127 sig_type=std_logic lab=dn_delay}
C {lab_pin.sym} 2690 -300 0 1 {name=l128 sig_type=std_logic lab=dn_late_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2630 -150 0 0 {name=Mdn_late_n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2650 -180 0 1 {name=l129 sig_type=std_logic lab=dn_delay}
C {lab_pin.sym} 2610 -150 0 0 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2650 -120 0 1 {name=l131 sig_type=std_logic lab=dn_late}
C {lab_pin.sym} 2650 -150 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2630 -70 0 0 {name=Mdn_late_p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2650 -100 0 1 {name=l133 sig_type=std_logic lab=dn_delay}
C {lab_pin.sym} 2610 -70 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2650 -40 0 1 {name=l135 sig_type=std_logic lab=dn_late}
C {lab_pin.sym} 2650 -70 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {tracks inv_2, trims t_d} 2570 -220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 3050 -300 0 0 {name=xup_gate_b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2990 -320 0 0 {name=l137 sig_type=std_logic lab=up_merged}
C {lab_pin.sym} 2990 -280 0 0 {name=l138 sig_type=std_logic lab=dn_late_b}
C {lab_pin.sym} 3110 -300 0 1 {name=l139 sig_type=std_logic lab=up_gate_b}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 3050 -130 0 0 {name=xup_gate VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2990 -150 0 0 {name=l140 sig_type=std_logic lab=dn_late}
C {lab_pin.sym} 2990 -110 0 0 {name=l141 sig_type=std_logic lab=up_merged_b}
C {lab_pin.sym} 3110 -130 0 1 {name=l142 sig_type=std_logic lab=up_gate}
T {slow rise offsets the pairs} 2990 -95 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 3450 -300 0 0 {name=xup_drive_1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3410 -300 0 0 {name=l143 sig_type=std_logic lab=up_gate_b}
C {lab_pin.sym} 3490 -300 0 1 {name=l144 sig_type=std_logic lab=up_drive_1}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 3750 -300 0 0 {name=xup_drive_2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3710 -300 0 0 {name=l145 sig_type=std_logic lab=up_drive_1}
C {lab_pin.sym} 3790 -300 0 1 {name=l146 sig_type=std_logic lab=up_drive_2}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 4050 -300 0 0 {name=xup_drive_3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4010 -300 0 0 {name=l147 sig_type=std_logic lab=up_drive_2}
C {lab_pin.sym} 4090 -300 0 1 {name=l148 sig_type=std_logic lab=UP}
T {20 fF of pump gates} 3990 -265 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 3450 -130 0 0 {name=xup_drive_b_1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3410 -130 0 0 {name=l149 sig_type=std_logic lab=up_gate}
C {lab_pin.sym} 3490 -130 0 1 {name=l150 sig_type=std_logic lab=up_drive_b_1}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 3750 -130 0 0 {name=xup_drive_b_2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3710 -130 0 0 {name=l151 sig_type=std_logic lab=up_drive_b_1}
C {lab_pin.sym} 3790 -130 0 1 {name=l152 sig_type=std_logic lab=up_drive_b_2}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 4050 -130 0 0 {name=xup_drive_b_3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4010 -130 0 0 {name=l153 sig_type=std_logic lab=up_drive_b_2}
C {lab_pin.sym} 4090 -130 0 1 {name=l154 sig_type=std_logic lab=UPB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 120 0 0 {name=Mup_leg1_p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 90 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 120 0 0 {name=l156 sig_type=std_logic lab=up_merged}
C {lab_pin.sym} 2020 150 0 1 {name=l157 sig_type=std_logic lab=up_delay_b}
C {lab_pin.sym} 2020 120 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=Mup_leg1_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l159 sig_type=std_logic lab=up_delay_b}
C {lab_pin.sym} 1980 200 0 0 {name=l160 sig_type=std_logic lab=up_merged}
C {lab_pin.sym} 2020 230 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 200 0 1 {name=l162 sig_type=std_logic lab=VSS}
T {sets t_d} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 120 0 0 {name=Mup_leg2_p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 90 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 120 0 0 {name=l164 sig_type=std_logic lab=up_delay_b}
C {lab_pin.sym} 2320 150 0 1 {name=l165 sig_type=std_logic lab=up_delay}
C {lab_pin.sym} 2320 120 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 200 0 0 {name=Mup_leg2_n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 1 {name=l167 sig_type=std_logic lab=up_delay}
C {lab_pin.sym} 2280 200 0 0 {name=l168 sig_type=std_logic lab=up_delay_b}
C {lab_pin.sym} 2320 230 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 200 0 1 {name=l170 sig_type=std_logic lab=VSS}
T {drives the late pair} 2240 50 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2650 120 0 0 {name=xup_late_b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2610 120 0 0 {name=l171 sig_type=std_logic lab=up_delay}
C {lab_pin.sym} 2690 120 0 1 {name=l172 sig_type=std_logic lab=up_late_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2630 270 0 0 {name=Mup_late_n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2650 240 0 1 {name=l173 sig_type=std_logic lab=up_delay}
C {lab_pin.sym} 2610 270 0 0 {name=l174 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2650 300 0 1 {name=l175 sig_type=std_logic lab=up_late}
C {lab_pin.sym} 2650 270 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2630 350 0 0 {name=Mup_late_p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2650 320 0 1 {name=l177 sig_type=std_logic lab=up_delay}
C {lab_pin.sym} 2610 350 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2650 380 0 1 {name=l179 sig_type=std_logic lab=up_late}
C {lab_pin.sym} 2650 350 0 1 {name=l180 sig_type=std_logic lab=VDD}
T {tracks inv_2, trims t_d} 2570 200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 3050 120 0 0 {name=xdn_gate_b VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2990 100 0 0 {name=l181 sig_type=std_logic lab=dn_merged}
C {lab_pin.sym} 2990 140 0 0 {name=l182 sig_type=std_logic lab=up_late_b}
C {lab_pin.sym} 3110 120 0 1 {name=l183 sig_type=std_logic lab=dn_gate_b}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 3050 290 0 0 {name=xdn_gate VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2990 270 0 0 {name=l184 sig_type=std_logic lab=up_late}
C {lab_pin.sym} 2990 310 0 0 {name=l185 sig_type=std_logic lab=dn_merged_b}
C {lab_pin.sym} 3110 290 0 1 {name=l186 sig_type=std_logic lab=dn_gate}
T {slow rise offsets the pairs} 2990 325 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 3450 120 0 0 {name=xdn_drive_1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3410 120 0 0 {name=l187 sig_type=std_logic lab=dn_gate_b}
C {lab_pin.sym} 3490 120 0 1 {name=l188 sig_type=std_logic lab=dn_drive_1}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 3750 120 0 0 {name=xdn_drive_2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3710 120 0 0 {name=l189 sig_type=std_logic lab=dn_drive_1}
C {lab_pin.sym} 3790 120 0 1 {name=l190 sig_type=std_logic lab=dn_drive_2}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 4050 120 0 0 {name=xdn_drive_3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4010 120 0 0 {name=l191 sig_type=std_logic lab=dn_drive_2}
C {lab_pin.sym} 4090 120 0 1 {name=l192 sig_type=std_logic lab=DN}
T {20 fF of pump gates} 3990 155 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 3450 290 0 0 {name=xdn_drive_b_1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3410 290 0 0 {name=l193 sig_type=std_logic lab=dn_gate}
C {lab_pin.sym} 3490 290 0 1 {name=l194 sig_type=std_logic lab=dn_drive_b_1}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 3750 290 0 0 {name=xdn_drive_b_2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3710 290 0 0 {name=l195 sig_type=std_logic lab=dn_drive_b_1}
C {lab_pin.sym} 3790 290 0 1 {name=l196 sig_type=std_logic lab=dn_drive_b_2}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 4050 290 0 0 {name=xdn_drive_b_3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4010 290 0 0 {name=l197 sig_type=std_logic lab=dn_drive_b_2}
C {lab_pin.sym} 4090 290 0 1 {name=l198 sig_type=std_logic lab=DNB}
