* MAHSI controller and phase generator at 2 MHz
.param fclk=2meg tclk={1/fclk} t_en=1.13u
.csparam tstop=4.6u vsupply={vdd}

* separate supplies, so the controller's current is read alone
vddc vddc 0 {vdd}
vddp vddp 0 {vdd}

* bench sources through 1 kOhm, 2 ns edges
vclk clk_src 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd})
rclk clk_src clk 1k
ren en_src en 1k
cclk clk 0 20f
cen en 0 5f
vrange range_in 0 {vdd}
vcode5 code_in5 0 {vdd}
vcode4 code_in4 0 0
vcode3 code_in3 0 0
vcode2 code_in2 0 0
vcode1 code_in1 0 0
vcode0 code_in0 0 0

xcontroller vddc 0 clk en range_in code_in0 code_in1 code_in2 code_in3 code_in4 code_in5
+ pd prepare run hi code0 code1 code2 code3 code4 code5 controller
xphases vddp 0 clk prepare run p1 p1a p2 p2a join phase_generator

* switch gate loads
cp1 p1 0 200f
cp2 p2 0 200f
cp1a p1a 0 80f
cp2a p2a 0 80f
cjoin join 0 80f
ccode0 code0 0 5f
ccode5 code5 0 5f
cpd pd 0 10f
chi hi 0 10f

.option method=gear reltol=1e-4 klu
.control
set num_threads=1
save v(clk) v(en) v(prepare) v(run) v(p1) v(p2) v(p1a) v(p2a) v(join) v(code5) v(code0) v(pd) i(vddc) i(vddp)
tran 1n $&tstop 0 5n

let vmid = $&vsupply/2
let vlow = 0.1*$&vsupply
let vhigh = 0.9*$&vsupply
* power-down current over two clock periods with EN low
meas tran controller_pd_current_a avg i(vddc) from=0.1u to=1.1u
meas tran phases_pd_current_a avg i(vddp) from=0.1u to=1.1u

* wake-up times
meas tran prepare_after_en_s trig v(en) val=$&vmid rise=1 targ v(prepare) val=$&vmid rise=1
meas tran run_after_en_s trig v(en) val=$&vmid rise=1 targ v(run) val=$&vmid rise=1
meas tran code5_after_en_s trig v(en) val=$&vmid rise=1 targ v(code5) val=$&vmid rise=1
meas tran pd_after_en_s trig v(en) val=$&vmid rise=1 targ v(pd) val=$&vmid fall=1

* phase edges in the last complete period
meas tran gap_p1_p2_mid_s trig v(p1) val=$&vmid fall=last targ v(p2) val=$&vmid rise=last
meas tran gap_p1_p2_low_s trig v(p1) val=$&vlow fall=last targ v(p2) val=$&vlow rise=last
meas tran gap_p2_p1_mid_s trig v(p2) val=$&vmid fall=last targ v(p1) val=$&vmid rise=last
meas tran gap_p2_p1_low_s trig v(p2) val=$&vlow fall=last targ v(p1) val=$&vlow rise=last
meas tran advance_p1_s trig v(p1a) val=$&vmid fall=last targ v(p1) val=$&vmid fall=last
meas tran advance_p2_s trig v(p2a) val=$&vmid fall=last targ v(p2) val=$&vmid fall=last
meas tran rise_p1a_after_p1_s trig v(p1) val=$&vmid rise=last targ v(p1a) val=$&vmid rise=last
meas tran rise_p2a_after_p2_s trig v(p2) val=$&vmid rise=last targ v(p2a) val=$&vmid rise=last
meas tran join_rise_after_p1_s trig v(p1) val=$&vmid rise=last targ v(join) val=$&vmid rise=last
meas tran join_fall_after_p1_s trig v(p1) val=$&vmid fall=last targ v(join) val=$&vmid fall=last
meas tran p1_rise_after_clk_s trig v(clk) val=$&vmid rise=last targ v(p1) val=$&vmid rise=last
meas tran p1_rise_time_s trig v(p1) val=$&vlow rise=last targ v(p1) val=$&vhigh rise=last
meas tran p1_fall_time_s trig v(p1) val=$&vhigh fall=last targ v(p1) val=$&vlow fall=last
meas tran p2_rise_time_s trig v(p2) val=$&vlow rise=last targ v(p2) val=$&vhigh rise=last
meas tran p1a_rise_time_s trig v(p1a) val=$&vlow rise=last targ v(p1a) val=$&vhigh rise=last
meas tran phases_run_current_a avg i(vddp) from=4.1u to=4.6u
meas tran controller_run_current_a avg i(vddc) from=4.1u to=4.6u

let controller_pd_current = -controller_pd_current_a
let phases_pd_current = -phases_pd_current_a
let phases_run_current = -phases_run_current_a
let controller_run_current = -controller_run_current_a
print controller_pd_current phases_pd_current phases_run_current controller_run_current
.endc
.end
