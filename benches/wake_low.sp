* MAHSI wake-up at code 63, low range
.include $ROOT/spice/mahsi.spice
.include $ROOT/benches/harness.spice

* device under test, controller in Icarus
.model controller_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/controller/controller_cosim.vvp"]
+ delay={controller_delay}
xdut vdd 0 in out clk en range code0 code1 code2 code3 code4 code5 mahsi_cosim

.param fclk_high=2meg fs_high=32u fclk_low=250k fs_low=4u
.param vcathode=1.2 rshunt=10meg sample_lead=0.02
.param x_before={part == 5 ? 0.9*16/64 : 0.9} x_after={x_before} t_step=1
* one process an enable phase, because the controller's Icarus runs once a process
* Part 5 wakes at code 16 for the largest output after RUN.
.param part=0
.csparam part={part}
.param attempt=0
.csparam attempt={attempt}
.param code={part == 5 ? 16 : 63} range_hi=0
.param en_period=1 en_quarter={part == 5 ? 0 : part - 1} periods_after=12
.csparam quarter={en_quarter}
.param t_en={(en_period+en_quarter/4)/fclk} t_off=1
.csparam tstop={(en_period+periods_after+1)/fclk} tstep_max={1/fclk/100}

.option method=gear reltol=1e-4 itl4=50
.control
set num_threads=1
* keep trtol at its default of 7, which XSPICE devices would cut to 1
set xtrtol=7
if part = 0
  shell python3 $ROOT/scripts/run_parts.py --attempts 2 run.sp 5
  * a batch run must analyse once, so the parent takes one 2 ps step
  tran 1p 2p uic
else
  set wr_singlescale
  set wr_vecnames
  save vadc#branch in xdut.vb
  * chgtol 0.1 pC on the first attempt, the default on a retry (design notes, charge tolerance)
  if attempt = 0
    option chgtol=1e-13
  end
  tran $&tstep_max $&tstop uic
  rusage time
  let iout = i(vadc)
  let vin = v(in)
  let vb = v(xdut.vb)
  if part = 5
    wrdata wake_code16.txt iout vin vb
  else
    wrdata wake_{$&quarter}.txt iout vin vb
  end
end
.endc
.end
