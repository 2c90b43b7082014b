* MAHSI controller alone at 2 MHz
.param fclk=2meg tclk={1/fclk} t_en=2.13u t_write=5.1u
.csparam tstop=8.2u vsupply={vdd} t_write={t_write}

vddc vddc 0 {vdd}

* bench sources, clock and enable through 1 kOhm with 2 ns edges
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd})
rclk clk_src clk 1k
ren en_src en 1k
cclk clk 0 20f
cen en 0 5f
vrange range_in 0 {vdd}

* write 32 to 31 with bit 5 one period ahead of the others
vcode5 code_in5 0 pwl(0 {vdd} {t_write} {vdd} {t_write+2n} 0)
vcode4 code_in4 0 pwl(0 0 {t_write+tclk} 0 {t_write+tclk+2n} {vdd})
vcode3 code_in3 0 pwl(0 0 {t_write+tclk} 0 {t_write+tclk+2n} {vdd})
vcode2 code_in2 0 pwl(0 0 {t_write+tclk} 0 {t_write+tclk+2n} {vdd})
vcode1 code_in1 0 pwl(0 0 {t_write+tclk} 0 {t_write+tclk+2n} {vdd})
vcode0 code_in0 0 pwl(0 0 {t_write+tclk} 0 {t_write+tclk+2n} {vdd})

xcontroller vddc 0 clk en range_in code_in0 code_in1 code_in2 code_in3 code_in4 code_in5
+ pd prepare run hi code0 code1 code2 code3 code4 code5 controller

* loads of the phase generator, the MOCD gates and the bias block
cprepare prepare 0 5f
crun run 0 5f
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ccode4 code4 0 10f
ccode5 code5 0 10f
cpd pd 0 10f
chi hi 0 10f

* A 1 ns step limit keeps ff_hot from stalling at a clock edge
.option klu method=gear reltol=1e-4
.control
set num_threads=1
save v(clk) v(en) v(code_in0) v(prepare) v(run) v(pd) v(hi) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vddc)
tran 1n $&tstop 0 1n

let vmid = $&vsupply/2
let tw = $&t_write

* power-down current over four clock periods with EN low
meas tran controller_pd_current_a avg i(vddc) from=0.1u to=2.1u

* wake-up
meas tran pd_after_en_s trig v(en) val=$&vmid rise=1 targ v(pd) val=$&vmid fall=1
meas tran prepare_after_en_s trig v(en) val=$&vmid rise=1 targ v(prepare) val=$&vmid rise=1
meas tran run_after_en_s trig v(en) val=$&vmid rise=1 targ v(run) val=$&vmid rise=1
meas tran code0_fall_after_en_s trig v(en) val=$&vmid rise=1 targ v(code0) val=$&vmid fall=1
meas tran code5_after_en_s trig v(en) val=$&vmid rise=1 targ v(code5) val=$&vmid rise=1
meas tran controller_run_current_a avg i(vddc) from=4.5u to=5.0u

* skewed write, the code seen as a number
let code_value = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5))/$&vsupply
meas tran code_before_write avg code_value from=4.6u to=5.0u
* leave out the load edge itself, where the six outputs switch a few ps apart
meas tran code_write_max max code_value from=$&tw to=6.95u
meas tran code_write_min min code_value from=$&tw to=6.95u
meas tran code_loaded_max max code_value from=7.05u to=$&tstop
meas tran code_loaded_min min code_value from=7.05u to=$&tstop
meas tran code_final avg code_value from=8.0u to=8.2u
meas tran code31_after_last_bit_s trig v(code_in0) val=$&vmid rise=1 targ v(code0) val=$&vmid rise=1

let controller_pd_current = -controller_pd_current_a
let controller_run_current = -controller_run_current_a
print controller_pd_current controller_run_current
rusage all
.endc
.end
