* MAHSI power-down current with the clock running
.include $ROOT/spice/mahsi.spice
.include $ROOT/benches/harness.spice

* device under test, controller on kit cells for its leakage and that of its switch
.model controller_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/controller/controller_cosim.vvp"]
+ delay={controller_delay}
xdut vdd 0 in out clk en range code0 code1 code2 code3 code4 code5 mahsi

* one process a range, so the two ranges run side by side
.param part=0
.csparam part={part}
.param code=63 range_hi={part == 2 ? 0 : 1} clock_steps=1
.param fclk_high=2meg fs_high=32u fclk_low=250k fs_low=4u
.param vcathode=1.2 rshunt=10meg
.param x_before=0.5 x_after=0.5 t_step=1
.param t_en={12/fclk} t_off={18/fclk}
.csparam tmax={1/fclk/100} tstop={40/fclk} from1={2/fclk} to1={12/fclk} from2={20/fclk}

* Tighten the charge tolerance, because with the controller on its gated rail the
* default lets the step grow across a clock edge or the release of the clear, and
* ngspice then stops with 'timestep too small'.
.option method=gear reltol=1e-4 itl4=50 chgtol=1e-15
.control
set num_threads=1
if part = 0
  shell python3 $ROOT/scripts/run_parts.py run.sp 2

  * hand the parts' figures to sign-off
  shell grep -h current_na run_part1.log run_part2.log

  * a batch run must analyse once, so the parent takes one 2 ps step
  tran 1p 2p uic
else
  save vddsense#branch
  tran $&tmax $&tstop uic
  rusage time

  * mean over 10 periods before the first wake and 20 periods after a wake and sleep cycle
  meas tran before avg i(vddsense) from=$&from1 to=$&to1
  meas tran after avg i(vddsense) from=$&from2 to=$&tstop
  let before_na = before*1e9
  let after_na = after*1e9
  echo "current_na = $&before_na"
  echo "current_na = $&after_na"
end
.endc
.end
