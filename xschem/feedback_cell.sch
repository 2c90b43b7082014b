v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 60 0 0 {name=p3 lab=SUM}
C {iopin.sym} -400 90 0 0 {name=p4 lab=MOCD_IN}
C {iopin.sym} -400 120 0 0 {name=p5 lab=COPY}
C {iopin.sym} -400 150 0 0 {name=p6 lab=VB}
C {iopin.sym} -400 180 0 0 {name=p7 lab=INP}
C {iopin.sym} -400 210 0 0 {name=p8 lab=INN}
C {iopin.sym} -400 240 0 0 {name=p9 lab=GATE}
C {iopin.sym} -400 270 0 0 {name=p10 lab=P1}
C {iopin.sym} -400 300 0 0 {name=p11 lab=P2}
C {iopin.sym} -400 330 0 0 {name=p12 lab=P2A}
C {iopin.sym} -400 360 0 0 {name=p13 lab=PC}
C {iopin.sym} -400 390 0 0 {name=p14 lab=VREF}
C {iopin.sym} -400 420 0 0 {name=p15 lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MM w=48u l=1.5u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=XM}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {memory, one of three matched devices. 72 um2 each, because the output copy against the memory sets most of the offset} -60 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MK w=48u l=1.5u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 sig_type=std_logic lab=XK}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 420 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {MOCD copy} 340 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MO w=48u l=1.5u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 sig_type=std_logic lab=COPY}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 820 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {output copy} 740 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MCM w=64u l=0.5u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 sig_type=std_logic lab=CM}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=BMG}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 sig_type=std_logic lab=XM}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=XM}
T {cascode, bulk on source keeps VSG low for the booster} 1140 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MCK w=64u l=0.5u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l17 sig_type=std_logic lab=MOCD_IN}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=BKG}
C {lab_pin.sym} 1620 -30 0 1 {name=l19 sig_type=std_logic lab=XK}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=XK}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MBM1 w=32u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l21 sig_type=std_logic lab=BM}
C {lab_pin.sym} -20 260 0 0 {name=l22 sig_type=std_logic lab=XM}
C {lab_pin.sym} 20 230 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 260 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {booster M, common source, settles where its current equals the replica at VREF} -60 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=MBM2 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l25 sig_type=std_logic lab=BM}
C {lab_pin.sym} 380 260 0 0 {name=l26 sig_type=std_logic lab=RD}
C {lab_pin.sym} 420 290 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 260 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {replica current mirrored 1:1} 340 320 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 260 0 0 {name=CBM model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l29 sig_type=std_logic lab=BM}
C {lab_pin.sym} 800 290 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {sets the booster crossover below the pole at the cascode source} 740 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MBK1 w=32u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l31 sig_type=std_logic lab=BK}
C {lab_pin.sym} 1180 260 0 0 {name=l32 sig_type=std_logic lab=XK}
C {lab_pin.sym} 1220 230 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 260 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {booster K, common source, settles where its current equals the replica at VREF} 1140 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=MBK2 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l35 sig_type=std_logic lab=BK}
C {lab_pin.sym} 1580 260 0 0 {name=l36 sig_type=std_logic lab=RD}
C {lab_pin.sym} 1620 290 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 260 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {replica current mirrored 1:1} 1540 320 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=CBK model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l39 sig_type=std_logic lab=BK}
C {lab_pin.sym} 0 550 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {sets the booster crossover below the pole at the cascode source} -60 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 520 0 0 {name=MR w=32u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 550 0 1 {name=l41 sig_type=std_logic lab=RS}
C {lab_pin.sym} 380 520 0 0 {name=l42 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 420 490 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 520 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {booster reference, matched to MBM1 and MBK1, about 0.6 uA at tt} 340 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 520 0 0 {name=MRS w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 550 0 1 {name=l45 sig_type=std_logic lab=RD}
C {lab_pin.sym} 780 520 0 0 {name=l46 sig_type=std_logic lab=PD}
C {lab_pin.sym} 820 490 0 1 {name=l47 sig_type=std_logic lab=RS}
C {lab_pin.sym} 820 520 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {cuts the reference in power-down} 740 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MRD w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l49 sig_type=std_logic lab=RD}
C {lab_pin.sym} 1180 520 0 0 {name=l50 sig_type=std_logic lab=RD}
C {lab_pin.sym} 1220 550 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 520 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=SCS w=12u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l53 sig_type=std_logic lab=CM}
C {lab_pin.sym} 1580 520 0 0 {name=l54 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1620 550 0 1 {name=l55 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1620 520 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {memory current to the summing node in phase 2, 12u for 5 mV of drop at 2.1 FS} 1540 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=SCV w=12u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l57 sig_type=std_logic lab=CM}
C {lab_pin.sym} -20 780 0 0 {name=l58 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 20 810 0 1 {name=l59 sig_type=std_logic lab=VB}
C {lab_pin.sym} 20 780 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {and into VB otherwise. It closes on P2A, 5 ns before SCS opens, so CM never floats and CC never kicks the held gate} -60 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 780 0 0 {name=SPS w=12u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 750 0 1 {name=l61 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 380 780 0 0 {name=l62 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 420 810 0 1 {name=l63 sig_type=std_logic lab=VB}
C {lab_pin.sym} 420 780 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {summing node parked on VB outside phase 2, it then takes the input cell drain} 340 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=SIP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 1 {name=l65 sig_type=std_logic lab=INP}
C {lab_pin.sym} 780 780 0 0 {name=l66 sig_type=std_logic lab=P2A}
C {lab_pin.sym} 820 810 0 1 {name=l67 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 820 780 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {sense switch} 740 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=SIN w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l69 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1180 780 0 0 {name=l70 sig_type=std_logic lab=P2A}
C {lab_pin.sym} 1220 810 0 1 {name=l71 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1220 780 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {reference switch} 1140 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=DIP w=0.33u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l73 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1580 780 0 0 {name=l74 sig_type=std_logic lab=P2AB}
C {lab_pin.sym} 1620 810 0 1 {name=l75 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1620 780 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {0.33u, not half size: SUM is a high-impedance node, so more of SIP's charge lands on INP. Sets the held gate step to about -50 uV at tt} 1540 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=DIN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l77 sig_type=std_logic lab=INN}
C {lab_pin.sym} -20 1040 0 0 {name=l78 sig_type=std_logic lab=P2AB}
C {lab_pin.sym} 20 1070 0 1 {name=l79 sig_type=std_logic lab=INN}
C {lab_pin.sym} 20 1040 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 1040 0 0 {name=CH model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1010 0 0 {name=l81 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 400 1070 0 1 {name=l82 sig_type=std_logic lab=INN}
T {hold capacitor 1 pF, matched in both cells. 2 pF on the gate costs 4 degrees of input loop margin} 340 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 1040 0 0 {name=CS model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1010 0 0 {name=l83 sig_type=std_logic lab=INP}
C {lab_pin.sym} 800 1070 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {holds the sensed voltage, 1 pF keeps the switch injection step near 0.1 mV} 740 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 1040 0 0 {name=RZ w=0.5u l=28u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1010 0 0 {name=l85 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1200 1070 0 1 {name=l86 sig_type=std_logic lab=RM}
T {nulling resistor about 14.5 kOhm at tt: above the zero it sets the high-range crossover, which rises with the OTA bias at the fast corners} 1140 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1040 0 0 {name=CC model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1010 0 0 {name=l87 sig_type=std_logic lab=RM}
C {lab_pin.sym} 1600 1070 0 1 {name=l88 sig_type=std_logic lab=CM}
T {Miller capacitor 2.4 pF on the steered cascode output, which sits at VB plus I Ron in both phases. With RZ it keeps the high-range loop above 55 deg at ff, 0 C, 1.32 V; more slows the code-8 settling at ss_cold} 1540 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPU w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l89 sig_type=std_logic lab=GATE}
C {lab_pin.sym} -20 1300 0 0 {name=l90 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 20 1270 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1300 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {gate pull-up in power-down, long for low leakage in hold} -60 1360 0 0 0.15 0.15 {}
T {Regulated pMOS current memory with three matched devices.} -400 510 0 0 0.2 0.2 {}
T {PC is not used. The boosters take their bias from VREF through a matched pMOS, so VREF sets the drains.} -400 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MPI1 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l5001 sig_type=std_logic lab=P2B}
C {lab_pin.sym} -20 2200 0 0 {name=l5002 sig_type=std_logic lab=P2A}
C {lab_pin.sym} 20 2170 0 1 {name=l5003 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2200 0 1 {name=l5004 sig_type=std_logic lab=VDD}
T {on in power-down, so short and strong} -60 2125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2320 0 0 {name=MNI1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2290 0 1 {name=l5005 sig_type=std_logic lab=P2B}
C {lab_pin.sym} -20 2320 0 0 {name=l5006 sig_type=std_logic lab=P2A}
C {lab_pin.sym} 20 2350 0 1 {name=l5007 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2320 0 1 {name=l5008 sig_type=std_logic lab=VSS}
T {driven from P2A for make-before-break of SCS and SCV} -60 2365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2200 0 0 {name=MPI2 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2230 0 1 {name=l5009 sig_type=std_logic lab=P2AB}
C {lab_pin.sym} 380 2200 0 0 {name=l5010 sig_type=std_logic lab=P2A}
C {lab_pin.sym} 420 2170 0 1 {name=l5011 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2200 0 1 {name=l5012 sig_type=std_logic lab=VDD}
T {on in power-down, so short and strong} 340 2125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2320 0 0 {name=MNI2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2290 0 1 {name=l5013 sig_type=std_logic lab=P2AB}
C {lab_pin.sym} 380 2320 0 0 {name=l5014 sig_type=std_logic lab=P2A}
C {lab_pin.sym} 420 2350 0 1 {name=l5015 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2320 0 1 {name=l5016 sig_type=std_logic lab=VSS}
T {inv_1 drive for the switch edges} 340 2365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2200 0 0 {name=MPI3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2230 0 1 {name=l5017 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 780 2200 0 0 {name=l5018 sig_type=std_logic lab=PD}
C {lab_pin.sym} 820 2170 0 1 {name=l5019 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2200 0 1 {name=l5020 sig_type=std_logic lab=VDD}
T {off in power-down, long for leakage} 740 2125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2320 0 0 {name=MNI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2290 0 1 {name=l5021 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 780 2320 0 0 {name=l5022 sig_type=std_logic lab=PD}
C {lab_pin.sym} 820 2350 0 1 {name=l5023 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2320 0 1 {name=l5024 sig_type=std_logic lab=VSS}
T {minimum, PD is static} 740 2365 0 0 0.15 0.15 {}
C {iopin.sym} -400 450 0 0 {name=p16 lab=HI}
C {iopin.sym} -400 480 0 0 {name=p17 lab=BM}
C {iopin.sym} -400 510 0 0 {name=p18 lab=BMG}
C {iopin.sym} -400 540 0 0 {name=p19 lab=BK}
C {iopin.sym} -400 570 0 0 {name=p20 lab=BKG}
T {booster outputs and cascode gates, joined at the top level so the stability testbench can open each booster loop} -400 610 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1040 0 0 {name=CCL model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1010 0 0 {name=lhi1 sig_type=std_logic lab=RM}
C {lab_pin.sym} 2000 1070 0 1 {name=lhi2 sig_type=std_logic lab=CCL}
T {adds 1.35 pF of Miller capacitance in the low range, where the faster OTA and the larger devices left 54 deg at ff_hot} 1940 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1040 0 0 {name=SCC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1010 0 1 {name=lhi3 sig_type=std_logic lab=CCL}
C {lab_pin.sym} 2380 1040 0 0 {name=lhi4 sig_type=std_logic lab=HIB}
C {lab_pin.sym} 2420 1070 0 1 {name=lhi5 sig_type=std_logic lab=CM}
C {lab_pin.sym} 2420 1040 0 1 {name=lhi6 sig_type=std_logic lab=VSS}
T {closed in the low range, at VB so fully on} 2340 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1040 0 0 {name=MPH l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1070 0 1 {name=lhi7 sig_type=std_logic lab=HIB}
C {lab_pin.sym} 2780 1040 0 0 {name=lhi8 sig_type=std_logic lab=HI}
C {lab_pin.sym} 2820 1010 0 1 {name=lhi9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 1040 0 1 {name=lhi10 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1160 0 0 {name=MNH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1130 0 1 {name=lhi11 sig_type=std_logic lab=HIB}
C {lab_pin.sym} 2780 1160 0 0 {name=lhi12 sig_type=std_logic lab=HI}
C {lab_pin.sym} 2820 1190 0 1 {name=lhi13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 1160 0 1 {name=lhi14 sig_type=std_logic lab=VSS}
T {static inverter, long pMOS and short nMOS for low leakage} 2740 1205 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1400 0 0 {name=RIP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 1 {name=lpd1 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1980 1400 0 0 {name=lpd2 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2020 1430 0 1 {name=lpd3 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2020 1400 0 1 {name=lpd4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1400 0 0 {name=RIN w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 1 {name=lpd5 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2380 1400 0 0 {name=lpd6 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2420 1430 0 1 {name=lpd7 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2420 1400 0 1 {name=lpd8 sig_type=std_logic lab=VSS}
T {hold the OTA inputs at VB in power-down, so the hold capacitor keeps VDD - VB and the gate stays at VDD until the first phase 2. Left floating, the follower drove the gate low at wake, 480 uA went into VB and the low range latched at code 8} 1940 1460 0 0 0.15 0.15 {}
