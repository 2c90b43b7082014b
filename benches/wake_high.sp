* MAHSI wake-up at code 63, high range
.include $ROOT/spice/mahsi.spice
.include $ROOT/benches/harness.spice

* device under test, controller on kit cells at every corner
.model controller_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/controller/controller_cosim.vvp"]
+ delay={controller_delay}
xdut vdd 0 in out clk en range code0 code1 code2 code3 code4 code5 mahsi

.param code=63 range_hi=1
.param fclk_high=2meg fs_high=32u fclk_low=250k fs_low=4u
.param vcathode=1.2 rshunt=10meg sample_lead=0.02
.param x_before=0.9 x_after=0.9 t_step=1
.param en_period=1 en_quarter=0 periods_after=12
.param t_en={(en_period+en_quarter/4)/fclk} t_off=1
.csparam tstop={(en_period+periods_after+1)/fclk} tstep_max={1/fclk/100}

.option method=gear reltol=1e-4 itl4=50
.control
set num_threads=1
* keep trtol at its default of 7, which XSPICE devices would cut to 1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save vadc#branch in xdut.vb

* enable in each quarter of a clock period
foreach quarter 0 1 2 3
  alterparam en_quarter=$quarter
  reset
  tran $&tstep_max $&tstop uic
  rusage time
  let iout = i(vadc)
  let vin = v(in)
  let vb = v(xdut.vb)
  wrdata wake_{$quarter}.txt iout vin vb
  destroy all
end

.endc
.end
