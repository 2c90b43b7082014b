v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 60 0 0 {name=p3 lab=IN}
C {iopin.sym} -400 90 0 0 {name=p4 lab=SUM_IN}
C {iopin.sym} -400 120 0 0 {name=p5 lab=SUM_FB}
C {iopin.sym} -400 150 0 0 {name=p6 lab=VB}
C {iopin.sym} -400 180 0 0 {name=p7 lab=INP}
C {iopin.sym} -400 210 0 0 {name=p8 lab=INN}
C {iopin.sym} -400 240 0 0 {name=p9 lab=GATE}
C {iopin.sym} -400 270 0 0 {name=p10 lab=P1}
C {iopin.sym} -400 300 0 0 {name=p11 lab=P1A}
C {iopin.sym} -400 330 0 0 {name=p12 lab=P2}
C {iopin.sym} -400 360 0 0 {name=p13 lab=JOIN}
C {iopin.sym} -400 390 0 0 {name=p14 lab=PD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MM w=12u l=1u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {memory, gate 0.26 to 0.45 V for J to 2.1 FS, gm/I 12 at 35 uA like the pMOS cell} -60 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=SD1 w=12u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=P1}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=SUM_IN}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {drain switches equal, so the I Ron drop is the same in both phases. 12u keeps the drop near 5 mV at 2.1 FS with VB up to 0.35 V at 1.08 V supply} 340 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=SD2 w=12u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=SUM_FB}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=SPS w=12u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=SUM_IN}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {summing node parked on VB outside phase 1, 12u so the photodiode node starts phase 1 within 5 mV of VB} 1140 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=SJ w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=JOIN}
C {lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=SUM_IN}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {join switch carries up to FS} 1540 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=SPI w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l21 sig_type=std_logic lab=IN}
C {lab_pin.sym} -20 260 0 0 {name=l22 sig_type=std_logic lab=PARK}
C {lab_pin.sym} 20 290 0 1 {name=l23 sig_type=std_logic lab=VB}
C {lab_pin.sym} 20 260 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {input node parked on VB when not joined} -60 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=SCL w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l25 sig_type=std_logic lab=IN}
C {lab_pin.sym} 380 260 0 0 {name=l26 sig_type=std_logic lab=PD}
C {lab_pin.sym} 420 290 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 260 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {input clamp in power-down} 340 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=SIP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l29 sig_type=std_logic lab=INP}
C {lab_pin.sym} 780 260 0 0 {name=l30 sig_type=std_logic lab=P1A}
C {lab_pin.sym} 820 290 0 1 {name=l31 sig_type=std_logic lab=SUM_IN}
C {lab_pin.sym} 820 260 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {sense switch} 740 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=SIN w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l33 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1180 260 0 0 {name=l34 sig_type=std_logic lab=P1A}
C {lab_pin.sym} 1220 290 0 1 {name=l35 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1220 260 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {reference switch} 1140 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=DIP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l37 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1580 260 0 0 {name=l38 sig_type=std_logic lab=P1AB}
C {lab_pin.sym} 1620 290 0 1 {name=l39 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1620 260 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {half-size dummies} 1540 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=DIN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l41 sig_type=std_logic lab=INN}
C {lab_pin.sym} -20 520 0 0 {name=l42 sig_type=std_logic lab=P1AB}
C {lab_pin.sym} 20 550 0 1 {name=l43 sig_type=std_logic lab=INN}
C {lab_pin.sym} 20 520 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 520 0 0 {name=CH model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 400 490 0 0 {name=l45 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 400 550 0 1 {name=l46 sig_type=std_logic lab=INN}
T {hold capacitor 1 pF, matched in both cells. 2 pF on the gate costs 4 degrees of input loop margin} 340 580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 520 0 0 {name=CS model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 800 490 0 0 {name=l47 sig_type=std_logic lab=INP}
C {lab_pin.sym} 800 550 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {holds the sensed voltage, 1 pF keeps the switch injection step near 0.1 mV} 740 580 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 520 0 0 {name=RZ w=0.5u l=35u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 490 0 0 {name=l49 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1200 550 0 1 {name=l50 sig_type=std_logic lab=RM}
T {nulling resistor about 21 kOhm at tt, set with CC for the fastest high-range loop that keeps 58 deg at ff_hot. l=20u left 53 deg, l=25u 56 deg} 1140 580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 520 0 0 {name=CC model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 490 0 0 {name=l51 sig_type=std_logic lab=RM}
C {lab_pin.sym} 1600 550 0 1 {name=l52 sig_type=std_logic lab=DRAIN}
T {Miller capacitor 1.95 pF on the drain, which sits at VB minus I Ron in both phases. SUM_IN steps by the park switch drop and would kick the held gate. 3.9 pF left the high-range loop at 2.5 MHz and a residue of 10 % at the sampling instant} 1540 580 0 0 0.15 0.15 {}
T {park once PD is low and JOIN is low} 740 840 0 0 0.15 0.15 {}
T {Regulated nMOS current memory. The OTA (INP INN GATE) is outside.} -400 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPI1 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l5001 sig_type=std_logic lab=P1B}
C {lab_pin.sym} -20 1600 0 0 {name=l5002 sig_type=std_logic lab=P1A}
C {lab_pin.sym} 20 1570 0 1 {name=l5003 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1600 0 1 {name=l5004 sig_type=std_logic lab=VDD}
T {on in power-down, so short and strong} -60 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1720 0 0 {name=MNI1 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1690 0 1 {name=l5005 sig_type=std_logic lab=P1B}
C {lab_pin.sym} -20 1720 0 0 {name=l5006 sig_type=std_logic lab=P1A}
C {lab_pin.sym} 20 1750 0 1 {name=l5007 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1720 0 1 {name=l5008 sig_type=std_logic lab=VSS}
T {driven from P1A, so SD2 and SPS close 5 ns before SD1 opens. A floating drain would kick the held gate through CC} -60 1765 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=MPI2 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1630 0 1 {name=l5009 sig_type=std_logic lab=P1AB}
C {lab_pin.sym} 380 1600 0 0 {name=l5010 sig_type=std_logic lab=P1A}
C {lab_pin.sym} 420 1570 0 1 {name=l5011 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1600 0 1 {name=l5012 sig_type=std_logic lab=VDD}
T {on in power-down, so short and strong} 340 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1720 0 0 {name=MNI2 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1690 0 1 {name=l5013 sig_type=std_logic lab=P1AB}
C {lab_pin.sym} 380 1720 0 0 {name=l5014 sig_type=std_logic lab=P1A}
C {lab_pin.sym} 420 1750 0 1 {name=l5015 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1720 0 1 {name=l5016 sig_type=std_logic lab=VSS}
T {inv_1 drive for the switch edges} 340 1765 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MPI30 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1630 0 1 {name=l5017 sig_type=std_logic lab=i3_stack0}
C {lab_pin.sym} 780 1600 0 0 {name=l5018 sig_type=std_logic lab=JOIN}
C {lab_pin.sym} 820 1570 0 1 {name=l5019 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1600 0 1 {name=l5020 sig_type=std_logic lab=VDD}
T {series pair, 0.3u for leakage in power-down} 740 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1700 0 0 {name=MPI31 l=0.3u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1730 0 1 {name=l5021 sig_type=std_logic lab=PARK}
C {lab_pin.sym} 780 1700 0 0 {name=l5022 sig_type=std_logic lab=PD}
C {lab_pin.sym} 820 1670 0 1 {name=l5023 sig_type=std_logic lab=i3_stack0}
C {lab_pin.sym} 820 1700 0 1 {name=l5024 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1820 0 0 {name=MNI30 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1790 0 1 {name=l5025 sig_type=std_logic lab=PARK}
C {lab_pin.sym} 780 1820 0 0 {name=l5026 sig_type=std_logic lab=JOIN}
C {lab_pin.sym} 820 1850 0 1 {name=l5027 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1820 0 1 {name=l5028 sig_type=std_logic lab=VSS}
T {inv_1 drive} 740 1865 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1820 0 0 {name=MNI31 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1790 0 1 {name=l5029 sig_type=std_logic lab=PARK}
C {lab_pin.sym} 940 1820 0 0 {name=l5030 sig_type=std_logic lab=PD}
C {lab_pin.sym} 980 1850 0 1 {name=l5031 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1820 0 1 {name=l5032 sig_type=std_logic lab=VSS}
C {iopin.sym} -400 420 0 0 {name=p15 lab=HI}
C {sg13g2_pr/cap_cmim.sym} 2000 520 0 0 {name=CCL model=cap_cmim w=51u l=51u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 490 0 0 {name=lhi1 sig_type=std_logic lab=RM}
C {lab_pin.sym} 2000 550 0 1 {name=lhi2 sig_type=std_logic lab=CCL}
T {adds 3.9 pF of Miller capacitance in the low range, where the loop has time and needs the margin} 1940 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 520 0 0 {name=SCC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 490 0 1 {name=lhi3 sig_type=std_logic lab=CCL}
C {lab_pin.sym} 2380 520 0 0 {name=lhi4 sig_type=std_logic lab=HIB}
C {lab_pin.sym} 2420 550 0 1 {name=lhi5 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 2420 520 0 1 {name=lhi6 sig_type=std_logic lab=VSS}
T {closed in the low range, at VB so fully on} 2340 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 520 0 0 {name=MPH l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 550 0 1 {name=lhi7 sig_type=std_logic lab=HIB}
C {lab_pin.sym} 2780 520 0 0 {name=lhi8 sig_type=std_logic lab=HI}
C {lab_pin.sym} 2820 490 0 1 {name=lhi9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 520 0 1 {name=lhi10 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 640 0 0 {name=MNH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 610 0 1 {name=lhi11 sig_type=std_logic lab=HIB}
C {lab_pin.sym} 2780 640 0 0 {name=lhi12 sig_type=std_logic lab=HI}
C {lab_pin.sym} 2820 670 0 1 {name=lhi13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 640 0 1 {name=lhi14 sig_type=std_logic lab=VSS}
T {static inverter, long pMOS and short nMOS for low leakage} 2740 685 0 0 0.15 0.15 {}
