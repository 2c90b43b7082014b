* MAHSI DC gain at codes 8 to 63, low range
.include $ROOT/spice/mahsi.spice
.include $ROOT/benches/harness.spice

.param code=8 range_hi=0 settle=5
.param fclk_high=2meg fs_high=32u fclk_low=250k fs_low=4u
.param vcathode=1.2 rshunt=10meg sample_lead=0.02
.param y_before=0.25 y_after=0.75 en_period=1 wake_periods=7
.param x_before={y_before*code/64} x_after={y_after*code/64}
.param t_en={en_period/fclk} t_off=1 t_step={(en_period+wake_periods+settle)/fclk}
.csparam tmax={1/fclk/100} tstop={(en_period+wake_periods+2*settle+1)/fclk}

.option method=gear reltol=1e-4 itl4=50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vadc#branch in

* one run a code, each from enable
foreach code 8 16 32 48 63
  alterparam code=$code
  reset
  tran $&tmax $&tstop uic
  let iout = i(vadc)
  let vin = v(in)
  wrdata gain_{$code}.txt iout vin
  destroy all
end

* report the CPU time
rusage totaltime
.endc
.end
