* made-up output mirror, schematic
.subckt output_mirror VDD VSS COPY OUT PC NC PB
XMC OUT GC COPY VDD sg13_lv_pmos w=32u l=0.5u ng=8 m=1
XMJB JM JG VSS VSS sg13_lv_nmos w=32u l=4u ng=16 m=1
XMJC OUT NC JM VSS sg13_lv_nmos w=64u l=0.5u ng=16 m=1
XMJP JPM PB VDD VDD sg13_lv_pmos w=64u l=4u ng=16 m=1
XC1 G VDD cap_cmim w=13u l=13u m=1
.ends
