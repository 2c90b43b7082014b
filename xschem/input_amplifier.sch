v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 60 0 0 {name=p3 lab=INP}
C {iopin.sym} -400 90 0 0 {name=p4 lab=INN}
C {iopin.sym} -400 120 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 150 0 0 {name=p6 lab=PB}
C {iopin.sym} -400 180 0 0 {name=p7 lab=PC}
C {iopin.sym} -400 210 0 0 {name=p8 lab=NB}
C {iopin.sym} -400 240 0 0 {name=p9 lab=NC}
C {iopin.sym} -400 270 0 0 {name=p10 lab=PD}
C {iopin.sym} -400 300 0 0 {name=p11 lab=HI}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPD w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=SRC}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {power-down switch in series with the tail and both reference units} -60 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MT w=16u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=PB}
C {lab_pin.sym} 420 -30 0 1 {name=l7 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {tail 4 I_U, four PB units} 340 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MIP w=128u l=1u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 sig_type=std_logic lab=FA}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} 820 -30 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=TAIL}
T {pair 128 um2 each in weak inversion, 0.3 mV of the offset. Larger adds gate capacitance on INN, which the hold loop divides against CH} 740 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MIN w=128u l=1u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MRS w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l17 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1620 -30 0 1 {name=l19 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {one PB unit into the sink reference} 1540 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MSR w=8u l=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l21 sig_type=std_logic lab=SB}
C {lab_pin.sym} -20 260 0 0 {name=l22 sig_type=std_logic lab=SB}
C {lab_pin.sym} 20 290 0 1 {name=l23 sig_type=std_logic lab=SR}
C {lab_pin.sym} 20 260 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {two sink fingers, resistor 2.5 times a sink's} -60 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 260 0 0 {name=MRC w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l25 sig_type=std_logic lab=CB}
C {lab_pin.sym} 380 260 0 0 {name=l26 sig_type=std_logic lab=PB}
C {lab_pin.sym} 420 230 0 1 {name=l27 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 420 260 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {one PB unit into the cascode reference} 340 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=MCR w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l29 sig_type=std_logic lab=CB}
C {lab_pin.sym} 780 260 0 0 {name=l30 sig_type=std_logic lab=CB}
C {lab_pin.sym} 820 290 0 1 {name=l31 sig_type=std_logic lab=CR}
C {lab_pin.sym} 820 260 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {narrow diode over the sink drop, so the fold nodes keep about 0.1 V over the sinks} 740 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MSA w=20u l=4u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l33 sig_type=std_logic lab=FA}
C {lab_pin.sym} 1180 260 0 0 {name=l34 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1220 290 0 1 {name=l35 sig_type=std_logic lab=SA}
C {lab_pin.sym} 1220 260 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {fold sinks 2.5 I_U over 0.13 V of rppd. The degeneration cuts their share of the offset about four times} 1140 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=MSB w=20u l=4u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l37 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1580 260 0 0 {name=l38 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1620 290 0 1 {name=l39 sig_type=std_logic lab=SBB}
C {lab_pin.sym} 1620 260 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=WSR w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l41 sig_type=std_logic lab=SR2}
C {lab_pin.sym} -20 520 0 0 {name=l42 sig_type=std_logic lab=HI}
C {lab_pin.sym} 20 550 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {shorts the low-range segments, so every drop is the same in both ranges} -60 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 520 0 0 {name=WCR w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l45 sig_type=std_logic lab=CR2}
C {lab_pin.sym} 380 520 0 0 {name=l46 sig_type=std_logic lab=HI}
C {lab_pin.sym} 420 550 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 520 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=WSA w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l49 sig_type=std_logic lab=SA2}
C {lab_pin.sym} 780 520 0 0 {name=l50 sig_type=std_logic lab=HI}
C {lab_pin.sym} 820 550 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 520 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=WSB w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l53 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 1180 520 0 0 {name=l54 sig_type=std_logic lab=HI}
C {lab_pin.sym} 1220 550 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 520 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=MCA w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l57 sig_type=std_logic lab=XA}
C {lab_pin.sym} 1580 520 0 0 {name=l58 sig_type=std_logic lab=CB}
C {lab_pin.sym} 1620 550 0 1 {name=l59 sig_type=std_logic lab=FA}
C {lab_pin.sym} 1620 520 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {small cascodes, their drains load the first-stage output} 1540 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MCB w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l61 sig_type=std_logic lab=XB}
C {lab_pin.sym} -20 780 0 0 {name=l62 sig_type=std_logic lab=CB}
C {lab_pin.sym} 20 810 0 1 {name=l63 sig_type=std_logic lab=FB}
C {lab_pin.sym} 20 780 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 780 0 0 {name=MPT w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 810 0 1 {name=l65 sig_type=std_logic lab=TSRC}
C {lab_pin.sym} 380 780 0 0 {name=l66 sig_type=std_logic lab=PD}
C {lab_pin.sym} 420 750 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 780 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {power-down switch of the loads} 340 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 780 0 0 {name=MTA w=4u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 810 0 1 {name=l69 sig_type=std_logic lab=XA}
C {lab_pin.sym} 780 780 0 0 {name=l70 sig_type=std_logic lab=XM}
C {lab_pin.sym} 820 750 0 1 {name=l71 sig_type=std_logic lab=TSRC}
C {lab_pin.sym} 820 780 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {loads 0.5 I_U, 16 um2 for the offset, diode-connected for the common mode through the resistor midpoint XM and current sources for the difference} 740 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=MTB w=4u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 810 0 1 {name=l73 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1180 780 0 0 {name=l74 sig_type=std_logic lab=XM}
C {lab_pin.sym} 1220 750 0 1 {name=l75 sig_type=std_logic lab=TSRC}
C {lab_pin.sym} 1220 780 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 780 0 0 {name=WA w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 810 0 1 {name=l77 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1580 780 0 0 {name=l78 sig_type=std_logic lab=HIB}
C {lab_pin.sym} 1620 750 0 1 {name=l79 sig_type=std_logic lab=XM}
C {lab_pin.sym} 1620 780 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {shorts the low-range segment in the high range} 1540 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=WB w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l81 sig_type=std_logic lab=NBX}
C {lab_pin.sym} -20 1040 0 0 {name=l82 sig_type=std_logic lab=HIB}
C {lab_pin.sym} 20 1010 0 1 {name=l83 sig_type=std_logic lab=XM}
C {lab_pin.sym} 20 1040 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1040 0 0 {name=WAN w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1010 0 1 {name=l85 sig_type=std_logic lab=NA}
C {lab_pin.sym} 380 1040 0 0 {name=l86 sig_type=std_logic lab=HI}
C {lab_pin.sym} 420 1070 0 1 {name=l87 sig_type=std_logic lab=XM}
C {lab_pin.sym} 420 1040 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {nMOS halves of the switches, because XM sits as low as 0.49 V at ss_cold, where the pMOS alone stays off} 340 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1040 0 0 {name=WBN w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1010 0 1 {name=l89 sig_type=std_logic lab=NBX}
C {lab_pin.sym} 780 1040 0 0 {name=l90 sig_type=std_logic lab=HI}
C {lab_pin.sym} 820 1070 0 1 {name=l91 sig_type=std_logic lab=XM}
C {lab_pin.sym} 820 1040 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1040 0 0 {name=MHP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 1 {name=l93 sig_type=std_logic lab=HIB}
C {lab_pin.sym} 1180 1040 0 0 {name=l94 sig_type=std_logic lab=HI}
C {lab_pin.sym} 1220 1010 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1040 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {HI inverter} 1140 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1040 0 0 {name=MHN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1010 0 1 {name=l97 sig_type=std_logic lab=HIB}
C {lab_pin.sym} 1580 1040 0 0 {name=l98 sig_type=std_logic lab=HI}
C {lab_pin.sym} 1620 1070 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1040 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPO w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l101 sig_type=std_logic lab=OSRC}
C {lab_pin.sym} -20 1300 0 0 {name=l102 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 1270 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1300 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {power-down switch of the second stage} -60 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=MOA w=1u l=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1330 0 1 {name=l105 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 380 1300 0 0 {name=l106 sig_type=std_logic lab=XA}
C {lab_pin.sym} 420 1270 0 1 {name=l107 sig_type=std_logic lab=OSRC}
C {lab_pin.sym} 420 1300 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {common-source output, about 0.2 I_U at rest. Its width sets the input loop's crossover, its gate loads XA, so a larger device costs margin at ss_cold} 340 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=MOR w=1u l=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1330 0 1 {name=l109 sig_type=std_logic lab=Z}
C {lab_pin.sym} 780 1300 0 0 {name=l110 sig_type=std_logic lab=XM}
C {lab_pin.sym} 820 1270 0 1 {name=l111 sig_type=std_logic lab=OSRC}
C {lab_pin.sym} 820 1300 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {replica of MOA on the midpoint, so the pull-down matches MOA at balance} 740 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=MNZ w=2u l=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l113 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1180 1300 0 0 {name=l114 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1220 1330 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1300 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {long for a high output resistance at a 0.18 V memory gate} 1140 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=MNO w=2u l=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l117 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1580 1300 0 0 {name=l118 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1620 1330 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1300 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MCO w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l121 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 1560 0 0 {name=l122 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 1590 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1560 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {output clamp in power-down} -60 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1560 0 0 {name=MCS w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l125 sig_type=std_logic lab=SB}
C {lab_pin.sym} 380 1560 0 0 {name=l126 sig_type=std_logic lab=PD}
C {lab_pin.sym} 420 1590 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1560 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {reference clamps in power-down} 340 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1560 0 0 {name=MCC w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l129 sig_type=std_logic lab=CB}
C {lab_pin.sym} 780 1560 0 0 {name=l130 sig_type=std_logic lab=PD}
C {lab_pin.sym} 820 1590 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1560 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 1560 0 0 {name=RSR1 w=1u l=130u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1530 0 0 {name=l133 sig_type=std_logic lab=SR}
C {lab_pin.sym} 1200 1590 0 1 {name=l134 sig_type=std_logic lab=SR2}
T {sink reference drop, 2.5 times a sink resistor} 1140 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 1560 0 0 {name=RSR2 w=1u l=910u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1530 0 0 {name=l135 sig_type=std_logic lab=SR2}
C {lab_pin.sym} 1600 1590 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {low-range segment, seven times} 1540 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=RCR1 w=1u l=130u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1790 0 0 {name=l137 sig_type=std_logic lab=CR}
C {lab_pin.sym} 0 1850 0 1 {name=l138 sig_type=std_logic lab=CR2}
T {cascode reference drop, same as the sinks'} -60 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 1820 0 0 {name=RCR2 w=1u l=910u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1790 0 0 {name=l139 sig_type=std_logic lab=CR2}
C {lab_pin.sym} 400 1850 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 800 1820 0 0 {name=RSA1 w=1u l=52u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1790 0 0 {name=l141 sig_type=std_logic lab=SA}
C {lab_pin.sym} 800 1850 0 1 {name=l142 sig_type=std_logic lab=SA2}
T {sink degeneration, about 14 kOhm} 740 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 1820 0 0 {name=RSA2 w=1u l=364u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1790 0 0 {name=l143 sig_type=std_logic lab=SA2}
C {lab_pin.sym} 1200 1850 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {low-range segment} 1140 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 1820 0 0 {name=RSB1 w=1u l=52u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1790 0 0 {name=l145 sig_type=std_logic lab=SBB}
C {lab_pin.sym} 1600 1850 0 1 {name=l146 sig_type=std_logic lab=SB2}
C {sg13g2_pr/rppd.sym} 0 2080 0 0 {name=RSB2 w=1u l=364u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2050 0 0 {name=l147 sig_type=std_logic lab=SB2}
C {lab_pin.sym} 0 2110 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 400 2080 0 0 {name=RA1 w=0.5u l=49u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2050 0 0 {name=l149 sig_type=std_logic lab=XA}
C {lab_pin.sym} 400 2110 0 1 {name=l150 sig_type=std_logic lab=NA}
T {first-stage load about 130 kOhm a side, a gain near 30. No DC current flows, so matching does not matter} 340 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 800 2080 0 0 {name=RA2 w=0.5u l=147u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2050 0 0 {name=l151 sig_type=std_logic lab=NA}
C {lab_pin.sym} 800 2110 0 1 {name=l152 sig_type=std_logic lab=XM}
T {four times the load in the low range} 740 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1200 2080 0 0 {name=RB1 w=0.5u l=49u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2050 0 0 {name=l153 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1200 2110 0 1 {name=l154 sig_type=std_logic lab=NBX}
C {sg13g2_pr/rhigh.sym} 1600 2080 0 0 {name=RB2 w=0.5u l=147u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2050 0 0 {name=l155 sig_type=std_logic lab=NBX}
C {lab_pin.sym} 1600 2110 0 1 {name=l156 sig_type=std_logic lab=XM}
T {Input amplifier of the input cell: folded pMOS pair, resistor-loaded first stage, common-source output.} -400 390 0 0 0.2 0.2 {}
