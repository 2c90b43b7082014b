v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 60 0 0 {name=p3 lab=COPY}
C {iopin.sym} -400 90 0 0 {name=p4 lab=OUT}
C {iopin.sym} -400 120 0 0 {name=p5 lab=PC}
C {iopin.sym} -400 150 0 0 {name=p6 lab=NB}
C {iopin.sym} -400 180 0 0 {name=p7 lab=NC}
C {iopin.sym} -400 210 0 0 {name=p8 lab=VREF}
C {iopin.sym} -400 240 0 0 {name=p9 lab=PD}
C {iopin.sym} -400 270 0 0 {name=p10 lab=PB}
C {iopin.sym} -400 300 0 0 {name=p11 lab=G}
C {iopin.sym} -400 330 0 0 {name=p12 lab=GC}
T {booster output and cascode gate, joined at the top level so the stability testbench can open the booster loop} -400 370 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MC w=32u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=GC}
C {lab_pin.sym} 820 -30 0 1 {name=l11 sig_type=std_logic lab=COPY}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {output cascode, VSG under 0.5 V at 67 uA} 740 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MJB w=32u l=4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=JM}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=JG}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {J sink, mirrors the J reference below, four times the unit area for offset} 1140 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MJC w=64u l=0.5u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=JM}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {J sink cascode, four times wide so the sink sees 0.13 V of VDS in the low range} 1540 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MBT w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 sig_type=std_logic lab=TM}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2020 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {booster tail I_U} 1940 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MBTC w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 sig_type=std_logic lab=T}
C {lab_pin.sym} 2380 0 0 0 {name=l26 sig_type=std_logic lab=NC}
C {lab_pin.sym} 2420 30 0 1 {name=l27 sig_type=std_logic lab=TM}
C {lab_pin.sym} 2420 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {tail cascode} 2340 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MBA w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l29 sig_type=std_logic lab=FA}
C {lab_pin.sym} 2780 0 0 0 {name=l30 sig_type=std_logic lab=COPY}
C {lab_pin.sym} 2820 30 0 1 {name=l31 sig_type=std_logic lab=T}
C {lab_pin.sym} 2820 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {booster pair, COPY side} 2740 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MBB w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l33 sig_type=std_logic lab=FB}
C {lab_pin.sym} -20 250 0 0 {name=l34 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 280 0 1 {name=l35 sig_type=std_logic lab=T}
C {lab_pin.sym} 20 250 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {booster pair, VREF side} -60 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=MSA w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 280 0 1 {name=l37 sig_type=std_logic lab=FA}
C {lab_pin.sym} 380 250 0 0 {name=l38 sig_type=std_logic lab=PB}
C {lab_pin.sym} 420 220 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 250 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {fold source I_U} 340 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=MSB w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 280 0 1 {name=l41 sig_type=std_logic lab=FB}
C {lab_pin.sym} 780 250 0 0 {name=l42 sig_type=std_logic lab=PB}
C {lab_pin.sym} 820 220 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 250 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {fold source I_U} 740 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=MFA w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 280 0 1 {name=l45 sig_type=std_logic lab=G}
C {lab_pin.sym} 1180 250 0 0 {name=l46 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1220 220 0 1 {name=l47 sig_type=std_logic lab=FA}
C {lab_pin.sym} 1220 250 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {fold cascode} 1140 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 250 0 0 {name=MFB w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 280 0 1 {name=l49 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1580 250 0 0 {name=l50 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1620 220 0 1 {name=l51 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1620 250 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {fold cascode} 1540 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 250 0 0 {name=MMA w=1u l=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 220 0 1 {name=l53 sig_type=std_logic lab=G}
C {lab_pin.sym} 1980 250 0 0 {name=l54 sig_type=std_logic lab=DB}
C {lab_pin.sym} 2020 280 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 250 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {fold mirror, long to cut the offset from unequal drains} 1940 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 250 0 0 {name=MMB w=1u l=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 220 0 1 {name=l57 sig_type=std_logic lab=DB}
C {lab_pin.sym} 2380 250 0 0 {name=l58 sig_type=std_logic lab=DB}
C {lab_pin.sym} 2420 280 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 250 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {fold mirror} 2340 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2800 250 0 0 {name=C1 model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 220 0 0 {name=l61 sig_type=std_logic lab=G}
C {lab_pin.sym} 2800 280 0 0 {name=l62 sig_type=std_logic lab=VDD}
T {booster pole, 0.25 pF, 58.8 deg at ff_hot with 0.15 pF} 2740 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPG w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l63 sig_type=std_logic lab=G}
C {lab_pin.sym} -20 500 0 0 {name=l64 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 20 470 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 500 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {cascode off in power-down} -60 560 0 0 0.15 0.15 {}
T {J reference: the output sink copies the same PB/PC source that feeds the replica divider, so the two J match without a systematic NB against PB error} 0 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MJP w=64u l=4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l71 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 830 0 1 {name=l72 sig_type=std_logic lab=JPM}
C {lab_pin.sym} 20 800 0 1 {name=l73 sig_type=std_logic lab=VDD}
T {as the replica feed, four times the unit area for offset} -60 860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MJPC w=32u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l74 sig_type=std_logic lab=JPM}
C {lab_pin.sym} 380 800 0 0 {name=l75 sig_type=std_logic lab=PC}
C {lab_pin.sym} 420 830 0 1 {name=l76 sig_type=std_logic lab=JG}
C {lab_pin.sym} 420 800 0 1 {name=l77 sig_type=std_logic lab=VDD}
T {its cascode, as the replica feed} 340 860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MJRC w=64u l=0.5u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l78 sig_type=std_logic lab=JG}
C {lab_pin.sym} 780 800 0 0 {name=l79 sig_type=std_logic lab=NC}
C {lab_pin.sym} 820 830 0 1 {name=l80 sig_type=std_logic lab=JRM}
C {lab_pin.sym} 820 800 0 1 {name=l81 sig_type=std_logic lab=VSS}
T {mirror input cascode, as wide as the sink cascode} 740 860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MJRB w=32u l=4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l82 sig_type=std_logic lab=JRM}
C {lab_pin.sym} 1180 800 0 0 {name=l83 sig_type=std_logic lab=JG}
C {lab_pin.sym} 1220 830 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 800 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {wide-swing mirror input, same VDS as the sink} 1140 860 0 0 0.15 0.15 {}
