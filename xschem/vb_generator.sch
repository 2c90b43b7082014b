v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 60 0 0 {name=p3 lab=PD}
C {iopin.sym} -400 90 0 0 {name=p4 lab=HI}
C {iopin.sym} -400 120 0 0 {name=p5 lab=VB}
C {iopin.sym} -400 150 0 0 {name=p6 lab=PB}
C {iopin.sym} -400 180 0 0 {name=p7 lab=PC}
C {iopin.sym} -400 210 0 0 {name=p8 lab=NB}
C {iopin.sym} -400 240 0 0 {name=p9 lab=NC}
C {iopin.sym} -400 270 0 0 {name=p10 lab=VREF}
C {iopin.sym} -400 300 0 0 {name=p11 lab=VBS}
T {VB sense, joined to VB at the level above so a probe can open the loop} -380 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPDI w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {PD inverter} -60 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNDI w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=PD}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {PD inverter} 340 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPHI w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 sig_type=std_logic lab=HIB}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=HI}
C {lab_pin.sym} 820 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {HI inverter} 740 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNHI w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=HIB}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=HI}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {HI inverter} 1140 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP1 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l17 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1620 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {core pMOS unit, same finger as every PG copy} 1540 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP2 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l21 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2020 -30 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {core pMOS unit} 1940 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MN1 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 sig_type=std_logic lab=NG}
C {lab_pin.sym} 2380 0 0 0 {name=l26 sig_type=std_logic lab=NG}
C {lab_pin.sym} 2420 30 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {core nMOS unit, weak inversion at 0.55 uA} 2340 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MN2 w=16u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l29 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2780 0 0 0 {name=l30 sig_type=std_logic lab=NG}
C {lab_pin.sym} 2820 30 0 1 {name=l31 sig_type=std_logic lab=RS}
C {lab_pin.sym} 2820 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {K = 8 fingers, n UT ln 8 across R1} 2740 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 250 0 0 {name=R1 w=0.5u l=298u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 0 {name=l33 sig_type=std_logic lab=RS}
C {lab_pin.sym} 0 280 0 0 {name=l34 sig_type=std_logic lab=RSB}
T {154 kOhm sets 0.55 uA at tt} -60 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MRS w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l35 sig_type=std_logic lab=RSB}
C {lab_pin.sym} 380 250 0 0 {name=l36 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 420 280 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 250 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {opens R1 in power-down, MN2 leaked 63 nA at ff_hot} 340 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=MPGO w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 280 0 1 {name=l39 sig_type=std_logic lab=PG}
C {lab_pin.sym} 780 250 0 0 {name=l40 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 820 220 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 250 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {power-down: core pMOS off} 740 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MNGO w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l43 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1180 250 0 0 {name=l44 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 280 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 250 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {power-down: core nMOS off} 1140 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 250 0 0 {name=MSU1 w=0.15u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 280 0 1 {name=l47 sig_type=std_logic lab=ST}
C {lab_pin.sym} 1580 250 0 0 {name=l48 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1620 220 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 250 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {start-up pull-up, about 0.2 uA} 1540 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 250 0 0 {name=MSU2 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 220 0 1 {name=l51 sig_type=std_logic lab=ST}
C {lab_pin.sym} 1980 250 0 0 {name=l52 sig_type=std_logic lab=NG}
C {lab_pin.sym} 2020 280 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 250 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {core copy overrides the pull-up once running} 1940 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 250 0 0 {name=MSU3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 220 0 1 {name=l55 sig_type=std_logic lab=ST}
C {lab_pin.sym} 2380 250 0 0 {name=l56 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2420 280 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 250 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {start-up off in power-down} 2340 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 250 0 0 {name=MSU4 w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 220 0 1 {name=l59 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2780 250 0 0 {name=l60 sig_type=std_logic lab=ST}
C {lab_pin.sym} 2820 280 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 250 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {start-up kick into the pMOS diode} 2740 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MSNC w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l63 sig_type=std_logic lab=NC}
C {lab_pin.sym} -20 500 0 0 {name=l64 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 470 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 500 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {I_U into NC} -60 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MSNCH w=28u l=2u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l67 sig_type=std_logic lab=SNCH}
C {lab_pin.sym} 380 500 0 0 {name=l68 sig_type=std_logic lab=PG}
C {lab_pin.sym} 420 470 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 500 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {7 more units with HI} 340 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MWNC w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=l71 sig_type=std_logic lab=NC}
C {lab_pin.sym} 780 500 0 0 {name=l72 sig_type=std_logic lab=HIB}
C {lab_pin.sym} 820 470 0 1 {name=l73 sig_type=std_logic lab=SNCH}
C {lab_pin.sym} 820 500 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {range switch in the drain} 740 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MSNB w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l75 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1180 500 0 0 {name=l76 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1220 470 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 500 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {I_U into NB} 1140 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MSNBH w=28u l=2u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 530 0 1 {name=l79 sig_type=std_logic lab=SNBH}
C {lab_pin.sym} 1580 500 0 0 {name=l80 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1620 470 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 500 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {7 more units with HI} 1540 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=MWNB w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 530 0 1 {name=l83 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1980 500 0 0 {name=l84 sig_type=std_logic lab=HIB}
C {lab_pin.sym} 2020 470 0 1 {name=l85 sig_type=std_logic lab=SNBH}
C {lab_pin.sym} 2020 500 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {range switch in the drain} 1940 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 500 0 0 {name=MNCA w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=l87 sig_type=std_logic lab=NC}
C {lab_pin.sym} 2380 500 0 0 {name=l88 sig_type=std_logic lab=NC}
C {lab_pin.sym} 2420 530 0 1 {name=l89 sig_type=std_logic lab=NCM}
C {lab_pin.sym} 2420 500 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {NC self-cascode, as the contract} 2340 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 500 0 0 {name=MNCB w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 470 0 1 {name=l91 sig_type=std_logic lab=NCM}
C {lab_pin.sym} 2780 500 0 0 {name=l92 sig_type=std_logic lab=NC}
C {lab_pin.sym} 2820 530 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 500 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {NC self-cascode, as the contract} 2740 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MNBC w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l95 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 750 0 0 {name=l96 sig_type=std_logic lab=NC}
C {lab_pin.sym} 20 780 0 1 {name=l97 sig_type=std_logic lab=NBM}
C {lab_pin.sym} 20 750 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {NB wide-swing reference, as the contract} -60 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=MNBM w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 720 0 1 {name=l99 sig_type=std_logic lab=NBM}
C {lab_pin.sym} 380 750 0 0 {name=l100 sig_type=std_logic lab=NB}
C {lab_pin.sym} 420 780 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 750 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {NB wide-swing reference, as the contract} 340 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 750 0 0 {name=MSPC w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 720 0 1 {name=l103 sig_type=std_logic lab=SPCM}
C {lab_pin.sym} 780 750 0 0 {name=l104 sig_type=std_logic lab=NB}
C {lab_pin.sym} 820 780 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 750 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {I_U out of PC, an NB/NC consumer so it follows HI} 740 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=MSPCC w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l107 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1180 750 0 0 {name=l108 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1220 780 0 1 {name=l109 sig_type=std_logic lab=SPCM}
C {lab_pin.sym} 1220 750 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {cascode, a plain NG copy was 30 percent high} 1140 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 750 0 0 {name=MSPB w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 720 0 1 {name=l111 sig_type=std_logic lab=SPBM}
C {lab_pin.sym} 1580 750 0 0 {name=l112 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1620 780 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 750 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {I_U out of PB, an NB/NC consumer} 1540 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 750 0 0 {name=MSPBC w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 720 0 1 {name=l115 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1980 750 0 0 {name=l116 sig_type=std_logic lab=NC}
C {lab_pin.sym} 2020 780 0 1 {name=l117 sig_type=std_logic lab=SPBM}
C {lab_pin.sym} 2020 750 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {cascode} 1940 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 750 0 0 {name=MPCA w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 780 0 1 {name=l119 sig_type=std_logic lab=PC}
C {lab_pin.sym} 2380 750 0 0 {name=l120 sig_type=std_logic lab=PC}
C {lab_pin.sym} 2420 720 0 1 {name=l121 sig_type=std_logic lab=PCM}
C {lab_pin.sym} 2420 750 0 1 {name=l122 sig_type=std_logic lab=VDD}
T {PC self-cascode, as the contract} 2340 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 750 0 0 {name=MPCB w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 780 0 1 {name=l123 sig_type=std_logic lab=PCM}
C {lab_pin.sym} 2780 750 0 0 {name=l124 sig_type=std_logic lab=PC}
C {lab_pin.sym} 2820 720 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 750 0 1 {name=l126 sig_type=std_logic lab=VDD}
T {PC self-cascode, as the contract} 2740 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPBC w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l127 sig_type=std_logic lab=PB}
C {lab_pin.sym} -20 1000 0 0 {name=l128 sig_type=std_logic lab=PC}
C {lab_pin.sym} 20 970 0 1 {name=l129 sig_type=std_logic lab=PBM}
C {lab_pin.sym} 20 1000 0 1 {name=l130 sig_type=std_logic lab=VDD}
T {PB wide-swing reference, as the contract} -60 1060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MPBM w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1030 0 1 {name=l131 sig_type=std_logic lab=PBM}
C {lab_pin.sym} 380 1000 0 0 {name=l132 sig_type=std_logic lab=PB}
C {lab_pin.sym} 420 970 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1000 0 1 {name=l134 sig_type=std_logic lab=VDD}
T {PB wide-swing reference, as the contract} 340 1060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MCNC w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l135 sig_type=std_logic lab=NC}
C {lab_pin.sym} 780 1000 0 0 {name=l136 sig_type=std_logic lab=PD}
C {lab_pin.sym} 820 1030 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1000 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {NC clamp to VSS} 740 1060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MCNB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l139 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1180 1000 0 0 {name=l140 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 1030 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {NB clamp to VSS} 1140 1060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=MCPC w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1030 0 1 {name=l143 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1580 1000 0 0 {name=l144 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1620 970 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1000 0 1 {name=l146 sig_type=std_logic lab=VDD}
T {PC clamp to VDD} 1540 1060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=MCPB w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1030 0 1 {name=l147 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1980 1000 0 0 {name=l148 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 2020 970 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1000 0 1 {name=l150 sig_type=std_logic lab=VDD}
T {PB clamp to VDD} 1940 1060 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2400 1000 0 0 {name=RA w=0.5u l=692u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 970 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 1030 0 0 {name=l152 sig_type=std_logic lab=VREF}
T {VREF upper leg, 0.30 V at tt with RB} 2340 1060 0 0 0.15 0.15 {}
T {A PTAT current on a resistor alone spread the drop from 0.24 to 0.36 V, so two thirds of it is taken from the MD diode, which moves 7 mV over the corners.} 2340 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2800 1000 0 0 {name=RB w=0.5u l=1268u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 970 0 0 {name=l153 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2800 1030 0 0 {name=l154 sig_type=std_logic lab=VD}
T {VREF lower leg to the diode, diode share RA/(RA+RB) = 0.35} 2740 1060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=MD w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1280 0 1 {name=l155 sig_type=std_logic lab=VD}
C {lab_pin.sym} -20 1250 0 0 {name=l156 sig_type=std_logic lab=VD}
C {lab_pin.sym} 20 1220 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1250 0 1 {name=l158 sig_type=std_logic lab=VDD}
T {VREF diode, 0.54 to 0.55 V over the corners} -60 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1250 0 0 {name=MSV w=2u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1220 0 1 {name=l159 sig_type=std_logic lab=SVM}
C {lab_pin.sym} 380 1250 0 0 {name=l160 sig_type=std_logic lab=NG}
C {lab_pin.sym} 420 1280 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1250 0 1 {name=l162 sig_type=std_logic lab=VSS}
T {VREF sink, core copy so both ranges see the same drop, L=4u because at 2u it ran 30 percent high} 340 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1250 0 0 {name=MDS w=4u l=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1220 0 1 {name=l163 sig_type=std_logic lab=DSM}
C {lab_pin.sym} 780 1250 0 0 {name=l164 sig_type=std_logic lab=NG}
C {lab_pin.sym} 820 1280 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1250 0 1 {name=l166 sig_type=std_logic lab=VSS}
T {diode current, two core copies keep MD on against the RB current} 740 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1250 0 0 {name=MPA w=0.5u l=80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 1 {name=l167 sig_type=std_logic lab=VX}
C {lab_pin.sym} 1180 1250 0 0 {name=l168 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1220 1280 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1250 0 1 {name=l170 sig_type=std_logic lab=VSS}
T {pinch-off pair, linear part, gate at VDD} 1140 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1250 0 0 {name=MPB w=0.5u l=80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1220 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 1250 0 0 {name=l172 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1620 1280 0 1 {name=l173 sig_type=std_logic lab=VX}
C {lab_pin.sym} 1620 1250 0 1 {name=l174 sig_type=std_logic lab=VSS}
T {pinch-off pair, saturated part, matched to MPA} 1540 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1250 0 0 {name=MOT w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1280 0 1 {name=l175 sig_type=std_logic lab=OTM}
C {lab_pin.sym} 1980 1250 0 0 {name=l176 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2020 1220 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1250 0 1 {name=l178 sig_type=std_logic lab=VDD}
T {amplifier tail I_U, follows HI for start-up slew} 1940 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1250 0 0 {name=MOTC w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1280 0 1 {name=l179 sig_type=std_logic lab=OT}
C {lab_pin.sym} 2380 1250 0 0 {name=l180 sig_type=std_logic lab=PC}
C {lab_pin.sym} 2420 1220 0 1 {name=l181 sig_type=std_logic lab=OTM}
C {lab_pin.sym} 2420 1250 0 1 {name=l182 sig_type=std_logic lab=VDD}
T {tail cascode} 2340 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1250 0 0 {name=MOA w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1280 0 1 {name=l183 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2780 1250 0 0 {name=l184 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 2820 1220 0 1 {name=l185 sig_type=std_logic lab=OT}
C {lab_pin.sym} 2820 1250 0 1 {name=l186 sig_type=std_logic lab=VDD}
T {input pair, VB sense side drives VG} 2740 1310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MOB w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l187 sig_type=std_logic lab=OD}
C {lab_pin.sym} -20 1500 0 0 {name=l188 sig_type=std_logic lab=VX}
C {lab_pin.sym} 20 1470 0 1 {name=l189 sig_type=std_logic lab=OT}
C {lab_pin.sym} 20 1500 0 1 {name=l190 sig_type=std_logic lab=VDD}
T {input pair, VX side} -60 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MOL1 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l191 sig_type=std_logic lab=OLB}
C {lab_pin.sym} 380 1500 0 0 {name=l192 sig_type=std_logic lab=OD}
C {lab_pin.sym} 420 1530 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1500 0 1 {name=l194 sig_type=std_logic lab=VSS}
T {wide-swing mirror load, equal drains remove a 13 mV offset} 340 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MOL2 w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l195 sig_type=std_logic lab=OLA}
C {lab_pin.sym} 780 1500 0 0 {name=l196 sig_type=std_logic lab=OD}
C {lab_pin.sym} 820 1530 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1500 0 1 {name=l198 sig_type=std_logic lab=VSS}
T {wide-swing mirror load} 740 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MOLC1 w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l199 sig_type=std_logic lab=OD}
C {lab_pin.sym} 1180 1500 0 0 {name=l200 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1220 1530 0 1 {name=l201 sig_type=std_logic lab=OLB}
C {lab_pin.sym} 1220 1500 0 1 {name=l202 sig_type=std_logic lab=VSS}
T {load cascode} 1140 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=MOLC2 w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l203 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1580 1500 0 0 {name=l204 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1620 1530 0 1 {name=l205 sig_type=std_logic lab=OLA}
C {lab_pin.sym} 1620 1500 0 1 {name=l206 sig_type=std_logic lab=VSS}
T {load cascode} 1540 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1500 0 0 {name=C1 model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 0 {name=l207 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2000 1530 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {outer loop pole, 1.2 pF, 77 degrees or more at every corner and load} 1940 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1500 0 0 {name=MIB w=16u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1530 0 1 {name=l209 sig_type=std_logic lab=X}
C {lab_pin.sym} 2380 1500 0 0 {name=l210 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2420 1470 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 1500 0 1 {name=l212 sig_type=std_logic lab=VDD}
T {follower current 2.2 uA, also the VB standing current} 2340 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1500 0 0 {name=MIBH w=48u l=2u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1530 0 1 {name=l213 sig_type=std_logic lab=IBH}
C {lab_pin.sym} 2780 1500 0 0 {name=l214 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2820 1470 0 1 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 1500 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {6.6 uA more with HI} 2740 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1750 0 0 {name=MWIB w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1780 0 1 {name=l217 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 1750 0 0 {name=l218 sig_type=std_logic lab=HIB}
C {lab_pin.sym} 20 1720 0 1 {name=l219 sig_type=std_logic lab=IBH}
C {lab_pin.sym} 20 1750 0 1 {name=l220 sig_type=std_logic lab=VDD}
T {range switch in the drain} -60 1810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1750 0 0 {name=M1 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1720 0 1 {name=l221 sig_type=std_logic lab=X}
C {lab_pin.sym} 380 1750 0 0 {name=l222 sig_type=std_logic lab=VG}
C {lab_pin.sym} 420 1780 0 1 {name=l223 sig_type=std_logic lab=VB}
C {lab_pin.sym} 420 1750 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {flipped follower, constant current} 340 1810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1750 0 0 {name=MFH w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1780 0 1 {name=l225 sig_type=std_logic lab=FD}
C {lab_pin.sym} 780 1750 0 0 {name=l226 sig_type=std_logic lab=PD}
C {lab_pin.sym} 820 1720 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1750 0 1 {name=l228 sig_type=std_logic lab=VDD}
T {opens the follower drain in power-down, it leaked 10 nA at ff_hot} 740 1810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1750 0 0 {name=MF w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1720 0 1 {name=l229 sig_type=std_logic lab=FD}
C {lab_pin.sym} 1180 1750 0 0 {name=l230 sig_type=std_logic lab=X}
C {lab_pin.sym} 1220 1780 0 1 {name=l231 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1220 1750 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {level shift, keeps M1 saturated when VX is 0.35 V at ff_hot} 1140 1810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1750 0 0 {name=MFS w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1720 0 1 {name=l233 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1580 1750 0 0 {name=l234 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1620 1780 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1750 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {follower current I_U} 1540 1810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1750 0 0 {name=M2 w=3u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1720 0 1 {name=l237 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1980 1750 0 0 {name=l238 sig_type=std_logic lab=G2}
C {lab_pin.sym} 2020 1780 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1750 0 1 {name=l240 sig_type=std_logic lab=VSS}
T {VB sink, low range} 1940 1810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1750 0 0 {name=M2H w=9u l=0.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1720 0 1 {name=l241 sig_type=std_logic lab=M2H}
C {lab_pin.sym} 2380 1750 0 0 {name=l242 sig_type=std_logic lab=G2}
C {lab_pin.sym} 2420 1780 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 1750 0 1 {name=l244 sig_type=std_logic lab=VSS}
T {VB sink, added with HI, 14 fingers left 42 degrees at 150 uA} 2340 1810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1750 0 0 {name=MWM2 w=10u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1720 0 1 {name=l245 sig_type=std_logic lab=VB}
C {lab_pin.sym} 2780 1750 0 0 {name=l246 sig_type=std_logic lab=HI}
C {lab_pin.sym} 2820 1780 0 1 {name=l247 sig_type=std_logic lab=M2H}
C {lab_pin.sym} 2820 1750 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {range switch, 4 mV at 150 uA} 2740 1810 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=C2 model=cap_cmim w=70u l=70u m=2 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l249 sig_type=std_logic lab=VB}
C {lab_pin.sym} 0 2030 0 0 {name=l250 sig_type=std_logic lab=VSS}
T {14.7 pF on VB, holds the charge of a load step} -60 2060 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 2000 0 0 {name=R3 w=0.5u l=224u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1970 0 0 {name=l251 sig_type=std_logic lab=X}
C {lab_pin.sym} 400 2030 0 0 {name=l252 sig_type=std_logic lab=XR}
T {follower loop zero, 112 kOhm alone in the high range} 340 2060 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 2000 0 0 {name=R4 w=0.5u l=576u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1970 0 0 {name=l253 sig_type=std_logic lab=XR}
C {lab_pin.sym} 800 2030 0 0 {name=l254 sig_type=std_logic lab=XZ}
T {added in the low range, where gm of M1 is 4x lower} 740 2060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=MWRZ w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l255 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1180 2000 0 0 {name=l256 sig_type=std_logic lab=HI}
C {lab_pin.sym} 1220 2030 0 1 {name=l257 sig_type=std_logic lab=XZ}
C {lab_pin.sym} 1220 2000 0 1 {name=l258 sig_type=std_logic lab=VSS}
T {shorts R4 with HI, gm of M1 is 4x, nMOS half of a transmission gate} 1140 2060 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2000 0 0 {name=C3 model=cap_cmim w=17.5u l=17.5u m=2 spiceprefix=X}
C {lab_pin.sym} 1600 1970 0 0 {name=l259 sig_type=std_logic lab=XZ}
C {lab_pin.sym} 1600 2030 0 0 {name=l260 sig_type=std_logic lab=VSS}
T {0.9 pF on X. With 14.7 pF the 2.2 uA follower current slewed X at 0.15 V/us, so a 5 uA step lifted VB 30 mV and rang.} 1540 2060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2000 0 0 {name=MCVG w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 1 {name=l261 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1980 2000 0 0 {name=l262 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2020 2030 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 2000 0 1 {name=l264 sig_type=std_logic lab=VSS}
T {power-down clamp} 1940 2060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2000 0 0 {name=MCX w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1970 0 1 {name=l265 sig_type=std_logic lab=X}
C {lab_pin.sym} 2380 2000 0 0 {name=l266 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2420 2030 0 1 {name=l267 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 2000 0 1 {name=l268 sig_type=std_logic lab=VSS}
T {power-down clamp} 2340 2060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2000 0 0 {name=MCG2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1970 0 1 {name=l269 sig_type=std_logic lab=G2}
C {lab_pin.sym} 2780 2000 0 0 {name=l270 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2820 2030 0 1 {name=l271 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 2000 0 1 {name=l272 sig_type=std_logic lab=VSS}
T {power-down clamp} 2740 2060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2250 0 0 {name=MCVB w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2220 0 1 {name=l273 sig_type=std_logic lab=VB}
C {lab_pin.sym} -20 2250 0 0 {name=l274 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 2280 0 1 {name=l275 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2250 0 1 {name=l276 sig_type=std_logic lab=VSS}
T {VB to VSS in power-down} -60 2310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2250 0 0 {name=MSVW w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2220 0 1 {name=l277 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 380 2250 0 0 {name=l278 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 420 2280 0 1 {name=l279 sig_type=std_logic lab=SVM}
C {lab_pin.sym} 420 2250 0 1 {name=l280 sig_type=std_logic lab=VSS}
T {stacks MSV off in power-down, alone it leaked 10 nA at ff_hot} 340 2310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2250 0 0 {name=MDSW w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2220 0 1 {name=l281 sig_type=std_logic lab=VD}
C {lab_pin.sym} 780 2250 0 0 {name=l282 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 820 2280 0 1 {name=l283 sig_type=std_logic lab=DSM}
C {lab_pin.sym} 820 2250 0 1 {name=l284 sig_type=std_logic lab=VSS}
T {stacks MDS off in power-down, alone it leaked 21 nA} 740 2310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2250 0 0 {name=MWRZP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2220 0 1 {name=l285 sig_type=std_logic lab=XZ}
C {lab_pin.sym} 1180 2250 0 0 {name=l286 sig_type=std_logic lab=HIB}
C {lab_pin.sym} 1220 2280 0 1 {name=l287 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1220 2250 0 1 {name=l288 sig_type=std_logic lab=VDD}
T {pMOS half of the R4 switch. At full load X rises near 1 V, the nMOS alone opened and R4 made VB ring.} 1140 2310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2250 0 0 {name=MCVX w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2220 0 1 {name=l289 sig_type=std_logic lab=VX}
C {lab_pin.sym} 1580 2250 0 0 {name=l290 sig_type=std_logic lab=PD_LATE}
C {lab_pin.sym} 1620 2280 0 1 {name=l291 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 2250 0 1 {name=l292 sig_type=std_logic lab=VSS}
T {Holds VX at VSS until about 60 ns after PDB has risen. Left floating, VX sat near 0.75 V in power-down and the pinch-off gates' edge kicked it to 3.5 V, so VB followed to 0.44 V.} 1540 2310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 2250 0 0 {name=RPDL w=0.5u l=200u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2220 0 0 {name=l293 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2000 2280 0 0 {name=l294 sig_type=std_logic lab=PD_LATE}
T {clamp release delay} 1940 2310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2400 2250 0 0 {name=CPDL model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 2220 0 0 {name=l295 sig_type=std_logic lab=PD_LATE}
C {lab_pin.sym} 2400 2280 0 0 {name=l296 sig_type=std_logic lab=VSS}
T {clamp release delay} 2340 2310 0 0 0.15 0.15 {}
