MAHSI input-referred noise estimate in the low range from .noise
.include $ROOT/spice/mahsi_blocks.spice

* ngspice has no periodic noise analysis and its devices are silent in transient,
* so each clock phase is held as a static state with the controller's outputs as
* levels, and a cell's whole .noise band is taken as sampled once a period.

.param code=63 x_dc=0.5 fs=4u vcathode=1.2 rshunt=10meg
.param fmin=1k fmax=1g
.csparam vdd_level={vdd} code_now={code} fmin_now={fmin} fmax_now={fmax}

* supply and ground
vdd VDD 0 {vdd}
vss VSS 0 0

* clock held at one level a state, through the bench source impedance
vclk clk_src 0 dc {vdd}
rclk clk_src CLK 1k
cclk CLK 0 20f

* enabled, running, low range, code 63
ven en_src 0 dc {vdd}
ren en_src EN 1k
vprepare prepare_src 0 dc {vdd}
rprepare prepare_src PREPARE 1k
vrun run_src 0 dc {vdd}
rrun run_src RUN 1k
vhi hi_src 0 dc 0
rhi hi_src HI 1k
vcode code_src 0 dc {vdd}
rb0 code_src B0 1k
rb1 code_src B1 1k
rb2 code_src B2 1k
rb3 code_src B3 1k
rb4 code_src B4 1k
rb5 code_src B5 1k

* photodiode at half the output full scale, its shunt noise left out
vcath cathode 0 {vcathode}
cpd cathode IN 10p
rpd cathode IN {rshunt} noisy=0
ipd cathode IN dc {x_dc*fs*code/64} ac 1

* ADC input sampler, the noise of its own resistor left out
cadc OUT 0 1.2p
radc OUT adc 500 noisy=0
vadc adc 0 0.45

* charge on the hold capacitors of the cell that holds
* Each held node gets a 1 GOhm path without noise to the level it sampled. That
* fixes the operating point, and the path opens above 200 Hz against the 1 pF
* capacitors. ngspice found no operating point with 1e15 Ohm.
rhold_inp_in INP_IN hold_inp_in 1e9 noisy=0
vhold_inp_in hold_inp_in 0 dc 0.27
rhold_inn_in INN_IN hold_inn_in 1e9 noisy=0
vhold_inn_in hold_inn_in GATE_IN dc 0
rhold_inp_fb INP_FB hold_inp_fb 1e9 noisy=0
vhold_inp_fb hold_inp_fb 0 dc 0.27
rhold_inn_fb INN_FB hold_inn_fb 1e9 noisy=0
vhold_inn_fb hold_inn_fb GATE_FB dc -0.55

* probes of the frozen voltages, and the test input of the feedback cell
* A cell freezes gate - INN + INP when its sampling switches open, because in hold
* the amplifier copies the held INP onto INN and the hold capacitor keeps gate - INN.
ein_gate frozen_in_gate 0 GATE_IN INN_IN 1
ein frozen_in frozen_in_gate INP_IN 0 1
efb_gate frozen_fb_gate 0 GATE_FB INN_FB 1
efb frozen_fb frozen_fb_gate INP_FB 0 1
itest 0 SUM_FB dc 0 ac 1

.control
set num_threads=1
set sqrnoise
option reltol=1e-4
shell rm -f noise_terms.txt

* settle the held levels by alternating the two states
* Each pass carries the loop error over by 1 - a, which is 1/64 at code 63.
repeat 4
  alter vclk dc = $&vdd_level
  op
  let level = v(inp_in)
  alter vhold_inp_in dc = $&level
  let level = v(inn_in) - v(gate_in)
  alter vhold_inn_in dc = $&level
  let level = v(gate_in) - v(inn_in) + v(inp_in)
  echo phase 1: the input cell freezes $&level V
  alter vclk dc = 0
  op
  let level = v(inp_fb)
  alter vhold_inp_fb dc = $&level
  let level = v(inn_fb) - v(gate_fb)
  alter vhold_inn_fb dc = $&level
  let level = v(gate_fb) - v(inn_fb) + v(inp_fb)
  echo phase 2: the feedback cell freezes $&level V
end

* phase 1: noise frozen on the input cell, referred to the photocurrent
* The transfer at the lowest frequency turns the frozen voltage into input current.
alter vclk dc = $&vdd_level
noise v(frozen_in) ipd dec 10 $&fmin_now $&fmax_now
let value = onoise_total
set total_in = "$&value"
setplot previous
let value = inoise_spectrum[0]/onoise_spectrum[0]
set inverse_gain_in = "$&value"

* phase 1: noise on the output current into the sampler, out of the loop
noise v(out,adc) ipd dec 10 $&fmin_now $&fmax_now
let value = onoise_total
set total_out = "$&value"

* phase 2: noise frozen on the feedback cell, referred to its summing node
alter vclk dc = 0
noise v(frozen_fb) itest dec 10 $&fmin_now $&fmax_now
let value = onoise_total
set total_fb = "$&value"
setplot previous
let value = inoise_spectrum[0]/onoise_spectrum[0]
set inverse_gain_fb = "$&value"

* hand the three terms to scripts/noise_estimate.py
setplot const
let sampled_in_na = sqrt($total_in*$inverse_gain_in)*1e9
let sampled_fb_na = sqrt($total_fb*$inverse_gain_fb)*1e9
let output_na = sqrt($total_out)/500*1e9
echo input-referred noise: an estimate from .noise of the two static states, not a periodic noise analysis
echo code $&code_now, low range, half of full scale, $&fmin_now Hz to $&fmax_now Hz
echo sampled by the input cell in phase 1: $&sampled_in_na nA rms
echo sampled by the feedback cell in phase 2: $&sampled_fb_na nA rms
echo output current noise in phase 1: $&output_na nA rms
print code_now sampled_in_na sampled_fb_na output_na > noise_terms.txt
rusage time
.endc
.end
