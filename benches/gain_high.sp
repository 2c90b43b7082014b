* MAHSI DC gain at codes 8 to 63, high range
.include $ROOT/spice/mahsi.spice
.include $ROOT/benches/harness.spice

.param code=8 range_hi=1 settle=1
.param fclk_high=2meg fs_high=32u fclk_low=250k fs_low=4u
.param vcathode=1.2 rshunt=10meg sample_lead=0.02
.param y_before=0.25 y_after=0.75 en_period=1 wake_periods=7
.param x_before={y_before*code/64} x_after={y_after*code/64}
.param settle8=64 settle16=30 settle32=13 settle48=7 settle63=6
.param t_en={en_period/fclk} t_off=1 t_step={(en_period+wake_periods+settle)/fclk}

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vadc#branch in

* code 8
alterparam code=8
alterparam settle=64
reset
let period = 1/2e6
let tmax = period/200
let tstop = period*(1+7+2*64+1)
tran $&tmax $&tstop
let iout = i(vadc)
let vin = v(in)
wrdata gain_8.txt iout vin
destroy all

* code 16
alterparam code=16
alterparam settle=30
reset
let period = 1/2e6
let tmax = period/200
let tstop = period*(1+7+2*30+1)
tran $&tmax $&tstop
let iout = i(vadc)
let vin = v(in)
wrdata gain_16.txt iout vin
destroy all

* code 32
alterparam code=32
alterparam settle=13
reset
let period = 1/2e6
let tmax = period/200
let tstop = period*(1+7+2*13+1)
tran $&tmax $&tstop
let iout = i(vadc)
let vin = v(in)
wrdata gain_32.txt iout vin
destroy all

* code 48
alterparam code=48
alterparam settle=7
reset
let period = 1/2e6
let tmax = period/200
let tstop = period*(1+7+2*7+1)
tran $&tmax $&tstop
let iout = i(vadc)
let vin = v(in)
wrdata gain_48.txt iout vin
destroy all

* code 63
alterparam code=63
alterparam settle=6
reset
let period = 1/2e6
let tmax = period/200
let tstop = period*(1+7+2*6+1)
tran $&tmax $&tstop
let iout = i(vadc)
let vin = v(in)
wrdata gain_63.txt iout vin
destroy all
.endc
.end
