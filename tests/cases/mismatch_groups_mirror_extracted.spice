* made-up output mirror, extracted with its fingers merged
.subckt output_mirror VDD VSS COPY OUT PC NC PB
X0 COPY gc OUT VDD sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=3.2e-05 l=0.5u pre_layout=0 ng=8
X1 VSS jg jm VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=3.2e-05 l=4u pre_layout=0 ng=16
X2 jm NC OUT VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=6.4e-05 l=0.5u pre_layout=0 ng=16
X3 jpm PB VDD VDD sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=6.4e-05 l=4u pre_layout=0 ng=16
X4 g VDD cap_cmim l=13u w=13u
Cw0 OUT VSS 1e-15
.ends output_mirror
