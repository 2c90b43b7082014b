* MAHSI power-down current with the clock running
.include $ROOT/spice/mahsi.spice
.include $ROOT/benches/harness.spice

* device under test, controller on kit cells for its leakage and that of its switch
.model controller_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/controller/controller_cosim.vvp"]
+ delay={controller_delay}
xdut vdd 0 in out clk en range code0 code1 code2 code3 code4 code5 mahsi

.param code=63 range_hi=1
.param fclk_high=2meg fs_high=32u fclk_low=250k fs_low=4u
.param vcathode=1.2 rshunt=10meg
.param x_before=0.5 x_after=0.5 t_step=1
.param t_en={12/fclk} t_off={18/fclk}
.csparam t_high={1/fclk_high} t_low={1/fclk_low}

* Tighten the charge tolerance, because with the controller on its gated rail the
* default lets the step grow across a clock edge or the release of the clear, and
* ngspice then stops with 'timestep too small'.
.option method=gear reltol=1e-4 itl4=50 chgtol=1e-15
.control
set num_threads=1
* keep trtol at its default of 7, which XSPICE devices would cut to 1
set xtrtol=7
save vddsense#branch

* mean over 10 periods before the first wake and 20 periods after a wake and sleep cycle
let run = 0
while run < 2
  if run = 0
    let period = t_high
  else
    alterparam range_hi=0
    reset
    let period = t_low
  end
  let tmax = period/100
  let tstop = period*40
  let from1 = period*2
  let to1 = period*12
  let from2 = period*20
  tran $&tmax $&tstop uic
  rusage time
  meas tran before avg i(vddsense) from=$&from1 to=$&to1
  meas tran after avg i(vddsense) from=$&from2 to=$&tstop
  let before_na = before*1e9
  let after_na = after*1e9
  echo "current_na = $&before_na"
  echo "current_na = $&after_na"
  let run = run + 1
end

.endc
.end
