* MAHSI supply current at full-scale output, code 63
.include $ROOT/spice/mahsi.spice
.include $ROOT/benches/harness.spice

* device under test, controller on kit cells
* Icarus runs one simulation a process, so a deck that runs several analyses
* keeps the transistor view until each analysis has a process of its own.
.model controller_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/controller/controller_cosim.vvp"]
+ delay={controller_delay}
xdut vdd 0 in out clk en range code0 code1 code2 code3 code4 code5 mahsi

.param code=63 range_hi=1
.param fclk_high=2meg fs_high=32u fclk_low=250k fs_low=4u
.param vcathode=1.2 rshunt=10meg
.param x_before={63/64} x_after={63/64} t_step=1
.param t_en={1/fclk} t_off=1
.csparam t_high={1/fclk_high} t_low={1/fclk_low}

.option method=gear reltol=1e-4 itl4=50
.control
set num_threads=1
* keep trtol at its default of 7, which XSPICE devices would cut to 1
set xtrtol=7
save vddsense#branch

* high range, mean over periods 14 to 18
let tmax = t_high/200
let tstop = t_high*18
let tfrom = t_high*14
tran $&tmax $&tstop uic
rusage time
meas tran idd avg i(vddsense) from=$&tfrom to=$&tstop
let high_ua = idd*1e6
echo "high_ua = $&high_ua"

* low range
alterparam range_hi=0
reset
let tmax = t_low/200
let tstop = t_low*18
let tfrom = t_low*14
tran $&tmax $&tstop uic
rusage time
meas tran idd avg i(vddsense) from=$&tfrom to=$&tstop
let low_ua = idd*1e6
echo "low_ua = $&low_ua"

.endc
.end
