* MAHSI DC gain and offset at code 8 with device mismatch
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
.param code=8 range_hi={part == 1 ? 1 : 0} settle=6
.param fclk_high=2meg fs_high=32u fclk_low=250k fs_low=4u
.param vcathode=1.2 rshunt=10meg sample_lead=0.02
.param y_before=0.25 y_after=0.75 en_period=1 wake_periods=7
.param x_before={y_before*code/64} x_after={y_after*code/64}
.param t_en={en_period/fclk} t_off=1 t_step={(en_period+wake_periods+settle)/fclk}
.csparam tstop={(en_period+wake_periods+2*settle+1)/fclk} tmax={1/fclk/100}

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
    wrdata code8_high.txt iout vin
  else
    wrdata code8_low.txt iout vin
  end
end
.endc
.end
