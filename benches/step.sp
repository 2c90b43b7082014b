* MAHSI step response at code 32
.include $ROOT/spice/mahsi.spice
.include $ROOT/benches/harness.spice

.param code=32 range_hi=1
.param fclk_high=2meg fs_high=32u fclk_low=250k fs_low=4u
.param vcathode=1.2 rshunt=10meg sample_lead=0.02
.param x_before=0.1 x_after=0.4 period_step=14 periods_after=10
.param t_en={1/fclk} t_off=1 t_step={period_step/fclk}
.csparam tstop_high={(period_step+periods_after+1)/fclk_high} tstop_low={(period_step+periods_after+1)/fclk_low}

.option method=gear reltol=1e-4 itl4=50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vadc#branch in

* high range
tran 2n $&tstop_high uic
let iout = i(vadc)
let vin = v(in)
wrdata step_high.txt iout vin

* low range
alterparam range_hi=0
reset
tran 16n $&tstop_low uic
let iout = i(vadc)
let vin = v(in)
wrdata step_low.txt iout vin

* report the CPU time
rusage totaltime
.endc
.end
