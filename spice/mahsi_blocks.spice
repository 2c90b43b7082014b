* MAHSI blocks and their wiring

* controller rail, power-down, power-on clear and output clamps
xsupply VDD VSS EN PD VDDL CLEAR_N PREPARE RUN HI B0 B1 B2 B3 B4 B5 logic_supply

* phases
xphase VDD VSS CLK PREPARE RUN P1 P1A P2 P2A JOIN phase_generator

* bias and VB
xbias VDD VSS PD HI VB PB PC NB NC VREF VB vb_generator

* input cell and its amplifier
xota_in VDD VSS INP_IN INN_IN GATE_IN PB PC NB NC PD ota
xin VDD VSS IN SUM_IN SUM_FB VB INP_IN INN_IN GATE_IN P1 P1A P2 JOIN PD HI input_cell

* feedback cell and its amplifier
xota_fb VDD VSS INP_FB INN_FB GATE_FB PB PC NB NC PD ota
xfb VDD VSS SUM_FB MOCD_IN COPY VB INP_FB INN_FB GATE_FB P1 P2 P2A PC VREF PD HI BM BM BK BK feedback_cell

* divider: KEEP and the replica share to the input summing node, LOSS into VB
xmocd MOCD_IN SUM_IN VB SUM_IN B0 B1 B2 B3 B4 B5 HI PB PC VDD VSS mocd

* output copy to OUT less J
xout VDD VSS COPY OUT PC NB NC VREF PD PB GO GO output_mirror

* estimated wiring between the blocks
cw_sum_in SUM_IN VSS 30f
cw_sum_fb SUM_FB VSS 30f
cw_mocd MOCD_IN VSS 20f
cw_copy COPY VSS 20f
cw_vb VB VSS 100f
cw_in IN VSS 50f
cw_out OUT VSS 50f
