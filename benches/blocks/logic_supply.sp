* MAHSI controller supply, power-on clear and clamps at 2 MHz
.param fclk=2meg tclk={1/fclk} t_en={2.3*tclk} t_off={9.3*tclk} t_ramp=100n
.csparam tstop={16*tclk} tclk={tclk} t_en={t_en} t_off={t_off} vsupply={vdd} ramp_slow=10u

* supply, enable and clock, digital inputs through 1 kOhm with 2 ns edges
vdd vdd_src 0 pwl(0 0 {t_ramp} {vdd})
vddsense vdd_src vdd 0
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
rclk clk_src clk 1k
cclk clk 0 20f
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd} {t_off} {vdd} {t_off+2n} 0)
ren en_src en 1k
cen en 0 20f
vrange range_in 0 {vdd}
vcode5 code_in5 0 {vdd}
vcode4 code_in4 0 0
vcode3 code_in3 0 0
vcode2 code_in2 0 0
vcode1 code_in1 0 0
vcode0 code_in0 0 {vdd}

xsupply vdd 0 en pd vddl clear_n prepare run hi code0 code1 code2 code3 code4 code5 logic_supply
xcontrol vddl 0 clk en clear_n range_in code_in0 code_in1 code_in2 code_in3 code_in4 code_in5
+ prepare run hi code0 code1 code2 code3 code4 code5 controller

* loads of the six blocks on PD, the phase generator, the divider gates and the bias block
cpd pd 0 150f
cprepare prepare 0 5f
crun run 0 5f
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ccode4 code4 0 10f
ccode5 code5 0 10f
chi hi 0 10f

* Tighten the charge tolerance, because the default lets the step grow across a
* clock edge on the gated rail and ngspice then stops with 'timestep too small'.
.option method=gear reltol=1e-4 itl4=50 chgtol=1e-15
.control
set num_threads=1
save en vdd pd vddl clear_n prepare run vddsense#branch
let vmid = vsupply/2

* wake and sleep once
tran 0.5n $&tstop 0 2n uic
rusage time
meas tran clear_after_en_s trig v(en) val=$&vmid rise=1 targ v(clear_n) val=$&vmid rise=1
meas tran prepare_after_en_s trig v(en) val=$&vmid rise=1 targ v(prepare) val=$&vmid rise=1
meas tran run_after_en_s trig v(en) val=$&vmid rise=1 targ v(run) val=$&vmid rise=1
meas tran pd_fall_s trig v(en) val=$&vmid rise=1 targ v(pd) val=$&vmid fall=1
meas tran clear_after_off_s trig v(en) val=$&vmid fall=1 targ v(clear_n) val=$&vmid fall=1
meas tran run_after_off_s trig v(en) val=$&vmid fall=1 targ v(run) val=$&vmid fall=1
let tactive = t_en + 3*tclk
let tsleep = t_off + 2*tclk
meas tran rail_min min v(vddl) from=$&tactive to=$&t_off
meas tran idd_sleep avg vddsense#branch from=$&tsleep to=$&tstop
let clear_after_en_ns = clear_after_en_s*1e9
let clear_after_off_ns = clear_after_off_s*1e9
let prepare_after_en_us = prepare_after_en_s*1e6
let run_after_en_us = run_after_en_s*1e6
let pd_fall_ns = pd_fall_s*1e9
let run_after_off_ns = run_after_off_s*1e9
let rail_droop_mv = (vsupply - rail_min)*1e3
let sleep_current_na = idd_sleep*1e9
print clear_after_en_ns prepare_after_en_us run_after_en_us pd_fall_ns clear_after_off_ns
print run_after_off_ns rail_droop_mv sleep_current_na

* slow supply ramp with enable high, where the release level and not the delay holds the clear
reset
alter @vdd[pwl] = [ 0 0 $&ramp_slow $&vsupply ]
alter @ven[pwl] = [ 0 0 $&ramp_slow $&vsupply ]
let tramp = ramp_slow + 4*tclk
tran 0.5n $&tramp 0 2n uic
rusage time
let lead = v(clear_n) - v(vdd)/2
meas tran release_s when lead=0 rise=last
meas tran ramp_release_v find v(vdd) at=$&release_s
let t_late = ramp_slow + 3*tclk
meas tran ramp_run_v find v(run) at=$&t_late
print ramp_release_v ramp_run_v
.endc
.end
