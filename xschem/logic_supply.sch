v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=EN}
C {opin.sym} -400 -480 0 0 {name=p4 lab=PD}
C {opin.sym} -400 -440 0 0 {name=p5 lab=VDDL}
C {opin.sym} -400 -400 0 0 {name=p6 lab=CLEAR_N}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=PREPARE}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=RUN}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=HI}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=B0}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=B1}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=B2}
C {iopin.sym} -400 -120 0 0 {name=p13 lab=B3}
C {iopin.sym} -400 -80 0 0 {name=p14 lab=B4}
C {iopin.sym} -400 -40 0 0 {name=p15 lab=B5}
T {Logic supply: gated rail of the controller, power-on clear and output clamps} -400 -900 0 0 0.4 0.4 {}
T {EN closes the header, so the controller's cells leak only through its off current in power-down. Everything outside the header runs from VDD.} -400 -850 0 0 0.25 0.25 {}
T {The clear is held until the gated rail has passed a pMOS plus an nMOS threshold and one RC delay more, so it also covers a slow supply ramp with EN high.} -400 -820 0 0 0.25 0.25 {}
T {Power-down and header} 0 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l1001 sig_type=std_logic lab=PD}
C {lab_pin.sym} -20 -600 0 0 {name=l1002 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -630 0 1 {name=l1003 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -600 0 1 {name=l1004 sig_type=std_logic lab=VDD}
T {PD of six blocks and the header gate in 1 ns} -60 -675 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -480 0 0 {name=MNPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -510 0 1 {name=l1005 sig_type=std_logic lab=PD}
C {lab_pin.sym} -20 -480 0 0 {name=l1006 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -450 0 1 {name=l1007 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -480 0 1 {name=l1008 sig_type=std_logic lab=VSS}
T {short nMOS, 1 nA off at ff_hot} -60 -435 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MHEAD l=0.3u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -570 0 1 {name=l1009 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 280 -600 0 0 {name=l1010 sig_type=std_logic lab=PD}
C {lab_pin.sym} 320 -630 0 1 {name=l1011 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -600 0 1 {name=l1012 sig_type=std_logic lab=VDD}
T {4 nA off at ff_hot, 71 mV of droop at a clock edge there} 240 -675 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 -600 0 0 {name=CDEC model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -630 0 0 {name=l1013 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 600 -570 0 1 {name=l1014 sig_type=std_logic lab=VSS}
T {2.4 pF, carries the rail through a clock edge} 540 -555 0 0 0.15 0.15 {}
T {Release level on the gated rail} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MDIODE l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l1015 sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 -200 0 0 {name=l1016 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 -230 0 1 {name=l1017 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 20 -200 0 1 {name=l1018 sig_type=std_logic lab=VDDL}
T {wide diode, sense sits one VTP below the rail} -60 -275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=MSINK l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l1019 sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 -80 0 0 {name=l1020 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 20 -50 0 1 {name=l1021 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -80 0 1 {name=l1022 sig_type=std_logic lab=VSS}
T {long, under 0.5 uA at full supply} -60 -35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MPULL l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -170 0 1 {name=l1023 sig_type=std_logic lab=low}
C {lab_pin.sym} 280 -200 0 0 {name=l1024 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -230 0 1 {name=l1025 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 320 -200 0 1 {name=l1026 sig_type=std_logic lab=VDDL}
T {weak pull-up, loses once sense passes VTN} 240 -275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=MLEVEL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -110 0 1 {name=l1027 sig_type=std_logic lab=low}
C {lab_pin.sym} 280 -80 0 0 {name=l1028 sig_type=std_logic lab=sense}
C {lab_pin.sym} 320 -50 0 1 {name=l1029 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -80 0 1 {name=l1030 sig_type=std_logic lab=VSS}
T {trips once the rail passes about VTP plus VTN} 240 -35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MREADYP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l1031 sig_type=std_logic lab=ready}
C {lab_pin.sym} 580 -200 0 0 {name=l1032 sig_type=std_logic lab=low}
C {lab_pin.sym} 620 -230 0 1 {name=l1033 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 620 -200 0 1 {name=l1034 sig_type=std_logic lab=VDDL}
T {drives the delay resistor} 540 -275 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -80 0 0 {name=MREADYN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -110 0 1 {name=l1035 sig_type=std_logic lab=ready}
C {lab_pin.sym} 580 -80 0 0 {name=l1036 sig_type=std_logic lab=low}
C {lab_pin.sym} 620 -50 0 1 {name=l1037 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -80 0 1 {name=l1038 sig_type=std_logic lab=VSS}
T {empties the delay while the rail is low} 540 -35 0 0 0.15 0.15 {}
T {Clear delay and output} 0 100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RCLEAR w=0.5u l=160u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l1039 sig_type=std_logic lab=ready}
C {lab_pin.sym} 0 230 0 1 {name=l1040 sig_type=std_logic lab=delay}
T {81 kOhm at tt} -60 245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CCLEAR model=cap_cmim w=17u l=17u m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l1041 sig_type=std_logic lab=delay}
C {lab_pin.sym} 200 230 0 1 {name=l1042 sig_type=std_logic lab=VSS}
T {440 fF, clear 26 to 41 ns after EN} 140 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MDIS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l1043 sig_type=std_logic lab=delay}
C {lab_pin.sym} 380 200 0 0 {name=l1044 sig_type=std_logic lab=PD}
C {lab_pin.sym} 420 230 0 1 {name=l1045 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l1046 sig_type=std_logic lab=VSS}
T {clears within 4 ns of EN falling} 340 125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MPC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 230 0 1 {name=l1047 sig_type=std_logic lab=clear}
C {lab_pin.sym} 680 200 0 0 {name=l1048 sig_type=std_logic lab=delay}
C {lab_pin.sym} 720 170 0 1 {name=l1049 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 200 0 1 {name=l1050 sig_type=std_logic lab=VDD}
T {always on, so CLEAR is valid at any rail} 640 125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 320 0 0 {name=MNC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 290 0 1 {name=l1051 sig_type=std_logic lab=clear}
C {lab_pin.sym} 680 320 0 0 {name=l1052 sig_type=std_logic lab=delay}
C {lab_pin.sym} 720 350 0 1 {name=l1053 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 320 0 1 {name=l1054 sig_type=std_logic lab=VSS}
T {small, 0.3 nA off in power-down} 640 365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MPC2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 230 0 1 {name=l1055 sig_type=std_logic lab=CLEAR_N}
C {lab_pin.sym} 980 200 0 0 {name=l1056 sig_type=std_logic lab=clear}
C {lab_pin.sym} 1020 170 0 1 {name=l1057 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 200 0 1 {name=l1058 sig_type=std_logic lab=VDD}
T {19 reset inputs, 4u so the release is quick at ss_cold} 940 125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 320 0 0 {name=MNC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 290 0 1 {name=l1059 sig_type=std_logic lab=CLEAR_N}
C {lab_pin.sym} 980 320 0 0 {name=l1060 sig_type=std_logic lab=clear}
C {lab_pin.sym} 1020 350 0 1 {name=l1061 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 320 0 1 {name=l1062 sig_type=std_logic lab=VSS}
T {holds the reset inputs low} 940 365 0 0 0.15 0.15 {}
T {Output clamps while PD is high} 0 520 0 0 0.3 0.3 {}
T {The controller's rail floats in power-down, so each output is held low for the blocks it drives. When EN falls, a clamp briefly fights its driver until the clear arrives.} 0 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MCLAMPPREPARE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l1063 sig_type=std_logic lab=PREPARE}
C {lab_pin.sym} -20 700 0 0 {name=l1064 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 730 0 1 {name=l1065 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 700 0 1 {name=l1066 sig_type=std_logic lab=VSS}
T {small, only holds against leakage} -60 745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MCLAMPRUN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l1067 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 180 700 0 0 {name=l1068 sig_type=std_logic lab=PD}
C {lab_pin.sym} 220 730 0 1 {name=l1069 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 700 0 1 {name=l1070 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MCLAMPHI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l1071 sig_type=std_logic lab=HI}
C {lab_pin.sym} 380 700 0 0 {name=l1072 sig_type=std_logic lab=PD}
C {lab_pin.sym} 420 730 0 1 {name=l1073 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 700 0 1 {name=l1074 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MCLAMPB0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l1075 sig_type=std_logic lab=B0}
C {lab_pin.sym} 580 700 0 0 {name=l1076 sig_type=std_logic lab=PD}
C {lab_pin.sym} 620 730 0 1 {name=l1077 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 700 0 1 {name=l1078 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MCLAMPB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l1079 sig_type=std_logic lab=B1}
C {lab_pin.sym} 780 700 0 0 {name=l1080 sig_type=std_logic lab=PD}
C {lab_pin.sym} 820 730 0 1 {name=l1081 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 700 0 1 {name=l1082 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=MCLAMPB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l1083 sig_type=std_logic lab=B2}
C {lab_pin.sym} 980 700 0 0 {name=l1084 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1020 730 0 1 {name=l1085 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 700 0 1 {name=l1086 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MCLAMPB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l1087 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1180 700 0 0 {name=l1088 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 730 0 1 {name=l1089 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 700 0 1 {name=l1090 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=MCLAMPB4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l1091 sig_type=std_logic lab=B4}
C {lab_pin.sym} 1380 700 0 0 {name=l1092 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1420 730 0 1 {name=l1093 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 700 0 1 {name=l1094 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=MCLAMPB5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 1 {name=l1095 sig_type=std_logic lab=B5}
C {lab_pin.sym} 1580 700 0 0 {name=l1096 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1620 730 0 1 {name=l1097 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 700 0 1 {name=l1098 sig_type=std_logic lab=VSS}
