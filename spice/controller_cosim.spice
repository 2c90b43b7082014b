* Controller bridges for d_cosim

* inputs switch at half the supply
* Every input but the clock reaches Icarus 250 ps late, so an input that ties with
* a clock edge misses it, as the setup time of the kit's latch makes it (0.23 to
* 0.33 ns in the typical Liberty at the benches' 1.6 ns edges).
.model controller_adc_clock adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model controller_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=250p fall_delay=250p

* outputs leave Icarus 450 ps after the clock, so PREPARE crosses half the supply
* 0.54 ns after it, as on the transistor netlist (0.536 ns)
.param controller_delay=450p

* output edges of the kit's cells at their loads in the filter
* Each ramp runs rail to rail in 1.25 times the 10 to 90 % time of the transistor
* netlist, so its slope through the middle matches. The times come from the whole
* filter at tt on the kit-cell controller, waking at code 62 and then written to
* code 1. Bits 2 to 5 drive the same MOCD gates as bit 1 from the same cell, so
* they take its figures. PREPARE and RUN fall only at the clear, as the controller's
* rail goes down. HI follows EN, so its rise is that of the gated rail coming up.
*
*   port     node     cell             load                      rise     fall
*   prepare  PREPARE  sg13g2_dfrbpq_1  phase generator, code     136 ps  2338 ps
*   run      RUN      sg13g2_dfrbpq_1  phase generator, code      68 ps  2242 ps
*   hi       HI       sg13g2_and2_1    bias generator and MOCD  2270 ps   133 ps
*   code0    B0       sg13g2_or2_1     MOCD bit 0                 69 ps    62 ps
*   code1    B1       sg13g2_or2_1     MOCD bit 1                 85 ps    67 ps
.model controller_dac_prepare dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=170p t_fall=2.92n
.model controller_dac_run dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=85p t_fall=2.80n
.model controller_dac_hi dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2.84n t_fall=166p
.model controller_dac_code0 dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=86p t_fall=78p
.model controller_dac_code1 dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=106p t_fall=83p
.model controller_dac_code2 dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=106p t_fall=83p
.model controller_dac_code3 dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=106p t_fall=83p
.model controller_dac_code4 dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=106p t_fall=83p
.model controller_dac_code5 dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=106p t_fall=83p

.include ../build/controller/controller_cosim.spice
