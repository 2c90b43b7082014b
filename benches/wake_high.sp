* MAHSI wake-up at code 63, high range
.include $ROOT/spice/mahsi.spice
.include $ROOT/benches/harness.spice

* device under test: the supply-ramp run (part 5) and the wake from a settled power-down
* (part 7) have the controller on kit cells at every corner, so the logic's transistors start
* with the analog blocks; the other runs have it in Icarus, as every other whole-filter bench
* but powerdown
.model controller_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/controller/controller_cosim.vvp"]
+ delay={controller_delay}
.param part=0
.if (part == 5 || part == 7)
xdut vdd 0 in out clk en range code0 code1 code2 code3 code4 code5 mahsi
.else
xdut vdd 0 in out clk en range code0 code1 code2 code3 code4 code5 mahsi_cosim
.endif

.param fclk_high=2meg fs_high=32u fclk_low=250k fs_low=4u
.param vcathode=1.2 rshunt=10meg sample_lead=0.02
* one process a run, side by side: parts 1 to 4 raise EN a quarter period apart,
* part 5 ramps the supply with EN high, part 6 wakes at code 16, part 7 wakes after 20 us
* of power-down with the clock running, EN 20 ns before a rising clock edge
.csparam part={part}
.param attempt=0
.csparam attempt={attempt}
* the kit-cell controller needs the clock's edges cut into steps (bench harness)
.param code={part == 6 ? 16 : 63} range_hi=1 clock_steps={part == 5 || part == 7 ? 1 : 0}
.param x_before={part == 6 ? 0.9*16/64 : 0.9} x_after={x_before} t_step=1
.param en_period=1 en_quarter={part >= 1 && part <= 4 ? part - 1 : 0} periods_after=14 t_ramp=1u
.csparam en_quarter={en_quarter}
.param settled_periods=40 settled_lead=20n
.param t_en={part == 7 ? settled_periods/fclk-settled_lead : (en_period+en_quarter/4)/fclk} t_off=1
.csparam tstop={((part == 7 ? settled_periods : en_period)+periods_after+1)/fclk} tstep_max={1/fclk/100}
.csparam t_ramp={t_ramp} vsupply={vdd}

.option method=gear reltol=1e-4 itl4=50
.control
set num_threads=1
* keep trtol at its default of 7, which XSPICE devices would cut to 1
set xtrtol=7
if part = 0
  shell python3 $ROOT/scripts/run_parts.py --attempts 2 run.sp 7
  * a batch run must analyse once, so the parent takes one 2 ps step
  tran 1p 2p uic
else
  set wr_singlescale
  set wr_vecnames
  save vadc#branch in xdut.vb vdd xdut.clear_n
  if part >= 5 & part <> 6
    if part = 5
      alter @vdd[pwl] = [ 0 0 $&t_ramp $&vsupply ]
      alter @ven[pwl] = [ 0 0 $&t_ramp $&vsupply ]
    end
    * with the controller on its gated rail, the default charge tolerance lets a step grow
    * across a clock edge or the release of the clear, and ngspice stops with 'timestep too
    * small' (an .option line would hold for every part, whatever .if it stands in)
    option chgtol=1e-15
  else
    * chgtol 0.1 pC on the first attempt, the default on a retry (design notes, charge tolerance)
    if attempt = 0
      option chgtol=1e-13
    end
  end
  tran $&tstep_max $&tstop uic
  rusage time
  let iout = i(vadc)
  let vin = v(in)
  let vb = v(xdut.vb)
  let supply = v(vdd)
  let clear = v(xdut.clear_n)
  if part = 5
    wrdata wake_ramp.txt iout vin vb supply clear
  end
  if part = 6
    wrdata wake_code16.txt iout vin vb
  end
  if part = 7
    wrdata wake_settled.txt iout vin vb
  end
  if part < 5
    wrdata wake_{$&en_quarter}.txt iout vin vb
  end
end
.endc
.end
