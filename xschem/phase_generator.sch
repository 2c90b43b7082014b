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
T {PREPARE low holds every phase low. JOIN follows P1 while RUN is high.} -400 -850 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -100 0 0 {name=xprepareb VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 -100 0 0 {name=l11 sig_type=std_logic lab=PREPARE}
C {lab_pin.sym} 40 -100 0 0 {name=l12 sig_type=std_logic lab=prepare_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 200 -300 0 0 {name=xreq1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 140 -320 0 0 {name=l13 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 140 -280 0 0 {name=l14 sig_type=std_logic lab=PREPARE}
C {lab_pin.sym} 260 -300 0 0 {name=l15 sig_type=std_logic lab=request1_b}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 200 100 0 0 {name=xreq2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 140 80 0 0 {name=l16 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 140 120 0 0 {name=l17 sig_type=std_logic lab=prepare_b}
C {lab_pin.sym} 260 100 0 0 {name=l18 sig_type=std_logic lab=request2}
T {PREPARE blocks CLK at the first gate of both phases, so CLK moves no other node in power-down} 100 -400 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 -400 0 0 {name=xearly1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340 -420 0 0 {name=l19 sig_type=std_logic lab=request1_b}
C {lab_pin.sym} 340 -380 0 0 {name=l20 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 460 -400 0 0 {name=l21 sig_type=std_logic lab=early1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 600 -340 0 0 {name=xdelay1_0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 560 -340 0 0 {name=l22 sig_type=std_logic lab=early1}
C {lab_pin.sym} 640 -340 0 0 {name=l23 sig_type=std_logic lab=delay1_0}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 720 -340 0 0 {name=xdelay1_1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 680 -340 0 0 {name=l24 sig_type=std_logic lab=delay1_0}
C {lab_pin.sym} 760 -340 0 0 {name=l25 sig_type=std_logic lab=delay1_1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 840 -340 0 0 {name=xdelay1_2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 800 -340 0 0 {name=l26 sig_type=std_logic lab=delay1_1}
C {lab_pin.sym} 880 -340 0 0 {name=l27 sig_type=std_logic lab=delay1_2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 960 -340 0 0 {name=xdelay1_3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 920 -340 0 0 {name=l28 sig_type=std_logic lab=delay1_2}
C {lab_pin.sym} 1000 -340 0 0 {name=l29 sig_type=std_logic lab=delay1_3}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1080 -340 0 0 {name=xdelay1_4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1040 -340 0 0 {name=l30 sig_type=std_logic lab=delay1_3}
C {lab_pin.sym} 1120 -340 0 0 {name=l31 sig_type=std_logic lab=delay1_4}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1200 -340 0 0 {name=xdelay1_5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1160 -340 0 0 {name=l32 sig_type=std_logic lab=delay1_4}
C {lab_pin.sym} 1240 -340 0 0 {name=l33 sig_type=std_logic lab=delay1_5}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1320 -340 0 0 {name=xdelay1_6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1280 -340 0 0 {name=l34 sig_type=std_logic lab=delay1_5}
C {lab_pin.sym} 1360 -340 0 0 {name=l35 sig_type=std_logic lab=delay1_6}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1440 -340 0 0 {name=xdelay1_7 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1400 -340 0 0 {name=l36 sig_type=std_logic lab=delay1_6}
C {lab_pin.sym} 1480 -340 0 0 {name=l37 sig_type=std_logic lab=delay1_7}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1560 -340 0 0 {name=xdelay1_8 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1520 -340 0 0 {name=l38 sig_type=std_logic lab=delay1_7}
C {lab_pin.sym} 1600 -340 0 0 {name=l39 sig_type=std_logic lab=delay1_8}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1680 -340 0 0 {name=xdelay1_9 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1640 -340 0 0 {name=l40 sig_type=std_logic lab=delay1_8}
C {lab_pin.sym} 1720 -340 0 0 {name=l41 sig_type=std_logic lab=delay1_9}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1800 -340 0 0 {name=xdelay1_10 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1760 -340 0 0 {name=l42 sig_type=std_logic lab=delay1_9}
C {lab_pin.sym} 1840 -340 0 0 {name=l43 sig_type=std_logic lab=delay1_10}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1920 -340 0 0 {name=xdelay1_11 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1880 -340 0 0 {name=l44 sig_type=std_logic lab=delay1_10}
C {lab_pin.sym} 1960 -340 0 0 {name=l45 sig_type=std_logic lab=delay1_11}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 2040 -340 0 0 {name=xdelay1_12 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2000 -340 0 0 {name=l46 sig_type=std_logic lab=delay1_11}
C {lab_pin.sym} 2080 -340 0 0 {name=l47 sig_type=std_logic lab=advance1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 600 -280 0 0 {name=xdelay1_13 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 560 -280 0 0 {name=l48 sig_type=std_logic lab=advance1}
C {lab_pin.sym} 640 -280 0 0 {name=l49 sig_type=std_logic lab=delay1_13}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 720 -280 0 0 {name=xdelay1_14 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 680 -280 0 0 {name=l50 sig_type=std_logic lab=delay1_13}
C {lab_pin.sym} 760 -280 0 0 {name=l51 sig_type=std_logic lab=delay1_14}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 840 -280 0 0 {name=xdelay1_15 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 800 -280 0 0 {name=l52 sig_type=std_logic lab=delay1_14}
C {lab_pin.sym} 880 -280 0 0 {name=l53 sig_type=std_logic lab=delay1_15}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 960 -280 0 0 {name=xdelay1_16 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 920 -280 0 0 {name=l54 sig_type=std_logic lab=delay1_15}
C {lab_pin.sym} 1000 -280 0 0 {name=l55 sig_type=std_logic lab=delay1_16}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1080 -280 0 0 {name=xdelay1_17 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1040 -280 0 0 {name=l56 sig_type=std_logic lab=delay1_16}
C {lab_pin.sym} 1120 -280 0 0 {name=l57 sig_type=std_logic lab=delay1_17}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1200 -280 0 0 {name=xdelay1_18 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1160 -280 0 0 {name=l58 sig_type=std_logic lab=delay1_17}
C {lab_pin.sym} 1240 -280 0 0 {name=l59 sig_type=std_logic lab=delay1_18}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1320 -280 0 0 {name=xdelay1_19 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1280 -280 0 0 {name=l60 sig_type=std_logic lab=delay1_18}
C {lab_pin.sym} 1360 -280 0 0 {name=l61 sig_type=std_logic lab=delay1_19}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1440 -280 0 0 {name=xdelay1_20 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1400 -280 0 0 {name=l62 sig_type=std_logic lab=delay1_19}
C {lab_pin.sym} 1480 -280 0 0 {name=l63 sig_type=std_logic lab=delay1_20}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1560 -280 0 0 {name=xdelay1_21 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1520 -280 0 0 {name=l64 sig_type=std_logic lab=delay1_20}
C {lab_pin.sym} 1600 -280 0 0 {name=l65 sig_type=std_logic lab=delay1_21}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1680 -280 0 0 {name=xdelay1_22 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1640 -280 0 0 {name=l66 sig_type=std_logic lab=delay1_21}
C {lab_pin.sym} 1720 -280 0 0 {name=l67 sig_type=std_logic lab=delay1_22}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1800 -280 0 0 {name=xdelay1_23 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1760 -280 0 0 {name=l68 sig_type=std_logic lab=delay1_22}
C {lab_pin.sym} 1840 -280 0 0 {name=l69 sig_type=std_logic lab=delay1_23}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1920 -280 0 0 {name=xdelay1_24 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1880 -280 0 0 {name=l70 sig_type=std_logic lab=delay1_23}
C {lab_pin.sym} 1960 -280 0 0 {name=l71 sig_type=std_logic lab=delay1_24}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 2040 -280 0 0 {name=xdelay1_25 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2000 -280 0 0 {name=l72 sig_type=std_logic lab=delay1_24}
C {lab_pin.sym} 2080 -280 0 0 {name=l73 sig_type=std_logic lab=hold1}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2300 -400 0 0 {name=xlate1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2240 -420 0 0 {name=l74 sig_type=std_logic lab=early1}
C {lab_pin.sym} 2240 -380 0 0 {name=l75 sig_type=std_logic lab=advance1}
C {lab_pin.sym} 2360 -400 0 0 {name=l76 sig_type=std_logic lab=phase1}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2300 -300 0 0 {name=xearlymatch1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2240 -320 0 0 {name=l77 sig_type=std_logic lab=early1}
C {lab_pin.sym} 2240 -280 0 0 {name=l78 sig_type=std_logic lab=early1}
C {lab_pin.sym} 2360 -300 0 0 {name=l79 sig_type=std_logic lab=phase1a}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 2500 -400 0 0 {name=xdrive1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2460 -400 0 0 {name=l80 sig_type=std_logic lab=phase1}
C {lab_pin.sym} 2540 -400 0 0 {name=l81 sig_type=std_logic lab=P1}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 2500 -300 0 0 {name=xdrive1a VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2460 -300 0 0 {name=l82 sig_type=std_logic lab=phase1a}
C {lab_pin.sym} 2540 -300 0 0 {name=l83 sig_type=std_logic lab=P1A}
T {P1: 13 delay cells (0.35 ns each at tt) hold P1 after P1A falls, 13 more delay P2 after P1 falls} 600 -480 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 400 100 0 0 {name=xearly2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 340 80 0 0 {name=l84 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 340 120 0 0 {name=l85 sig_type=std_logic lab=request2}
C {lab_pin.sym} 460 100 0 0 {name=l86 sig_type=std_logic lab=early2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 600 160 0 0 {name=xdelay2_0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 560 160 0 0 {name=l87 sig_type=std_logic lab=early2}
C {lab_pin.sym} 640 160 0 0 {name=l88 sig_type=std_logic lab=delay2_0}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 720 160 0 0 {name=xdelay2_1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 680 160 0 0 {name=l89 sig_type=std_logic lab=delay2_0}
C {lab_pin.sym} 760 160 0 0 {name=l90 sig_type=std_logic lab=delay2_1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 840 160 0 0 {name=xdelay2_2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 800 160 0 0 {name=l91 sig_type=std_logic lab=delay2_1}
C {lab_pin.sym} 880 160 0 0 {name=l92 sig_type=std_logic lab=delay2_2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 960 160 0 0 {name=xdelay2_3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 920 160 0 0 {name=l93 sig_type=std_logic lab=delay2_2}
C {lab_pin.sym} 1000 160 0 0 {name=l94 sig_type=std_logic lab=delay2_3}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1080 160 0 0 {name=xdelay2_4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1040 160 0 0 {name=l95 sig_type=std_logic lab=delay2_3}
C {lab_pin.sym} 1120 160 0 0 {name=l96 sig_type=std_logic lab=delay2_4}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1200 160 0 0 {name=xdelay2_5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1160 160 0 0 {name=l97 sig_type=std_logic lab=delay2_4}
C {lab_pin.sym} 1240 160 0 0 {name=l98 sig_type=std_logic lab=delay2_5}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1320 160 0 0 {name=xdelay2_6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1280 160 0 0 {name=l99 sig_type=std_logic lab=delay2_5}
C {lab_pin.sym} 1360 160 0 0 {name=l100 sig_type=std_logic lab=delay2_6}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1440 160 0 0 {name=xdelay2_7 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1400 160 0 0 {name=l101 sig_type=std_logic lab=delay2_6}
C {lab_pin.sym} 1480 160 0 0 {name=l102 sig_type=std_logic lab=delay2_7}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1560 160 0 0 {name=xdelay2_8 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1520 160 0 0 {name=l103 sig_type=std_logic lab=delay2_7}
C {lab_pin.sym} 1600 160 0 0 {name=l104 sig_type=std_logic lab=delay2_8}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1680 160 0 0 {name=xdelay2_9 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1640 160 0 0 {name=l105 sig_type=std_logic lab=delay2_8}
C {lab_pin.sym} 1720 160 0 0 {name=l106 sig_type=std_logic lab=delay2_9}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1800 160 0 0 {name=xdelay2_10 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1760 160 0 0 {name=l107 sig_type=std_logic lab=delay2_9}
C {lab_pin.sym} 1840 160 0 0 {name=l108 sig_type=std_logic lab=delay2_10}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1920 160 0 0 {name=xdelay2_11 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1880 160 0 0 {name=l109 sig_type=std_logic lab=delay2_10}
C {lab_pin.sym} 1960 160 0 0 {name=l110 sig_type=std_logic lab=delay2_11}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 2040 160 0 0 {name=xdelay2_12 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2000 160 0 0 {name=l111 sig_type=std_logic lab=delay2_11}
C {lab_pin.sym} 2080 160 0 0 {name=l112 sig_type=std_logic lab=advance2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 600 220 0 0 {name=xdelay2_13 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 560 220 0 0 {name=l113 sig_type=std_logic lab=advance2}
C {lab_pin.sym} 640 220 0 0 {name=l114 sig_type=std_logic lab=delay2_13}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 720 220 0 0 {name=xdelay2_14 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 680 220 0 0 {name=l115 sig_type=std_logic lab=delay2_13}
C {lab_pin.sym} 760 220 0 0 {name=l116 sig_type=std_logic lab=delay2_14}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 840 220 0 0 {name=xdelay2_15 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 800 220 0 0 {name=l117 sig_type=std_logic lab=delay2_14}
C {lab_pin.sym} 880 220 0 0 {name=l118 sig_type=std_logic lab=delay2_15}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 960 220 0 0 {name=xdelay2_16 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 920 220 0 0 {name=l119 sig_type=std_logic lab=delay2_15}
C {lab_pin.sym} 1000 220 0 0 {name=l120 sig_type=std_logic lab=delay2_16}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1080 220 0 0 {name=xdelay2_17 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1040 220 0 0 {name=l121 sig_type=std_logic lab=delay2_16}
C {lab_pin.sym} 1120 220 0 0 {name=l122 sig_type=std_logic lab=delay2_17}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1200 220 0 0 {name=xdelay2_18 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1160 220 0 0 {name=l123 sig_type=std_logic lab=delay2_17}
C {lab_pin.sym} 1240 220 0 0 {name=l124 sig_type=std_logic lab=delay2_18}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1320 220 0 0 {name=xdelay2_19 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1280 220 0 0 {name=l125 sig_type=std_logic lab=delay2_18}
C {lab_pin.sym} 1360 220 0 0 {name=l126 sig_type=std_logic lab=delay2_19}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1440 220 0 0 {name=xdelay2_20 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1400 220 0 0 {name=l127 sig_type=std_logic lab=delay2_19}
C {lab_pin.sym} 1480 220 0 0 {name=l128 sig_type=std_logic lab=delay2_20}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1560 220 0 0 {name=xdelay2_21 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1520 220 0 0 {name=l129 sig_type=std_logic lab=delay2_20}
C {lab_pin.sym} 1600 220 0 0 {name=l130 sig_type=std_logic lab=delay2_21}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1680 220 0 0 {name=xdelay2_22 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1640 220 0 0 {name=l131 sig_type=std_logic lab=delay2_21}
C {lab_pin.sym} 1720 220 0 0 {name=l132 sig_type=std_logic lab=delay2_22}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1800 220 0 0 {name=xdelay2_23 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1760 220 0 0 {name=l133 sig_type=std_logic lab=delay2_22}
C {lab_pin.sym} 1840 220 0 0 {name=l134 sig_type=std_logic lab=delay2_23}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 1920 220 0 0 {name=xdelay2_24 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1880 220 0 0 {name=l135 sig_type=std_logic lab=delay2_23}
C {lab_pin.sym} 1960 220 0 0 {name=l136 sig_type=std_logic lab=delay2_24}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 2040 220 0 0 {name=xdelay2_25 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2000 220 0 0 {name=l137 sig_type=std_logic lab=delay2_24}
C {lab_pin.sym} 2080 220 0 0 {name=l138 sig_type=std_logic lab=hold2}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2300 100 0 0 {name=xlate2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2240 80 0 0 {name=l139 sig_type=std_logic lab=early2}
C {lab_pin.sym} 2240 120 0 0 {name=l140 sig_type=std_logic lab=advance2}
C {lab_pin.sym} 2360 100 0 0 {name=l141 sig_type=std_logic lab=phase2}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2300 200 0 0 {name=xearlymatch2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2240 180 0 0 {name=l142 sig_type=std_logic lab=early2}
C {lab_pin.sym} 2240 220 0 0 {name=l143 sig_type=std_logic lab=early2}
C {lab_pin.sym} 2360 200 0 0 {name=l144 sig_type=std_logic lab=phase2a}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 2500 100 0 0 {name=xdrive2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2460 100 0 0 {name=l145 sig_type=std_logic lab=phase2}
C {lab_pin.sym} 2540 100 0 0 {name=l146 sig_type=std_logic lab=P2}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 2500 200 0 0 {name=xdrive2a VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2460 200 0 0 {name=l147 sig_type=std_logic lab=phase2a}
C {lab_pin.sym} 2540 200 0 0 {name=l148 sig_type=std_logic lab=P2A}
T {P2: 13 delay cells (0.35 ns each at tt) hold P2 after P2A falls, 13 more delay P1 after P2 falls} 600 20 0 0 0.25 0.25 {}
T {OR2 with both inputs joined: matches the delay of the P1 path, so P1A rises with P1} 2250 -500 0 0 0.25 0.25 {}
T {buf_2 drives about 20 fF (10 switch gates) on P1, P2 and 8 fF on P1A, P2A} 2250 -470 0 0 0.25 0.25 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2300 500 0 0 {name=xjoin VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2240 480 0 0 {name=l149 sig_type=std_logic lab=phase1}
C {lab_pin.sym} 2240 520 0 0 {name=l150 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 2360 500 0 0 {name=l151 sig_type=std_logic lab=join_int}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 2500 500 0 0 {name=xdrivejoin VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2460 500 0 0 {name=l152 sig_type=std_logic lab=join_int}
C {lab_pin.sym} 2540 500 0 0 {name=l153 sig_type=std_logic lab=JOIN}
