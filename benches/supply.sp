* MAHSI supply current at full-scale output, code 63
.include $ROOT/spice/mahsi.spice
.include $ROOT/benches/harness.spice

* device under test, controller in Icarus
* The transistor controller stops ngspice at a clock edge of the low-range run
* (design notes, clock-edge stops), and its own current is under 1 uA.
.model controller_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/controller/controller_cosim.vvp"]
+ delay={controller_delay}
xdut vdd 0 in out clk en range code0 code1 code2 code3 code4 code5 mahsi_cosim

* one process a range, because the controller's Icarus runs once a process
.param part=0
.csparam part={part}
.param code=63 range_hi={part == 2 ? 0 : 1}
.param fclk_high=2meg fs_high=32u fclk_low=250k fs_low=4u
.param vcathode=1.2 rshunt=10meg
.param x_before={63/64} x_after={63/64} t_step=1
.param t_en={1/fclk} t_off=1
.csparam tmax={1/fclk/200} tstop={18/fclk} tfrom={14/fclk}

.option method=gear reltol=1e-4 itl4=50
.control
set num_threads=1
* keep trtol at its default of 7, which XSPICE devices would cut to 1
set xtrtol=7
if part = 0
  shell python3 $ROOT/scripts/run_parts.py run.sp 2

  * hand the parts' figures to sign-off before the parent's analysis, because
  * no line after that analysis runs once the controller's Icarus has ended
  shell grep -h _ua run_part1.log run_part2.log

  * a batch run must analyse once, so the parent takes one 2 ps step
  tran 1p 2p uic
else
  save vddsense#branch
  tran $&tmax $&tstop uic
  rusage time

  * mean over periods 14 to 18
  meas tran idd avg i(vddsense) from=$&tfrom to=$&tstop
  let current_ua = idd*1e6
  if part = 1
    echo "high_ua = $&current_ua"
  else
    echo "low_ua = $&current_ua"
  end
end
.endc
.end
