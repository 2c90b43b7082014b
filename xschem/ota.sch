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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPD w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=SRC}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {power-down switch in series with the tail} -60 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MT w=12u l=2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=PB}
C {lab_pin.sym} 420 -30 0 1 {name=l7 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {tail 3 I_U, no cascode to keep 0.3 V of headroom. 2 I_U left the high-range input loop too slow for a 220 ns phase} 340 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MIP w=32u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 sig_type=std_logic lab=FA}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} 820 -30 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=TAIL}
T {input pair in weak inversion for gm, bulk on the tail lowers VSG} 740 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MIN w=32u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MSA w=8u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=FA}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {fold sinks 4 I_U each, above the whole tail, so a slewing side never starves its cascode. With 2 I_U the high range overshot to 9 FS at ss_cold after a large step} 1540 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MSB w=8u l=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l21 sig_type=std_logic lab=FB}
C {lab_pin.sym} -20 260 0 0 {name=l22 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 290 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=MCA w=12u l=0.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l25 sig_type=std_logic lab=DA}
C {lab_pin.sym} 380 260 0 0 {name=l26 sig_type=std_logic lab=NC}
C {lab_pin.sym} 420 290 0 1 {name=l27 sig_type=std_logic lab=FA}
C {lab_pin.sym} 420 260 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {NC cascodes} 340 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=MCB w=12u l=0.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 780 260 0 0 {name=l30 sig_type=std_logic lab=NC}
C {lab_pin.sym} 820 290 0 1 {name=l31 sig_type=std_logic lab=FB}
C {lab_pin.sym} 820 260 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MKA w=12u l=0.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l33 sig_type=std_logic lab=MA}
C {lab_pin.sym} 1180 260 0 0 {name=l34 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1220 230 0 1 {name=l35 sig_type=std_logic lab=LA}
C {lab_pin.sym} 1220 260 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {low-voltage cascode mirror, 2.5 I_U a side} 1140 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=MKB w=12u l=0.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=l37 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1580 260 0 0 {name=l38 sig_type=std_logic lab=PC}
C {lab_pin.sym} 1620 230 0 1 {name=l39 sig_type=std_logic lab=LB}
C {lab_pin.sym} 1620 260 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MLA w=12u l=2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l41 sig_type=std_logic lab=LA}
C {lab_pin.sym} -20 520 0 0 {name=l42 sig_type=std_logic lab=MA}
C {lab_pin.sym} 20 490 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 520 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {three PB units for 2.5 I_U} -60 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 520 0 0 {name=MLB w=12u l=2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 550 0 1 {name=l45 sig_type=std_logic lab=LB}
C {lab_pin.sym} 380 520 0 0 {name=l46 sig_type=std_logic lab=MA}
C {lab_pin.sym} 420 490 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 520 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 520 0 0 {name=MTA w=4u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 1 {name=l49 sig_type=std_logic lab=MA}
C {lab_pin.sym} 780 520 0 0 {name=l50 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 820 550 0 1 {name=l51 sig_type=std_logic lab=DA}
C {lab_pin.sym} 820 520 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {the A-side cascode drain DA follows OUT, so both nMOS stacks see the same voltages at the low nMOS memory gate. Their conductances cancel in the mirror} 740 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=MFT w=8u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 550 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 520 0 0 {name=l54 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1220 490 0 1 {name=l55 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 1220 520 0 1 {name=l56 sig_type=std_logic lab=TRACK}
T {follower in its own well, two 4u fingers. DA sits within 20 mV of OUT at tt and ff_hot in the high range (down to -38 mV at ss_cold) and 16 to 56 mV above it in the low range. The closer DA follows OUT, the less the offset moves with the cell current, but a cancellation that overshoots turns the DC gain negative, so keep MTA no wider} 1140 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=MFB w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 550 0 1 {name=l57 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 1580 520 0 0 {name=l58 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1620 490 0 1 {name=l59 sig_type=std_logic lab=SRC}
C {lab_pin.sym} 1620 520 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {one PB unit, off with the tail in power-down} 1540 580 0 0 0.15 0.15 {}
T {Folded cascode, pMOS input pair. Biased from PB PC NB NC.} -400 360 0 0 0.2 0.2 {}
