* MAHSI output offset at code 63, low range
.include $ROOT/spice/mahsi.spice
.include $ROOT/benches/harness.spice

* device under test, controller in Icarus
.model controller_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/controller/controller_cosim.vvp"]
+ delay={controller_delay}
xdut vdd 0 in out clk en range code0 code1 code2 code3 code4 code5 mahsi_cosim

* the run is one part of its own, so that it takes a slot of the machine and may run again
.param part=0
.csparam part={part}
.param attempt=0
.csparam attempt={attempt}
.param code=63 range_hi=0 settle=3
.param fclk_high=2meg fs_high=32u fclk_low=250k fs_low=4u
.param vcathode=1.2 rshunt=10meg sample_lead=0.02
.param y_before=0.2 y_after=0.8 en_period=1 wake_periods=6
.param x_before={y_before*code/64} x_after={y_after*code/64}
.param t_en={en_period/fclk} t_off=1 t_step={(en_period+wake_periods+settle)/fclk}
.csparam tmax={1/fclk/100} tstop={(en_period+wake_periods+2*settle+1)/fclk}

.option method=gear reltol=1e-4 itl4=50
.control
set num_threads=1
* keep trtol at its default of 7, which XSPICE devices would cut to 1
set xtrtol=7
if part = 0
  shell python3 $ROOT/scripts/run_parts.py --attempts 2 run.sp 1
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
  wrdata offset.txt iout vin
end
.endc
.end
