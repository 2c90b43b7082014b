v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=PREPARE}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=RUN}
C {opin.sym} -400 -400 0 0 {name=p6 lab=P1}
C {opin.sym} -400 -360 0 0 {name=p7 lab=P1A}
C {opin.sym} -400 -320 0 0 {name=p8 lab=P2}
C {opin.sym} -400 -280 0 0 {name=p9 lab=P2A}
C {opin.sym} -400 -240 0 0 {name=p10 lab=JOIN}
T {Phase generator: non-overlapping P1 (CLK high) and P2 (CLK low) with advanced P1A, P2A} -400 -900 0 0 0.4 0.4 {}
T {Each phase ends its advanced output at once and its main output one RC delay later. A second RC delay on the main output holds the other phase off.} -400 -850 0 0 0.25 0.25 {}
T {Delays come from rppd and cap_cmim, so they follow R and C and hardly the supply. nMOS are at minimum length because in this kit a longer nMOS leaks more when off.} -400 -820 0 0 0.25 0.25 {}
T {PREPARE low blocks CLK at the first gate of both phases} 0 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPPREPARE l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l1001 sig_type=std_logic lab=prepare_b}
C {lab_pin.sym} -20 -600 0 0 {name=l1002 sig_type=std_logic lab=PREPARE}
C {lab_pin.sym} 20 -630 0 1 {name=l1003 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -600 0 1 {name=l1004 sig_type=std_logic lab=VDD}
T {long pMOS, static input} -60 -675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -480 0 0 {name=MNPREPARE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l1005 sig_type=std_logic lab=prepare_b}
C {lab_pin.sym} -20 -480 0 0 {name=l1006 sig_type=std_logic lab=PREPARE}
C {lab_pin.sym} 20 -450 0 1 {name=l1007 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -480 0 1 {name=l1008 sig_type=std_logic lab=VSS}
T {minimum, static in a run} -60 -435 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MPREQUEST20 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -570 0 1 {name=l1009 sig_type=std_logic lab=request2_stack0}
C {lab_pin.sym} 280 -600 0 0 {name=l1010 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 320 -630 0 1 {name=l1011 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -600 0 1 {name=l1012 sig_type=std_logic lab=VDD}
T {series pair, only has to beat the hold delay} 240 -675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=MPREQUEST21 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -470 0 1 {name=l1013 sig_type=std_logic lab=request2}
C {lab_pin.sym} 280 -500 0 0 {name=l1014 sig_type=std_logic lab=prepare_b}
C {lab_pin.sym} 320 -530 0 1 {name=l1015 sig_type=std_logic lab=request2_stack0}
C {lab_pin.sym} 320 -500 0 1 {name=l1016 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -380 0 0 {name=MNREQUEST20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -410 0 1 {name=l1017 sig_type=std_logic lab=request2}
C {lab_pin.sym} 280 -380 0 0 {name=l1018 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 320 -350 0 1 {name=l1019 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -380 0 1 {name=l1020 sig_type=std_logic lab=VSS}
T {small, drives one gate} 240 -335 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -380 0 0 {name=MNREQUEST21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -410 0 1 {name=l1021 sig_type=std_logic lab=request2}
C {lab_pin.sym} 440 -380 0 0 {name=l1022 sig_type=std_logic lab=prepare_b}
C {lab_pin.sym} 480 -350 0 1 {name=l1023 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -380 0 1 {name=l1024 sig_type=std_logic lab=VSS}
T {Phase 1} 0 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPSTART10 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l1025 sig_type=std_logic lab=start1_b}
C {lab_pin.sym} -20 -200 0 0 {name=l1026 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -230 0 1 {name=l1027 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l1028 sig_type=std_logic lab=VDD}
T {drives the delay RC, 2u keeps its resistance small against R} -60 -275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -200 0 0 {name=MPSTART11 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -170 0 1 {name=l1029 sig_type=std_logic lab=start1_b}
C {lab_pin.sym} 140 -200 0 0 {name=l1030 sig_type=std_logic lab=PREPARE}
C {lab_pin.sym} 180 -230 0 1 {name=l1031 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -200 0 1 {name=l1032 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -200 0 0 {name=MPSTART12 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -170 0 1 {name=l1033 sig_type=std_logic lab=start1_b}
C {lab_pin.sym} 300 -200 0 0 {name=l1034 sig_type=std_logic lab=clear2}
C {lab_pin.sym} 340 -230 0 1 {name=l1035 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -200 0 1 {name=l1036 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=MNSTART10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l1037 sig_type=std_logic lab=start1_b}
C {lab_pin.sym} -20 -80 0 0 {name=l1038 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -50 0 1 {name=l1039 sig_type=std_logic lab=start1_stack0}
C {lab_pin.sym} 20 -80 0 1 {name=l1040 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MNSTART11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l1041 sig_type=std_logic lab=start1_stack0}
C {lab_pin.sym} -20 20 0 0 {name=l1042 sig_type=std_logic lab=PREPARE}
C {lab_pin.sym} 20 50 0 1 {name=l1043 sig_type=std_logic lab=start1_stack1}
C {lab_pin.sym} 20 20 0 1 {name=l1044 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MNSTART12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l1045 sig_type=std_logic lab=start1_stack1}
C {lab_pin.sym} -20 120 0 0 {name=l1046 sig_type=std_logic lab=clear2}
C {lab_pin.sym} 20 150 0 1 {name=l1047 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l1048 sig_type=std_logic lab=VSS}
T {stack of three, starts both outputs within 0.1 ns} -60 165 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=RD1 w=0.5u l=64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l1049 sig_type=std_logic lab=start1_b}
C {lab_pin.sym} 600 -170 0 1 {name=l1050 sig_type=std_logic lab=ramp1}
T {33 kOhm, with 150 fF about 5 ns to the trip point} 540 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 -200 0 0 {name=CD1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -230 0 0 {name=l1051 sig_type=std_logic lab=ramp1}
C {lab_pin.sym} 800 -170 0 1 {name=l1052 sig_type=std_logic lab=VSS}
T {150 fF, end delay} 740 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MPRAMP1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -170 0 1 {name=l1053 sig_type=std_logic lab=late1}
C {lab_pin.sym} 980 -200 0 0 {name=l1054 sig_type=std_logic lab=ramp1}
C {lab_pin.sym} 1020 -230 0 1 {name=l1055 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -200 0 1 {name=l1056 sig_type=std_logic lab=VDD}
T {sets the trip point with the nMOS} 940 -275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -80 0 0 {name=MNRAMP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -110 0 1 {name=l1057 sig_type=std_logic lab=late1}
C {lab_pin.sym} 980 -80 0 0 {name=l1058 sig_type=std_logic lab=ramp1}
C {lab_pin.sym} 1020 -50 0 1 {name=l1059 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -80 0 1 {name=l1060 sig_type=std_logic lab=VSS}
T {small, trip point at 0.5 VDD in every corner} 940 -35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MPLATE1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 1 {name=l1061 sig_type=std_logic lab=late1_b}
C {lab_pin.sym} 1180 -200 0 0 {name=l1062 sig_type=std_logic lab=late1}
C {lab_pin.sym} 1220 -230 0 1 {name=l1063 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -200 0 1 {name=l1064 sig_type=std_logic lab=VDD}
T {ends the phase, drives the main output gates} 1140 -275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -80 0 0 {name=MNLATE1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -110 0 1 {name=l1065 sig_type=std_logic lab=late1_b}
C {lab_pin.sym} 1180 -80 0 0 {name=l1066 sig_type=std_logic lab=late1}
C {lab_pin.sym} 1220 -50 0 1 {name=l1067 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -80 0 1 {name=l1068 sig_type=std_logic lab=VSS}
T {minimum, it only ends the phase through the pMOS} 1140 -35 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 -200 0 0 {name=RH1 w=0.5u l=64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -230 0 0 {name=l1069 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1400 -170 0 1 {name=l1070 sig_type=std_logic lab=hold1}
T {33 kOhm, about 5 ns of non-overlap with 150 fF} 1340 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -200 0 0 {name=CH1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 0 {name=l1071 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 1600 -170 0 1 {name=l1072 sig_type=std_logic lab=VSS}
T {150 fF, hold delay} 1540 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 150 0 0 {name=MPHOLD1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 180 0 1 {name=l1073 sig_type=std_logic lab=clear1}
C {lab_pin.sym} 1580 150 0 0 {name=l1074 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 1620 120 0 1 {name=l1075 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 150 0 1 {name=l1076 sig_type=std_logic lab=VDD}
T {sets the trip point with the nMOS} 1540 75 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 270 0 0 {name=MNHOLD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 240 0 1 {name=l1077 sig_type=std_logic lab=clear1}
C {lab_pin.sym} 1580 270 0 0 {name=l1078 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 1620 300 0 1 {name=l1079 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 270 0 1 {name=l1080 sig_type=std_logic lab=VSS}
T {small, trip point at 0.5 VDD in every corner} 1540 315 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -200 0 0 {name=MPADVANCE1 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -170 0 1 {name=l1081 sig_type=std_logic lab=P1A}
C {lab_pin.sym} 1880 -200 0 0 {name=l1082 sig_type=std_logic lab=start1_b}
C {lab_pin.sym} 1920 -230 0 1 {name=l1083 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 -200 0 1 {name=l1084 sig_type=std_logic lab=VDD}
T {80 fF in under 1 ns at ss_cold, 0.3u for leakage} 1840 -275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -80 0 0 {name=MNADVANCE1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -110 0 1 {name=l1085 sig_type=std_logic lab=P1A}
C {lab_pin.sym} 1880 -80 0 0 {name=l1086 sig_type=std_logic lab=start1_b}
C {lab_pin.sym} 1920 -50 0 1 {name=l1087 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -80 0 1 {name=l1088 sig_type=std_logic lab=VSS}
T {80 fF in 0.3 ns} 1840 -35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -200 0 0 {name=MPMAIN10 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -170 0 1 {name=l1089 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2180 -200 0 0 {name=l1090 sig_type=std_logic lab=start1_b}
C {lab_pin.sym} 2220 -230 0 1 {name=l1091 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 -200 0 1 {name=l1092 sig_type=std_logic lab=VDD}
T {200 fF in under 1 ns at ss_cold, 0.3u for leakage} 2140 -275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -200 0 0 {name=MPMAIN11 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -170 0 1 {name=l1093 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2340 -200 0 0 {name=l1094 sig_type=std_logic lab=late1_b}
C {lab_pin.sym} 2380 -230 0 1 {name=l1095 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -200 0 1 {name=l1096 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -80 0 0 {name=MNMAIN10 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -110 0 1 {name=l1097 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2180 -80 0 0 {name=l1098 sig_type=std_logic lab=start1_b}
C {lab_pin.sym} 2220 -50 0 1 {name=l1099 sig_type=std_logic lab=main1_stack0}
C {lab_pin.sym} 2220 -80 0 1 {name=l1100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 20 0 0 {name=MNMAIN11 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -10 0 1 {name=l1101 sig_type=std_logic lab=main1_stack0}
C {lab_pin.sym} 2180 20 0 0 {name=l1102 sig_type=std_logic lab=late1_b}
C {lab_pin.sym} 2220 50 0 1 {name=l1103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 20 0 1 {name=l1104 sig_type=std_logic lab=VSS}
T {stacked pair, 200 fF in 0.5 ns} 2140 65 0 0 0.15 0.15 {}
T {Phase 2} 0 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPSTART20 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l1105 sig_type=std_logic lab=start2_b}
C {lab_pin.sym} -20 900 0 0 {name=l1106 sig_type=std_logic lab=request2}
C {lab_pin.sym} 20 870 0 1 {name=l1107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 900 0 1 {name=l1108 sig_type=std_logic lab=VDD}
T {drives the delay RC, 2u keeps its resistance small against R} -60 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 900 0 0 {name=MPSTART21 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 930 0 1 {name=l1109 sig_type=std_logic lab=start2_b}
C {lab_pin.sym} 140 900 0 0 {name=l1110 sig_type=std_logic lab=clear1}
C {lab_pin.sym} 180 870 0 1 {name=l1111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 900 0 1 {name=l1112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1020 0 0 {name=MNSTART20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l1113 sig_type=std_logic lab=start2_b}
C {lab_pin.sym} -20 1020 0 0 {name=l1114 sig_type=std_logic lab=request2}
C {lab_pin.sym} 20 1050 0 1 {name=l1115 sig_type=std_logic lab=start2_stack0}
C {lab_pin.sym} 20 1020 0 1 {name=l1116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MNSTART21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l1117 sig_type=std_logic lab=start2_stack0}
C {lab_pin.sym} -20 1120 0 0 {name=l1118 sig_type=std_logic lab=clear1}
C {lab_pin.sym} 20 1150 0 1 {name=l1119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1120 0 1 {name=l1120 sig_type=std_logic lab=VSS}
T {stack of two, starts both outputs within 0.1 ns} -60 1165 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=RD2 w=0.5u l=64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 870 0 0 {name=l1121 sig_type=std_logic lab=start2_b}
C {lab_pin.sym} 600 930 0 1 {name=l1122 sig_type=std_logic lab=ramp2}
T {33 kOhm, with 150 fF about 5 ns to the trip point} 540 945 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=CD2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l1123 sig_type=std_logic lab=ramp2}
C {lab_pin.sym} 800 930 0 1 {name=l1124 sig_type=std_logic lab=VSS}
T {150 fF, end delay} 740 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=MPRAMP2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 930 0 1 {name=l1125 sig_type=std_logic lab=late2}
C {lab_pin.sym} 980 900 0 0 {name=l1126 sig_type=std_logic lab=ramp2}
C {lab_pin.sym} 1020 870 0 1 {name=l1127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 900 0 1 {name=l1128 sig_type=std_logic lab=VDD}
T {sets the trip point with the nMOS} 940 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1020 0 0 {name=MNRAMP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 990 0 1 {name=l1129 sig_type=std_logic lab=late2}
C {lab_pin.sym} 980 1020 0 0 {name=l1130 sig_type=std_logic lab=ramp2}
C {lab_pin.sym} 1020 1050 0 1 {name=l1131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1020 0 1 {name=l1132 sig_type=std_logic lab=VSS}
T {small, trip point at 0.5 VDD in every corner} 940 1065 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MPLATE2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l1133 sig_type=std_logic lab=late2_b}
C {lab_pin.sym} 1180 900 0 0 {name=l1134 sig_type=std_logic lab=late2}
C {lab_pin.sym} 1220 870 0 1 {name=l1135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 900 0 1 {name=l1136 sig_type=std_logic lab=VDD}
T {ends the phase, drives the main output gates} 1140 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1020 0 0 {name=MNLATE2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 990 0 1 {name=l1137 sig_type=std_logic lab=late2_b}
C {lab_pin.sym} 1180 1020 0 0 {name=l1138 sig_type=std_logic lab=late2}
C {lab_pin.sym} 1220 1050 0 1 {name=l1139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1020 0 1 {name=l1140 sig_type=std_logic lab=VSS}
T {minimum, it only ends the phase through the pMOS} 1140 1065 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 900 0 0 {name=RH2 w=0.5u l=64u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 870 0 0 {name=l1141 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1400 930 0 1 {name=l1142 sig_type=std_logic lab=hold2}
T {33 kOhm, about 5 ns of non-overlap with 150 fF} 1340 945 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 900 0 0 {name=CH2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=l1143 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 1600 930 0 1 {name=l1144 sig_type=std_logic lab=VSS}
T {150 fF, hold delay} 1540 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1250 0 0 {name=MPHOLD2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1280 0 1 {name=l1145 sig_type=std_logic lab=clear2}
C {lab_pin.sym} 1580 1250 0 0 {name=l1146 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 1620 1220 0 1 {name=l1147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1250 0 1 {name=l1148 sig_type=std_logic lab=VDD}
T {sets the trip point with the nMOS} 1540 1175 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1370 0 0 {name=MNHOLD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1340 0 1 {name=l1149 sig_type=std_logic lab=clear2}
C {lab_pin.sym} 1580 1370 0 0 {name=l1150 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 1620 1400 0 1 {name=l1151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1370 0 1 {name=l1152 sig_type=std_logic lab=VSS}
T {small, trip point at 0.5 VDD in every corner} 1540 1415 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 900 0 0 {name=MPADVANCE2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 930 0 1 {name=l1153 sig_type=std_logic lab=P2A}
C {lab_pin.sym} 1880 900 0 0 {name=l1154 sig_type=std_logic lab=start2_b}
C {lab_pin.sym} 1920 870 0 1 {name=l1155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 900 0 1 {name=l1156 sig_type=std_logic lab=VDD}
T {80 fF in under 1 ns at ss_cold, 0.3u for leakage} 1840 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1020 0 0 {name=MNADVANCE2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 990 0 1 {name=l1157 sig_type=std_logic lab=P2A}
C {lab_pin.sym} 1880 1020 0 0 {name=l1158 sig_type=std_logic lab=start2_b}
C {lab_pin.sym} 1920 1050 0 1 {name=l1159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 1020 0 1 {name=l1160 sig_type=std_logic lab=VSS}
T {80 fF in 0.3 ns} 1840 1065 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 900 0 0 {name=MPMAIN20 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 930 0 1 {name=l1161 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2180 900 0 0 {name=l1162 sig_type=std_logic lab=start2_b}
C {lab_pin.sym} 2220 870 0 1 {name=l1163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 900 0 1 {name=l1164 sig_type=std_logic lab=VDD}
T {200 fF in under 1 ns at ss_cold, 0.3u for leakage} 2140 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 900 0 0 {name=MPMAIN21 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 930 0 1 {name=l1165 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2340 900 0 0 {name=l1166 sig_type=std_logic lab=late2_b}
C {lab_pin.sym} 2380 870 0 1 {name=l1167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 900 0 1 {name=l1168 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1020 0 0 {name=MNMAIN20 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 990 0 1 {name=l1169 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2180 1020 0 0 {name=l1170 sig_type=std_logic lab=start2_b}
C {lab_pin.sym} 2220 1050 0 1 {name=l1171 sig_type=std_logic lab=main2_stack0}
C {lab_pin.sym} 2220 1020 0 1 {name=l1172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1120 0 0 {name=MNMAIN21 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1090 0 1 {name=l1173 sig_type=std_logic lab=main2_stack0}
C {lab_pin.sym} 2180 1120 0 0 {name=l1174 sig_type=std_logic lab=late2_b}
C {lab_pin.sym} 2220 1150 0 1 {name=l1175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 1120 0 1 {name=l1176 sig_type=std_logic lab=VSS}
T {stacked pair, 200 fF in 0.5 ns} 2140 1165 0 0 0.15 0.15 {}
T {JOIN is P1 while RUN is high} 0 1800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=MPJOIN0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1930 0 1 {name=l1177 sig_type=std_logic lab=join_b}
C {lab_pin.sym} -20 1900 0 0 {name=l1178 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 1870 0 1 {name=l1179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1900 0 1 {name=l1180 sig_type=std_logic lab=VDD}
T {long pMOS, light load} -60 1825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1900 0 0 {name=MPJOIN1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1930 0 1 {name=l1181 sig_type=std_logic lab=join_b}
C {lab_pin.sym} 140 1900 0 0 {name=l1182 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 180 1870 0 1 {name=l1183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 1900 0 1 {name=l1184 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2020 0 0 {name=MNJOIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1990 0 1 {name=l1185 sig_type=std_logic lab=join_b}
C {lab_pin.sym} -20 2020 0 0 {name=l1186 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 2050 0 1 {name=l1187 sig_type=std_logic lab=join_stack0}
C {lab_pin.sym} 20 2020 0 1 {name=l1188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2120 0 0 {name=MNJOIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2090 0 1 {name=l1189 sig_type=std_logic lab=join_stack0}
C {lab_pin.sym} -20 2120 0 0 {name=l1190 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 20 2150 0 1 {name=l1191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2120 0 1 {name=l1192 sig_type=std_logic lab=VSS}
T {small, drives one inverter} -60 2165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1900 0 0 {name=MPJOIN l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1930 0 1 {name=l1193 sig_type=std_logic lab=JOIN}
C {lab_pin.sym} 380 1900 0 0 {name=l1194 sig_type=std_logic lab=join_b}
C {lab_pin.sym} 420 1870 0 1 {name=l1195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1900 0 1 {name=l1196 sig_type=std_logic lab=VDD}
T {80 fF in under 1 ns at ss_cold} 340 1825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2020 0 0 {name=MNJOIN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1990 0 1 {name=l1197 sig_type=std_logic lab=JOIN}
C {lab_pin.sym} 380 2020 0 0 {name=l1198 sig_type=std_logic lab=join_b}
C {lab_pin.sym} 420 2050 0 1 {name=l1199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2020 0 1 {name=l1200 sig_type=std_logic lab=VSS}
T {80 fF in 0.3 ns} 340 2065 0 0 0.15 0.15 {}
