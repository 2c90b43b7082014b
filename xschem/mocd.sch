v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1150 0 0 {name=p1 lab=IN}
C {iopin.sym} -600 -1110 0 0 {name=p2 lab=KEEP}
C {iopin.sym} -600 -1070 0 0 {name=p3 lab=LOSS}
C {iopin.sym} -600 -1030 0 0 {name=p4 lab=REPLICA_LOSS}
C {ipin.sym} -600 -990 0 0 {name=p5 lab=B0}
C {ipin.sym} -600 -950 0 0 {name=p6 lab=B1}
C {ipin.sym} -600 -910 0 0 {name=p7 lab=B2}
C {ipin.sym} -600 -870 0 0 {name=p8 lab=B3}
C {ipin.sym} -600 -830 0 0 {name=p9 lab=B4}
C {ipin.sym} -600 -790 0 0 {name=p10 lab=B5}
C {ipin.sym} -600 -750 0 0 {name=p11 lab=HI}
C {ipin.sym} -600 -710 0 0 {name=p12 lab=PB}
C {ipin.sym} -600 -670 0 0 {name=p13 lab=PC}
C {iopin.sym} -600 -630 0 0 {name=p14 lab=VDD}
C {iopin.sym} -600 -590 0 0 {name=p15 lab=VSS}
T {6-bit MOS R-2R current divider: a = sum b_i 2^(i-6) of IN leaves on LOSS, 1 - a on KEEP} -600 -1500 0 0 0.4 0.4 {}
T {Every ladder unit is the same nMOS, W=0.3u L=0.3u per finger, gate at VDD or at a full-swing switch gate, bulk VSS.} -600 -1450 0 0 0.25 0.25 {}
T {Unit size: the smallest gate area that divides within 0.005% at tt, because gate tunnelling (about 2 nA/um2 at ff_hot) enters KEEP and LOSS as an offset.} -600 -1270 0 0 0.25 0.25 {}
T {At 2.1 FS the input stays 55 mV above VB at ss_cold, far inside the 0.3 V allowed, and a 1 FS step settles to 0.1% in about 1 ns.} -600 -1240 0 0 0.25 0.25 {}
T {Series unit R between nodes, leg 2R = unit to VDD gate + one switch unit to LOSS or KEEP, termination 2R to KEEP.} -600 -1420 0 0 0.25 0.25 {}
T {Slice 1 is always on. Slices 2 to 8 are one slice of 7-finger units whose switch gates are ANDed with HI,} -600 -1390 0 0 0.25 0.25 {}
T {so with HI low that slice has no path to KEEP or LOSS and carries no current (no series switch at its input).} -600 -1360 0 0 0.25 0.25 {}
T {The replica is the same pair of slices fed with J = 8 I_U from PB, cascoded by PC. Its LOSS share goes to REPLICA_LOSS, its KEEP share into LOSS.} -600 -1330 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 -900 0 0 {name=xloss0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 -900 0 0 {name=l16 sig_type=std_logic lab=B0}
C {lab_pin.sym} 40 -900 0 0 {name=l17 sig_type=std_logic lab=loss0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -840 0 0 {name=xkeep0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 -840 0 0 {name=l18 sig_type=std_logic lab=B0}
C {lab_pin.sym} 40 -840 0 0 {name=l19 sig_type=std_logic lab=keep0}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 200 -900 0 0 {name=xlosshi0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 140 -920 0 0 {name=l20 sig_type=std_logic lab=B0}
C {lab_pin.sym} 140 -880 0 0 {name=l21 sig_type=std_logic lab=HI}
C {lab_pin.sym} 260 -900 0 0 {name=l22 sig_type=std_logic lab=loss_hi0}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 200 -800 0 0 {name=xkeephi0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 140 -820 0 0 {name=l23 sig_type=std_logic lab=B0}
C {lab_pin.sym} 140 -780 0 0 {name=l24 sig_type=std_logic lab=hi_b}
C {lab_pin.sym} 260 -800 0 0 {name=l25 sig_type=std_logic lab=keep_hi0}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 -700 0 0 {name=xloss1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 -700 0 0 {name=l26 sig_type=std_logic lab=B1}
C {lab_pin.sym} 40 -700 0 0 {name=l27 sig_type=std_logic lab=loss1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -640 0 0 {name=xkeep1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 -640 0 0 {name=l28 sig_type=std_logic lab=B1}
C {lab_pin.sym} 40 -640 0 0 {name=l29 sig_type=std_logic lab=keep1}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 200 -700 0 0 {name=xlosshi1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 140 -720 0 0 {name=l30 sig_type=std_logic lab=B1}
C {lab_pin.sym} 140 -680 0 0 {name=l31 sig_type=std_logic lab=HI}
C {lab_pin.sym} 260 -700 0 0 {name=l32 sig_type=std_logic lab=loss_hi1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 200 -600 0 0 {name=xkeephi1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 140 -620 0 0 {name=l33 sig_type=std_logic lab=B1}
C {lab_pin.sym} 140 -580 0 0 {name=l34 sig_type=std_logic lab=hi_b}
C {lab_pin.sym} 260 -600 0 0 {name=l35 sig_type=std_logic lab=keep_hi1}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 -500 0 0 {name=xloss2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 -500 0 0 {name=l36 sig_type=std_logic lab=B2}
C {lab_pin.sym} 40 -500 0 0 {name=l37 sig_type=std_logic lab=loss2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -440 0 0 {name=xkeep2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 -440 0 0 {name=l38 sig_type=std_logic lab=B2}
C {lab_pin.sym} 40 -440 0 0 {name=l39 sig_type=std_logic lab=keep2}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 200 -500 0 0 {name=xlosshi2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 140 -520 0 0 {name=l40 sig_type=std_logic lab=B2}
C {lab_pin.sym} 140 -480 0 0 {name=l41 sig_type=std_logic lab=HI}
C {lab_pin.sym} 260 -500 0 0 {name=l42 sig_type=std_logic lab=loss_hi2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 200 -400 0 0 {name=xkeephi2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 140 -420 0 0 {name=l43 sig_type=std_logic lab=B2}
C {lab_pin.sym} 140 -380 0 0 {name=l44 sig_type=std_logic lab=hi_b}
C {lab_pin.sym} 260 -400 0 0 {name=l45 sig_type=std_logic lab=keep_hi2}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 -300 0 0 {name=xloss3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 -300 0 0 {name=l46 sig_type=std_logic lab=B3}
C {lab_pin.sym} 40 -300 0 0 {name=l47 sig_type=std_logic lab=loss3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -240 0 0 {name=xkeep3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 -240 0 0 {name=l48 sig_type=std_logic lab=B3}
C {lab_pin.sym} 40 -240 0 0 {name=l49 sig_type=std_logic lab=keep3}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 200 -300 0 0 {name=xlosshi3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 140 -320 0 0 {name=l50 sig_type=std_logic lab=B3}
C {lab_pin.sym} 140 -280 0 0 {name=l51 sig_type=std_logic lab=HI}
C {lab_pin.sym} 260 -300 0 0 {name=l52 sig_type=std_logic lab=loss_hi3}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 200 -200 0 0 {name=xkeephi3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 140 -220 0 0 {name=l53 sig_type=std_logic lab=B3}
C {lab_pin.sym} 140 -180 0 0 {name=l54 sig_type=std_logic lab=hi_b}
C {lab_pin.sym} 260 -200 0 0 {name=l55 sig_type=std_logic lab=keep_hi3}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 -100 0 0 {name=xloss4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 -100 0 0 {name=l56 sig_type=std_logic lab=B4}
C {lab_pin.sym} 40 -100 0 0 {name=l57 sig_type=std_logic lab=loss4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -40 0 0 {name=xkeep4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 -40 0 0 {name=l58 sig_type=std_logic lab=B4}
C {lab_pin.sym} 40 -40 0 0 {name=l59 sig_type=std_logic lab=keep4}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 200 -100 0 0 {name=xlosshi4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 140 -120 0 0 {name=l60 sig_type=std_logic lab=B4}
C {lab_pin.sym} 140 -80 0 0 {name=l61 sig_type=std_logic lab=HI}
C {lab_pin.sym} 260 -100 0 0 {name=l62 sig_type=std_logic lab=loss_hi4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 200 0 0 0 {name=xkeephi4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 140 -20 0 0 {name=l63 sig_type=std_logic lab=B4}
C {lab_pin.sym} 140 20 0 0 {name=l64 sig_type=std_logic lab=hi_b}
C {lab_pin.sym} 260 0 0 0 {name=l65 sig_type=std_logic lab=keep_hi4}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 100 0 0 {name=xloss5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 100 0 0 {name=l66 sig_type=std_logic lab=B5}
C {lab_pin.sym} 40 100 0 0 {name=l67 sig_type=std_logic lab=loss5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 160 0 0 {name=xkeep5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 160 0 0 {name=l68 sig_type=std_logic lab=B5}
C {lab_pin.sym} 40 160 0 0 {name=l69 sig_type=std_logic lab=keep5}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 200 100 0 0 {name=xlosshi5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 140 80 0 0 {name=l70 sig_type=std_logic lab=B5}
C {lab_pin.sym} 140 120 0 0 {name=l71 sig_type=std_logic lab=HI}
C {lab_pin.sym} 260 100 0 0 {name=l72 sig_type=std_logic lab=loss_hi5}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 200 200 0 0 {name=xkeephi5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 140 180 0 0 {name=l73 sig_type=std_logic lab=B5}
C {lab_pin.sym} 140 220 0 0 {name=l74 sig_type=std_logic lab=hi_b}
C {lab_pin.sym} 260 200 0 0 {name=l75 sig_type=std_logic lab=keep_hi5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 350 0 0 {name=xhib VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 350 0 0 {name=l76 sig_type=std_logic lab=HI}
C {lab_pin.sym} 40 350 0 0 {name=l77 sig_type=std_logic lab=hi_b}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 420 0 0 {name=xhigate VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 420 0 0 {name=l78 sig_type=std_logic lab=HI}
C {lab_pin.sym} 40 420 0 0 {name=l79 sig_type=std_logic lab=hi_gate}
T {Switch gates: slice 1 from B and its complement, slices 2 to 8 gated by HI} -100 -1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -900 0 0 {name=M1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -930 0 0 {name=l80 sig_type=std_logic lab=IN}
C {lab_pin.sym} 580 -900 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -870 0 0 {name=l82 sig_type=std_logic lab=main1_leg5}
C {lab_pin.sym} 620 -900 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -780 0 0 {name=M2 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -810 0 0 {name=l84 sig_type=std_logic lab=main1_leg5}
C {lab_pin.sym} 520 -780 0 0 {name=l85 sig_type=std_logic lab=loss5}
C {lab_pin.sym} 560 -750 0 0 {name=l86 sig_type=std_logic lab=LOSS}
C {lab_pin.sym} 560 -780 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -780 0 0 {name=M3 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -810 0 0 {name=l88 sig_type=std_logic lab=main1_leg5}
C {lab_pin.sym} 640 -780 0 0 {name=l89 sig_type=std_logic lab=keep5}
C {lab_pin.sym} 680 -750 0 0 {name=l90 sig_type=std_logic lab=KEEP}
C {lab_pin.sym} 680 -780 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 725 -1020 0 0 {name=M4 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 745 -1050 0 0 {name=l92 sig_type=std_logic lab=IN}
C {lab_pin.sym} 705 -1020 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 745 -990 0 0 {name=l94 sig_type=std_logic lab=main1_n4}
C {lab_pin.sym} 745 -1020 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -900 0 0 {name=M5 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -930 0 0 {name=l96 sig_type=std_logic lab=main1_n4}
C {lab_pin.sym} 830 -900 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 -870 0 0 {name=l98 sig_type=std_logic lab=main1_leg4}
C {lab_pin.sym} 870 -900 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 790 -780 0 0 {name=M6 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 810 -810 0 0 {name=l100 sig_type=std_logic lab=main1_leg4}
C {lab_pin.sym} 770 -780 0 0 {name=l101 sig_type=std_logic lab=loss4}
C {lab_pin.sym} 810 -750 0 0 {name=l102 sig_type=std_logic lab=LOSS}
C {lab_pin.sym} 810 -780 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 910 -780 0 0 {name=M7 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 930 -810 0 0 {name=l104 sig_type=std_logic lab=main1_leg4}
C {lab_pin.sym} 890 -780 0 0 {name=l105 sig_type=std_logic lab=keep4}
C {lab_pin.sym} 930 -750 0 0 {name=l106 sig_type=std_logic lab=KEEP}
C {lab_pin.sym} 930 -780 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 975 -1020 0 0 {name=M8 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 995 -1050 0 0 {name=l108 sig_type=std_logic lab=main1_n4}
C {lab_pin.sym} 955 -1020 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 995 -990 0 0 {name=l110 sig_type=std_logic lab=main1_n3}
C {lab_pin.sym} 995 -1020 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -900 0 0 {name=M9 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -930 0 0 {name=l112 sig_type=std_logic lab=main1_n3}
C {lab_pin.sym} 1080 -900 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -870 0 0 {name=l114 sig_type=std_logic lab=main1_leg3}
C {lab_pin.sym} 1120 -900 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -780 0 0 {name=M10 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -810 0 0 {name=l116 sig_type=std_logic lab=main1_leg3}
C {lab_pin.sym} 1020 -780 0 0 {name=l117 sig_type=std_logic lab=loss3}
C {lab_pin.sym} 1060 -750 0 0 {name=l118 sig_type=std_logic lab=LOSS}
C {lab_pin.sym} 1060 -780 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -780 0 0 {name=M11 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -810 0 0 {name=l120 sig_type=std_logic lab=main1_leg3}
C {lab_pin.sym} 1140 -780 0 0 {name=l121 sig_type=std_logic lab=keep3}
C {lab_pin.sym} 1180 -750 0 0 {name=l122 sig_type=std_logic lab=KEEP}
C {lab_pin.sym} 1180 -780 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1225 -1020 0 0 {name=M12 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1245 -1050 0 0 {name=l124 sig_type=std_logic lab=main1_n3}
C {lab_pin.sym} 1205 -1020 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1245 -990 0 0 {name=l126 sig_type=std_logic lab=main1_n2}
C {lab_pin.sym} 1245 -1020 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -900 0 0 {name=M13 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 -930 0 0 {name=l128 sig_type=std_logic lab=main1_n2}
C {lab_pin.sym} 1330 -900 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1370 -870 0 0 {name=l130 sig_type=std_logic lab=main1_leg2}
C {lab_pin.sym} 1370 -900 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1290 -780 0 0 {name=M14 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1310 -810 0 0 {name=l132 sig_type=std_logic lab=main1_leg2}
C {lab_pin.sym} 1270 -780 0 0 {name=l133 sig_type=std_logic lab=loss2}
C {lab_pin.sym} 1310 -750 0 0 {name=l134 sig_type=std_logic lab=LOSS}
C {lab_pin.sym} 1310 -780 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1410 -780 0 0 {name=M15 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1430 -810 0 0 {name=l136 sig_type=std_logic lab=main1_leg2}
C {lab_pin.sym} 1390 -780 0 0 {name=l137 sig_type=std_logic lab=keep2}
C {lab_pin.sym} 1430 -750 0 0 {name=l138 sig_type=std_logic lab=KEEP}
C {lab_pin.sym} 1430 -780 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1475 -1020 0 0 {name=M16 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1495 -1050 0 0 {name=l140 sig_type=std_logic lab=main1_n2}
C {lab_pin.sym} 1455 -1020 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1495 -990 0 0 {name=l142 sig_type=std_logic lab=main1_n1}
C {lab_pin.sym} 1495 -1020 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -900 0 0 {name=M17 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -930 0 0 {name=l144 sig_type=std_logic lab=main1_n1}
C {lab_pin.sym} 1580 -900 0 0 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -870 0 0 {name=l146 sig_type=std_logic lab=main1_leg1}
C {lab_pin.sym} 1620 -900 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -780 0 0 {name=M18 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -810 0 0 {name=l148 sig_type=std_logic lab=main1_leg1}
C {lab_pin.sym} 1520 -780 0 0 {name=l149 sig_type=std_logic lab=loss1}
C {lab_pin.sym} 1560 -750 0 0 {name=l150 sig_type=std_logic lab=LOSS}
C {lab_pin.sym} 1560 -780 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -780 0 0 {name=M19 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -810 0 0 {name=l152 sig_type=std_logic lab=main1_leg1}
C {lab_pin.sym} 1640 -780 0 0 {name=l153 sig_type=std_logic lab=keep1}
C {lab_pin.sym} 1680 -750 0 0 {name=l154 sig_type=std_logic lab=KEEP}
C {lab_pin.sym} 1680 -780 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1725 -1020 0 0 {name=M20 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1745 -1050 0 0 {name=l156 sig_type=std_logic lab=main1_n1}
C {lab_pin.sym} 1705 -1020 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1745 -990 0 0 {name=l158 sig_type=std_logic lab=main1_n0}
C {lab_pin.sym} 1745 -1020 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 -900 0 0 {name=M21 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 -930 0 0 {name=l160 sig_type=std_logic lab=main1_n0}
C {lab_pin.sym} 1830 -900 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1870 -870 0 0 {name=l162 sig_type=std_logic lab=main1_leg0}
C {lab_pin.sym} 1870 -900 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1790 -780 0 0 {name=M22 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1810 -810 0 0 {name=l164 sig_type=std_logic lab=main1_leg0}
C {lab_pin.sym} 1770 -780 0 0 {name=l165 sig_type=std_logic lab=loss0}
C {lab_pin.sym} 1810 -750 0 0 {name=l166 sig_type=std_logic lab=LOSS}
C {lab_pin.sym} 1810 -780 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1910 -780 0 0 {name=M23 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1930 -810 0 0 {name=l168 sig_type=std_logic lab=main1_leg0}
C {lab_pin.sym} 1890 -780 0 0 {name=l169 sig_type=std_logic lab=keep0}
C {lab_pin.sym} 1930 -750 0 0 {name=l170 sig_type=std_logic lab=KEEP}
C {lab_pin.sym} 1930 -780 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -900 0 0 {name=M24 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -930 0 0 {name=l172 sig_type=std_logic lab=main1_n0}
C {lab_pin.sym} 2080 -900 0 0 {name=l173 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -870 0 0 {name=l174 sig_type=std_logic lab=main1_term}
C {lab_pin.sym} 2120 -900 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -780 0 0 {name=M25 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -810 0 0 {name=l176 sig_type=std_logic lab=main1_term}
C {lab_pin.sym} 2080 -780 0 0 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -750 0 0 {name=l178 sig_type=std_logic lab=KEEP}
C {lab_pin.sym} 2120 -780 0 0 {name=l179 sig_type=std_logic lab=VSS}
T {Main ladder, slice 1 (always on)} 500 -1100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -500 0 0 {name=M26 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -530 0 0 {name=l180 sig_type=std_logic lab=IN}
C {lab_pin.sym} 580 -500 0 0 {name=l181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -470 0 0 {name=l182 sig_type=std_logic lab=main7_leg5}
C {lab_pin.sym} 620 -500 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -380 0 0 {name=M27 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -410 0 0 {name=l184 sig_type=std_logic lab=main7_leg5}
C {lab_pin.sym} 520 -380 0 0 {name=l185 sig_type=std_logic lab=loss_hi5}
C {lab_pin.sym} 560 -350 0 0 {name=l186 sig_type=std_logic lab=LOSS}
C {lab_pin.sym} 560 -380 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -380 0 0 {name=M28 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -410 0 0 {name=l188 sig_type=std_logic lab=main7_leg5}
C {lab_pin.sym} 640 -380 0 0 {name=l189 sig_type=std_logic lab=keep_hi5}
C {lab_pin.sym} 680 -350 0 0 {name=l190 sig_type=std_logic lab=KEEP}
C {lab_pin.sym} 680 -380 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 725 -620 0 0 {name=M29 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 745 -650 0 0 {name=l192 sig_type=std_logic lab=IN}
C {lab_pin.sym} 705 -620 0 0 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 745 -590 0 0 {name=l194 sig_type=std_logic lab=main7_n4}
C {lab_pin.sym} 745 -620 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -500 0 0 {name=M30 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -530 0 0 {name=l196 sig_type=std_logic lab=main7_n4}
C {lab_pin.sym} 830 -500 0 0 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 -470 0 0 {name=l198 sig_type=std_logic lab=main7_leg4}
C {lab_pin.sym} 870 -500 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 790 -380 0 0 {name=M31 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 810 -410 0 0 {name=l200 sig_type=std_logic lab=main7_leg4}
C {lab_pin.sym} 770 -380 0 0 {name=l201 sig_type=std_logic lab=loss_hi4}
C {lab_pin.sym} 810 -350 0 0 {name=l202 sig_type=std_logic lab=LOSS}
C {lab_pin.sym} 810 -380 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 910 -380 0 0 {name=M32 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 930 -410 0 0 {name=l204 sig_type=std_logic lab=main7_leg4}
C {lab_pin.sym} 890 -380 0 0 {name=l205 sig_type=std_logic lab=keep_hi4}
C {lab_pin.sym} 930 -350 0 0 {name=l206 sig_type=std_logic lab=KEEP}
C {lab_pin.sym} 930 -380 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 975 -620 0 0 {name=M33 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 995 -650 0 0 {name=l208 sig_type=std_logic lab=main7_n4}
C {lab_pin.sym} 955 -620 0 0 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 995 -590 0 0 {name=l210 sig_type=std_logic lab=main7_n3}
C {lab_pin.sym} 995 -620 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -500 0 0 {name=M34 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 0 {name=l212 sig_type=std_logic lab=main7_n3}
C {lab_pin.sym} 1080 -500 0 0 {name=l213 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -470 0 0 {name=l214 sig_type=std_logic lab=main7_leg3}
C {lab_pin.sym} 1120 -500 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -380 0 0 {name=M35 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -410 0 0 {name=l216 sig_type=std_logic lab=main7_leg3}
C {lab_pin.sym} 1020 -380 0 0 {name=l217 sig_type=std_logic lab=loss_hi3}
C {lab_pin.sym} 1060 -350 0 0 {name=l218 sig_type=std_logic lab=LOSS}
C {lab_pin.sym} 1060 -380 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -380 0 0 {name=M36 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -410 0 0 {name=l220 sig_type=std_logic lab=main7_leg3}
C {lab_pin.sym} 1140 -380 0 0 {name=l221 sig_type=std_logic lab=keep_hi3}
C {lab_pin.sym} 1180 -350 0 0 {name=l222 sig_type=std_logic lab=KEEP}
C {lab_pin.sym} 1180 -380 0 0 {name=l223 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1225 -620 0 0 {name=M37 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1245 -650 0 0 {name=l224 sig_type=std_logic lab=main7_n3}
C {lab_pin.sym} 1205 -620 0 0 {name=l225 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1245 -590 0 0 {name=l226 sig_type=std_logic lab=main7_n2}
C {lab_pin.sym} 1245 -620 0 0 {name=l227 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -500 0 0 {name=M38 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 -530 0 0 {name=l228 sig_type=std_logic lab=main7_n2}
C {lab_pin.sym} 1330 -500 0 0 {name=l229 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1370 -470 0 0 {name=l230 sig_type=std_logic lab=main7_leg2}
C {lab_pin.sym} 1370 -500 0 0 {name=l231 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1290 -380 0 0 {name=M39 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1310 -410 0 0 {name=l232 sig_type=std_logic lab=main7_leg2}
C {lab_pin.sym} 1270 -380 0 0 {name=l233 sig_type=std_logic lab=loss_hi2}
C {lab_pin.sym} 1310 -350 0 0 {name=l234 sig_type=std_logic lab=LOSS}
C {lab_pin.sym} 1310 -380 0 0 {name=l235 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1410 -380 0 0 {name=M40 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1430 -410 0 0 {name=l236 sig_type=std_logic lab=main7_leg2}
C {lab_pin.sym} 1390 -380 0 0 {name=l237 sig_type=std_logic lab=keep_hi2}
C {lab_pin.sym} 1430 -350 0 0 {name=l238 sig_type=std_logic lab=KEEP}
C {lab_pin.sym} 1430 -380 0 0 {name=l239 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1475 -620 0 0 {name=M41 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1495 -650 0 0 {name=l240 sig_type=std_logic lab=main7_n2}
C {lab_pin.sym} 1455 -620 0 0 {name=l241 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1495 -590 0 0 {name=l242 sig_type=std_logic lab=main7_n1}
C {lab_pin.sym} 1495 -620 0 0 {name=l243 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -500 0 0 {name=M42 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 0 {name=l244 sig_type=std_logic lab=main7_n1}
C {lab_pin.sym} 1580 -500 0 0 {name=l245 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -470 0 0 {name=l246 sig_type=std_logic lab=main7_leg1}
C {lab_pin.sym} 1620 -500 0 0 {name=l247 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -380 0 0 {name=M43 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -410 0 0 {name=l248 sig_type=std_logic lab=main7_leg1}
C {lab_pin.sym} 1520 -380 0 0 {name=l249 sig_type=std_logic lab=loss_hi1}
C {lab_pin.sym} 1560 -350 0 0 {name=l250 sig_type=std_logic lab=LOSS}
C {lab_pin.sym} 1560 -380 0 0 {name=l251 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -380 0 0 {name=M44 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -410 0 0 {name=l252 sig_type=std_logic lab=main7_leg1}
C {lab_pin.sym} 1640 -380 0 0 {name=l253 sig_type=std_logic lab=keep_hi1}
C {lab_pin.sym} 1680 -350 0 0 {name=l254 sig_type=std_logic lab=KEEP}
C {lab_pin.sym} 1680 -380 0 0 {name=l255 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1725 -620 0 0 {name=M45 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1745 -650 0 0 {name=l256 sig_type=std_logic lab=main7_n1}
C {lab_pin.sym} 1705 -620 0 0 {name=l257 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1745 -590 0 0 {name=l258 sig_type=std_logic lab=main7_n0}
C {lab_pin.sym} 1745 -620 0 0 {name=l259 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 -500 0 0 {name=M46 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 -530 0 0 {name=l260 sig_type=std_logic lab=main7_n0}
C {lab_pin.sym} 1830 -500 0 0 {name=l261 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1870 -470 0 0 {name=l262 sig_type=std_logic lab=main7_leg0}
C {lab_pin.sym} 1870 -500 0 0 {name=l263 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1790 -380 0 0 {name=M47 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1810 -410 0 0 {name=l264 sig_type=std_logic lab=main7_leg0}
C {lab_pin.sym} 1770 -380 0 0 {name=l265 sig_type=std_logic lab=loss_hi0}
C {lab_pin.sym} 1810 -350 0 0 {name=l266 sig_type=std_logic lab=LOSS}
C {lab_pin.sym} 1810 -380 0 0 {name=l267 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1910 -380 0 0 {name=M48 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1930 -410 0 0 {name=l268 sig_type=std_logic lab=main7_leg0}
C {lab_pin.sym} 1890 -380 0 0 {name=l269 sig_type=std_logic lab=keep_hi0}
C {lab_pin.sym} 1930 -350 0 0 {name=l270 sig_type=std_logic lab=KEEP}
C {lab_pin.sym} 1930 -380 0 0 {name=l271 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -500 0 0 {name=M49 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -530 0 0 {name=l272 sig_type=std_logic lab=main7_n0}
C {lab_pin.sym} 2080 -500 0 0 {name=l273 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -470 0 0 {name=l274 sig_type=std_logic lab=main7_term}
C {lab_pin.sym} 2120 -500 0 0 {name=l275 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -380 0 0 {name=M50 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -410 0 0 {name=l276 sig_type=std_logic lab=main7_term}
C {lab_pin.sym} 2080 -380 0 0 {name=l277 sig_type=std_logic lab=hi_gate}
C {lab_pin.sym} 2120 -350 0 0 {name=l278 sig_type=std_logic lab=KEEP}
C {lab_pin.sym} 2120 -380 0 0 {name=l279 sig_type=std_logic lab=VSS}
T {Main ladder, slices 2 to 8 as 7-finger units (on with HI)} 500 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M51 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l280 sig_type=std_logic lab=replica_in}
C {lab_pin.sym} 580 0 0 0 {name=l281 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l282 sig_type=std_logic lab=rep1_leg5}
C {lab_pin.sym} 620 0 0 0 {name=l283 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 120 0 0 {name=M52 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 90 0 0 {name=l284 sig_type=std_logic lab=rep1_leg5}
C {lab_pin.sym} 520 120 0 0 {name=l285 sig_type=std_logic lab=loss5}
C {lab_pin.sym} 560 150 0 0 {name=l286 sig_type=std_logic lab=REPLICA_LOSS}
C {lab_pin.sym} 560 120 0 0 {name=l287 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 120 0 0 {name=M53 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 90 0 0 {name=l288 sig_type=std_logic lab=rep1_leg5}
C {lab_pin.sym} 640 120 0 0 {name=l289 sig_type=std_logic lab=keep5}
C {lab_pin.sym} 680 150 0 0 {name=l290 sig_type=std_logic lab=LOSS}
C {lab_pin.sym} 680 120 0 0 {name=l291 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 725 -120 0 0 {name=M54 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 745 -150 0 0 {name=l292 sig_type=std_logic lab=replica_in}
C {lab_pin.sym} 705 -120 0 0 {name=l293 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 745 -90 0 0 {name=l294 sig_type=std_logic lab=rep1_n4}
C {lab_pin.sym} 745 -120 0 0 {name=l295 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 0 0 0 {name=M55 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -30 0 0 {name=l296 sig_type=std_logic lab=rep1_n4}
C {lab_pin.sym} 830 0 0 0 {name=l297 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 30 0 0 {name=l298 sig_type=std_logic lab=rep1_leg4}
C {lab_pin.sym} 870 0 0 0 {name=l299 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 790 120 0 0 {name=M56 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 810 90 0 0 {name=l300 sig_type=std_logic lab=rep1_leg4}
C {lab_pin.sym} 770 120 0 0 {name=l301 sig_type=std_logic lab=loss4}
C {lab_pin.sym} 810 150 0 0 {name=l302 sig_type=std_logic lab=REPLICA_LOSS}
C {lab_pin.sym} 810 120 0 0 {name=l303 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 910 120 0 0 {name=M57 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 930 90 0 0 {name=l304 sig_type=std_logic lab=rep1_leg4}
C {lab_pin.sym} 890 120 0 0 {name=l305 sig_type=std_logic lab=keep4}
C {lab_pin.sym} 930 150 0 0 {name=l306 sig_type=std_logic lab=LOSS}
C {lab_pin.sym} 930 120 0 0 {name=l307 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 975 -120 0 0 {name=M58 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 995 -150 0 0 {name=l308 sig_type=std_logic lab=rep1_n4}
C {lab_pin.sym} 955 -120 0 0 {name=l309 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 995 -90 0 0 {name=l310 sig_type=std_logic lab=rep1_n3}
C {lab_pin.sym} 995 -120 0 0 {name=l311 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M59 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l312 sig_type=std_logic lab=rep1_n3}
C {lab_pin.sym} 1080 0 0 0 {name=l313 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 30 0 0 {name=l314 sig_type=std_logic lab=rep1_leg3}
C {lab_pin.sym} 1120 0 0 0 {name=l315 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 120 0 0 {name=M60 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 90 0 0 {name=l316 sig_type=std_logic lab=rep1_leg3}
C {lab_pin.sym} 1020 120 0 0 {name=l317 sig_type=std_logic lab=loss3}
C {lab_pin.sym} 1060 150 0 0 {name=l318 sig_type=std_logic lab=REPLICA_LOSS}
C {lab_pin.sym} 1060 120 0 0 {name=l319 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 120 0 0 {name=M61 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 90 0 0 {name=l320 sig_type=std_logic lab=rep1_leg3}
C {lab_pin.sym} 1140 120 0 0 {name=l321 sig_type=std_logic lab=keep3}
C {lab_pin.sym} 1180 150 0 0 {name=l322 sig_type=std_logic lab=LOSS}
C {lab_pin.sym} 1180 120 0 0 {name=l323 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1225 -120 0 0 {name=M62 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1245 -150 0 0 {name=l324 sig_type=std_logic lab=rep1_n3}
C {lab_pin.sym} 1205 -120 0 0 {name=l325 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1245 -90 0 0 {name=l326 sig_type=std_logic lab=rep1_n2}
C {lab_pin.sym} 1245 -120 0 0 {name=l327 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 0 0 0 {name=M63 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 -30 0 0 {name=l328 sig_type=std_logic lab=rep1_n2}
C {lab_pin.sym} 1330 0 0 0 {name=l329 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1370 30 0 0 {name=l330 sig_type=std_logic lab=rep1_leg2}
C {lab_pin.sym} 1370 0 0 0 {name=l331 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1290 120 0 0 {name=M64 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1310 90 0 0 {name=l332 sig_type=std_logic lab=rep1_leg2}
C {lab_pin.sym} 1270 120 0 0 {name=l333 sig_type=std_logic lab=loss2}
C {lab_pin.sym} 1310 150 0 0 {name=l334 sig_type=std_logic lab=REPLICA_LOSS}
C {lab_pin.sym} 1310 120 0 0 {name=l335 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1410 120 0 0 {name=M65 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1430 90 0 0 {name=l336 sig_type=std_logic lab=rep1_leg2}
C {lab_pin.sym} 1390 120 0 0 {name=l337 sig_type=std_logic lab=keep2}
C {lab_pin.sym} 1430 150 0 0 {name=l338 sig_type=std_logic lab=LOSS}
C {lab_pin.sym} 1430 120 0 0 {name=l339 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1475 -120 0 0 {name=M66 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1495 -150 0 0 {name=l340 sig_type=std_logic lab=rep1_n2}
C {lab_pin.sym} 1455 -120 0 0 {name=l341 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1495 -90 0 0 {name=l342 sig_type=std_logic lab=rep1_n1}
C {lab_pin.sym} 1495 -120 0 0 {name=l343 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M67 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l344 sig_type=std_logic lab=rep1_n1}
C {lab_pin.sym} 1580 0 0 0 {name=l345 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 30 0 0 {name=l346 sig_type=std_logic lab=rep1_leg1}
C {lab_pin.sym} 1620 0 0 0 {name=l347 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 120 0 0 {name=M68 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 90 0 0 {name=l348 sig_type=std_logic lab=rep1_leg1}
C {lab_pin.sym} 1520 120 0 0 {name=l349 sig_type=std_logic lab=loss1}
C {lab_pin.sym} 1560 150 0 0 {name=l350 sig_type=std_logic lab=REPLICA_LOSS}
C {lab_pin.sym} 1560 120 0 0 {name=l351 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 120 0 0 {name=M69 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 90 0 0 {name=l352 sig_type=std_logic lab=rep1_leg1}
C {lab_pin.sym} 1640 120 0 0 {name=l353 sig_type=std_logic lab=keep1}
C {lab_pin.sym} 1680 150 0 0 {name=l354 sig_type=std_logic lab=LOSS}
C {lab_pin.sym} 1680 120 0 0 {name=l355 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1725 -120 0 0 {name=M70 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1745 -150 0 0 {name=l356 sig_type=std_logic lab=rep1_n1}
C {lab_pin.sym} 1705 -120 0 0 {name=l357 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1745 -90 0 0 {name=l358 sig_type=std_logic lab=rep1_n0}
C {lab_pin.sym} 1745 -120 0 0 {name=l359 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 0 0 0 {name=M71 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 -30 0 0 {name=l360 sig_type=std_logic lab=rep1_n0}
C {lab_pin.sym} 1830 0 0 0 {name=l361 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1870 30 0 0 {name=l362 sig_type=std_logic lab=rep1_leg0}
C {lab_pin.sym} 1870 0 0 0 {name=l363 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1790 120 0 0 {name=M72 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1810 90 0 0 {name=l364 sig_type=std_logic lab=rep1_leg0}
C {lab_pin.sym} 1770 120 0 0 {name=l365 sig_type=std_logic lab=loss0}
C {lab_pin.sym} 1810 150 0 0 {name=l366 sig_type=std_logic lab=REPLICA_LOSS}
C {lab_pin.sym} 1810 120 0 0 {name=l367 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1910 120 0 0 {name=M73 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1930 90 0 0 {name=l368 sig_type=std_logic lab=rep1_leg0}
C {lab_pin.sym} 1890 120 0 0 {name=l369 sig_type=std_logic lab=keep0}
C {lab_pin.sym} 1930 150 0 0 {name=l370 sig_type=std_logic lab=LOSS}
C {lab_pin.sym} 1930 120 0 0 {name=l371 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M74 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l372 sig_type=std_logic lab=rep1_n0}
C {lab_pin.sym} 2080 0 0 0 {name=l373 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 30 0 0 {name=l374 sig_type=std_logic lab=rep1_term}
C {lab_pin.sym} 2120 0 0 0 {name=l375 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 120 0 0 {name=M75 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 90 0 0 {name=l376 sig_type=std_logic lab=rep1_term}
C {lab_pin.sym} 2080 120 0 0 {name=l377 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 150 0 0 {name=l378 sig_type=std_logic lab=LOSS}
C {lab_pin.sym} 2120 120 0 0 {name=l379 sig_type=std_logic lab=VSS}
T {Replica ladder, slice 1} 500 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M76 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l380 sig_type=std_logic lab=replica_in}
C {lab_pin.sym} 580 400 0 0 {name=l381 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 430 0 0 {name=l382 sig_type=std_logic lab=rep7_leg5}
C {lab_pin.sym} 620 400 0 0 {name=l383 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 520 0 0 {name=M77 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 490 0 0 {name=l384 sig_type=std_logic lab=rep7_leg5}
C {lab_pin.sym} 520 520 0 0 {name=l385 sig_type=std_logic lab=loss_hi5}
C {lab_pin.sym} 560 550 0 0 {name=l386 sig_type=std_logic lab=REPLICA_LOSS}
C {lab_pin.sym} 560 520 0 0 {name=l387 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 520 0 0 {name=M78 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 490 0 0 {name=l388 sig_type=std_logic lab=rep7_leg5}
C {lab_pin.sym} 640 520 0 0 {name=l389 sig_type=std_logic lab=keep_hi5}
C {lab_pin.sym} 680 550 0 0 {name=l390 sig_type=std_logic lab=LOSS}
C {lab_pin.sym} 680 520 0 0 {name=l391 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 725 280 0 0 {name=M79 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 745 250 0 0 {name=l392 sig_type=std_logic lab=replica_in}
C {lab_pin.sym} 705 280 0 0 {name=l393 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 745 310 0 0 {name=l394 sig_type=std_logic lab=rep7_n4}
C {lab_pin.sym} 745 280 0 0 {name=l395 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 400 0 0 {name=M80 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 370 0 0 {name=l396 sig_type=std_logic lab=rep7_n4}
C {lab_pin.sym} 830 400 0 0 {name=l397 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 430 0 0 {name=l398 sig_type=std_logic lab=rep7_leg4}
C {lab_pin.sym} 870 400 0 0 {name=l399 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 790 520 0 0 {name=M81 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 810 490 0 0 {name=l400 sig_type=std_logic lab=rep7_leg4}
C {lab_pin.sym} 770 520 0 0 {name=l401 sig_type=std_logic lab=loss_hi4}
C {lab_pin.sym} 810 550 0 0 {name=l402 sig_type=std_logic lab=REPLICA_LOSS}
C {lab_pin.sym} 810 520 0 0 {name=l403 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 910 520 0 0 {name=M82 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 930 490 0 0 {name=l404 sig_type=std_logic lab=rep7_leg4}
C {lab_pin.sym} 890 520 0 0 {name=l405 sig_type=std_logic lab=keep_hi4}
C {lab_pin.sym} 930 550 0 0 {name=l406 sig_type=std_logic lab=LOSS}
C {lab_pin.sym} 930 520 0 0 {name=l407 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 975 280 0 0 {name=M83 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 995 250 0 0 {name=l408 sig_type=std_logic lab=rep7_n4}
C {lab_pin.sym} 955 280 0 0 {name=l409 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 995 310 0 0 {name=l410 sig_type=std_logic lab=rep7_n3}
C {lab_pin.sym} 995 280 0 0 {name=l411 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=M84 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l412 sig_type=std_logic lab=rep7_n3}
C {lab_pin.sym} 1080 400 0 0 {name=l413 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 430 0 0 {name=l414 sig_type=std_logic lab=rep7_leg3}
C {lab_pin.sym} 1120 400 0 0 {name=l415 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=M85 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l416 sig_type=std_logic lab=rep7_leg3}
C {lab_pin.sym} 1020 520 0 0 {name=l417 sig_type=std_logic lab=loss_hi3}
C {lab_pin.sym} 1060 550 0 0 {name=l418 sig_type=std_logic lab=REPLICA_LOSS}
C {lab_pin.sym} 1060 520 0 0 {name=l419 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 520 0 0 {name=M86 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 490 0 0 {name=l420 sig_type=std_logic lab=rep7_leg3}
C {lab_pin.sym} 1140 520 0 0 {name=l421 sig_type=std_logic lab=keep_hi3}
C {lab_pin.sym} 1180 550 0 0 {name=l422 sig_type=std_logic lab=LOSS}
C {lab_pin.sym} 1180 520 0 0 {name=l423 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1225 280 0 0 {name=M87 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1245 250 0 0 {name=l424 sig_type=std_logic lab=rep7_n3}
C {lab_pin.sym} 1205 280 0 0 {name=l425 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1245 310 0 0 {name=l426 sig_type=std_logic lab=rep7_n2}
C {lab_pin.sym} 1245 280 0 0 {name=l427 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 400 0 0 {name=M88 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 370 0 0 {name=l428 sig_type=std_logic lab=rep7_n2}
C {lab_pin.sym} 1330 400 0 0 {name=l429 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1370 430 0 0 {name=l430 sig_type=std_logic lab=rep7_leg2}
C {lab_pin.sym} 1370 400 0 0 {name=l431 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1290 520 0 0 {name=M89 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1310 490 0 0 {name=l432 sig_type=std_logic lab=rep7_leg2}
C {lab_pin.sym} 1270 520 0 0 {name=l433 sig_type=std_logic lab=loss_hi2}
C {lab_pin.sym} 1310 550 0 0 {name=l434 sig_type=std_logic lab=REPLICA_LOSS}
C {lab_pin.sym} 1310 520 0 0 {name=l435 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1410 520 0 0 {name=M90 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1430 490 0 0 {name=l436 sig_type=std_logic lab=rep7_leg2}
C {lab_pin.sym} 1390 520 0 0 {name=l437 sig_type=std_logic lab=keep_hi2}
C {lab_pin.sym} 1430 550 0 0 {name=l438 sig_type=std_logic lab=LOSS}
C {lab_pin.sym} 1430 520 0 0 {name=l439 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1475 280 0 0 {name=M91 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1495 250 0 0 {name=l440 sig_type=std_logic lab=rep7_n2}
C {lab_pin.sym} 1455 280 0 0 {name=l441 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1495 310 0 0 {name=l442 sig_type=std_logic lab=rep7_n1}
C {lab_pin.sym} 1495 280 0 0 {name=l443 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M92 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l444 sig_type=std_logic lab=rep7_n1}
C {lab_pin.sym} 1580 400 0 0 {name=l445 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 430 0 0 {name=l446 sig_type=std_logic lab=rep7_leg1}
C {lab_pin.sym} 1620 400 0 0 {name=l447 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 520 0 0 {name=M93 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 490 0 0 {name=l448 sig_type=std_logic lab=rep7_leg1}
C {lab_pin.sym} 1520 520 0 0 {name=l449 sig_type=std_logic lab=loss_hi1}
C {lab_pin.sym} 1560 550 0 0 {name=l450 sig_type=std_logic lab=REPLICA_LOSS}
C {lab_pin.sym} 1560 520 0 0 {name=l451 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 520 0 0 {name=M94 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 490 0 0 {name=l452 sig_type=std_logic lab=rep7_leg1}
C {lab_pin.sym} 1640 520 0 0 {name=l453 sig_type=std_logic lab=keep_hi1}
C {lab_pin.sym} 1680 550 0 0 {name=l454 sig_type=std_logic lab=LOSS}
C {lab_pin.sym} 1680 520 0 0 {name=l455 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1725 280 0 0 {name=M95 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1745 250 0 0 {name=l456 sig_type=std_logic lab=rep7_n1}
C {lab_pin.sym} 1705 280 0 0 {name=l457 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1745 310 0 0 {name=l458 sig_type=std_logic lab=rep7_n0}
C {lab_pin.sym} 1745 280 0 0 {name=l459 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 400 0 0 {name=M96 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 370 0 0 {name=l460 sig_type=std_logic lab=rep7_n0}
C {lab_pin.sym} 1830 400 0 0 {name=l461 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1870 430 0 0 {name=l462 sig_type=std_logic lab=rep7_leg0}
C {lab_pin.sym} 1870 400 0 0 {name=l463 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1790 520 0 0 {name=M97 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1810 490 0 0 {name=l464 sig_type=std_logic lab=rep7_leg0}
C {lab_pin.sym} 1770 520 0 0 {name=l465 sig_type=std_logic lab=loss_hi0}
C {lab_pin.sym} 1810 550 0 0 {name=l466 sig_type=std_logic lab=REPLICA_LOSS}
C {lab_pin.sym} 1810 520 0 0 {name=l467 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1910 520 0 0 {name=M98 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1930 490 0 0 {name=l468 sig_type=std_logic lab=rep7_leg0}
C {lab_pin.sym} 1890 520 0 0 {name=l469 sig_type=std_logic lab=keep_hi0}
C {lab_pin.sym} 1930 550 0 0 {name=l470 sig_type=std_logic lab=LOSS}
C {lab_pin.sym} 1930 520 0 0 {name=l471 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=M99 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l472 sig_type=std_logic lab=rep7_n0}
C {lab_pin.sym} 2080 400 0 0 {name=l473 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 430 0 0 {name=l474 sig_type=std_logic lab=rep7_term}
C {lab_pin.sym} 2120 400 0 0 {name=l475 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=M100 l=0.3u w=2.1u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 0 {name=l476 sig_type=std_logic lab=rep7_term}
C {lab_pin.sym} 2080 520 0 0 {name=l477 sig_type=std_logic lab=hi_gate}
C {lab_pin.sym} 2120 550 0 0 {name=l478 sig_type=std_logic lab=LOSS}
C {lab_pin.sym} 2120 520 0 0 {name=l479 sig_type=std_logic lab=VSS}
T {Replica ladder, slices 2 to 8} 500 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=M101 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l480 sig_type=std_logic lab=feed_mid}
C {lab_pin.sym} 580 800 0 0 {name=l481 sig_type=std_logic lab=PB}
C {lab_pin.sym} 620 770 0 0 {name=l482 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 800 0 0 {name=l483 sig_type=std_logic lab=VDD}
T {J = 8 I_U: 8 fingers of the PB reference (4u/2u each), so 4.4 uA low and 35.2 uA high} 640 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 950 0 0 {name=M102 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 980 0 0 {name=l484 sig_type=std_logic lab=replica_in}
C {lab_pin.sym} 580 950 0 0 {name=l485 sig_type=std_logic lab=PC}
C {lab_pin.sym} 620 920 0 0 {name=l486 sig_type=std_logic lab=feed_mid}
C {lab_pin.sym} 620 950 0 0 {name=l487 sig_type=std_logic lab=VDD}
T {cascode, 8 fingers of the PC reference (4u/0.5u each)} 640 910 0 0 0.2 0.2 {}
