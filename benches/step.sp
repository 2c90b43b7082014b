* MAHSI step response at code 32
.include $ROOT/spice/mahsi.spice
.include $ROOT/benches/harness.spice

* device under test, controller in Icarus
.model controller_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/controller/controller_cosim.vvp"]
+ delay={controller_delay}
xdut vdd 0 in out clk en range code0 code1 code2 code3 code4 code5 mahsi_cosim

* one process a range, because the controller's Icarus runs once a process
.param part=0
.csparam part={part}
.param attempt=0
.csparam attempt={attempt}
.param code=32 range_hi={part == 2 ? 0 : 1}
.param fclk_high=2meg fs_high=32u fclk_low=250k fs_low=4u
.param vcathode=1.2 rshunt=10meg sample_lead=0.02
.param x_before=0.1 x_after=0.4 period_step=14 periods_after=10
.param t_en={1/fclk} t_off=1 t_step={period_step/fclk}
.csparam tstop={(period_step+periods_after+1)/fclk} tmax={1/fclk/250}

.option method=gear reltol=1e-4 itl4=50
.control
set num_threads=1
* keep trtol at its default of 7, which XSPICE devices would cut to 1
set xtrtol=7
if part = 0
  shell python3 $ROOT/scripts/run_parts.py --attempts 2 run.sp 2
  * a batch run must analyse once, so the parent takes one 2 ps step
  tran 1p 2p uic
else
  set wr_singlescale
  set wr_vecnames
  save vadc#branch in
  * chgtol 0.1 pC on the first attempt, the default on a retry (design notes, charge tolerance)
  if attempt = 0
    option chgtol=1e-13
  end
  tran $&tmax $&tstop uic
  rusage time
  let iout = i(vadc)
  let vin = v(in)
  if part = 1
    wrdata step_high.txt iout vin
  else
    wrdata step_low.txt iout vin
  end
end
.endc
.end
