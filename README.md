# MAHSI

MAHSI is a switched-current lowpass filter for the photodiode receiver of a
wrist-worn PPG chip, on IHP SG13G2 with 1.2 V sg13_lv devices. It takes the
photocurrent directly, holds its input node at a constant low voltage VB in
both clock phases, and wakes for each LED pulse. A 6-bit code sets the pole,
and a range pin selects 0 to 4 uA at a 250 kHz clock or 0 to 32 uA at 2 MHz.
The output is a current into the next stage's ADC sampler.

The filter is a first-generation lossy integrator built from two
op-amp-regulated current memory cells. With a = code/64 and x the input
current sampled in phase 1,

    y(n+1) = x(n+1) + (1 - a) y(n)

so the DC gain is 64/code and the pole lies at z = 1 - a.

```
            +--------------------- VB (pinch-off generator and regulator) --------+
            |                                                                      |
 IN --[JOIN]--> SUM_IN --[input cell, nMOS, OTA]--> SUM_FB --[feedback cell, pMOS, OTA]
   photodiode     ^   ^                                        |        |       |
                  |   +-- replica divider: a J                 | MOCD   | COPY  | memory
                  +------ divider KEEP: (1 - a)(y + J) <-------+ copy   |       +--> VB in phase 1
                                                                        v
                                              output mirror: (y + J) - J --> OUT (ADC sampler)

 CLK, EN, RANGE, CODE0..5 --> controller (sg13g2 cells) --> phase generator --> P1 P1A P2 P2A JOIN
```

A standing current J of 1.1 times full scale circulates with the signal, so no
device runs dry at zero input, and the output mirror removes it once.

Both cells run the same folded-cascode OTA. A two-stage amplifier for the
input cell (`input_amplifier`, 0.37 and 0.43 mV of random offset sigma against
1.95 and 2.48 mV, from the signoff run of its configuration at commit 3d68ede) is designed and
checked on its own in `signoff/input_amplifier.toml`, but is not in the
filter yet, because its first try there made the high range's step response
worse (design notes, input amplifier).

## Results

Every figure below comes from the clean-clone `.ci/run` of commit 3446ae9
(empty HOME, 8 cores, 97 minutes), which ended with exit 0: SIGNOFF PASS
for the feedback cell, the MOCD and the OTA, and SIGNOFF OPEN for the whole
filter, the input cell and the input amplifier, everything that failed
standing in `signoff/pending`. Whole-filter runs simulate the OTA, the input
cell, the feedback cell and the MOCD from their extracted layouts
(capacitance only, fingers merged) and the bias generator, phase generator,
output mirror and power switch from the schematic. The controller runs in
d_cosim unless the row says transistors. The datasheet's figure table
(`doc/figures.rst`) and plots come from the same run.

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| step gap to the ideal recursion, code 32, high / low range | 5 % FS | 0.60 / 1.65 % | 0.85 / 1.07 % | 0.90 / 2.02 % | `step` |
| wake-up at code 63, high range, four enable phases | 5 us | 2.87 to 3.24 us | 3.37 to 3.74 us | 2.87 to 3.74 us | `wake_high` |
| wake-up after a 1 us supply ramp with EN high, high range (transistor controller) | | 3.74 us | 4.24 us | 3.24 us | `wake_high` |
| wake-up after 20 us of power-down with the clock running, high range (transistor controller) | 5 us (project) | 3.26 us | 3.76 us | 3.76 us | `wake_high` |
| wake-up at code 63, low range, four enable phases | 40 us | 26.9 to 29.9 us | 22.9 to 25.9 us | 26.9 to 29.9 us | `wake_low` |
| largest output after RUN, code 16, high / low range | 1.2 FS (project) | 0.81 / 0.80 FS | 0.82 / 0.81 FS | 0.81 / 0.80 FS | `wake_high`, `wake_low` |
| DC gain error at code 8, high / low range (short reading, design notes) | 2 % | -2.32 / -1.50 % | -0.95 / -1.11 % | -1.71 / -3.07 % | `gain_high`, `gain_low` |
| DC gain error at codes 16 to 63, worst, high / low range | 2 % | -0.85 / -0.81 % | -1.18 / -0.58 % | -1.18 / -1.57 % | `gain_high`, `gain_low` |
| worst loop phase margin, all loops and boosters | 55 deg | 63.6 deg | 67.0 deg | 56.8 deg | `stability` |
| start-up, high / low range | 2 / 16 us | 1.58 / 2.01 us | 1.73 / 2.56 us | 1.41 / 1.65 us | `startup` |
| output offset at code 63, 20 samples, three sigma about the mean | 6 % FS | -8.44 to +8.47 % (high), -11.08 to +10.05 % (low) | | | `offset_high`, `offset_low` |
| supply current at full scale, code 63, high / low range | 560 / 100 uA | 412.6 / 61.9 uA | | | `supply` |
| power-down current, clock running, both ranges (transistor controller) | 500 nA | | | 304 to 345 nA | `powerdown` |
| THD at 70 % FS from the model (stretch) | -50 dBc | -84.2 dBc | -71.6 dBc | -88.2 dBc | `distortion` |
| input noise, low range, estimate from .noise (stretch) | 3 nA rms | 65.7 nA | 57.2 nA | 77.7 nA | `noise` |
| model pole against transistors, codes 8 / 32 / 63, high range | 5 % | -0.06 / +0.49 / -8.09 % | +1.46 / +2.08 % / no pole (L = -0.046) | -1.56 / -0.27 / -5.74 % | `model` |
| model pole against transistors, codes 8 / 32 / 63, low range | 5 % | -1.43 / -0.48 / -2.17 % | -0.23 / +0.65 % / no pole (L = -0.003) | -2.98 / -0.73 / -2.18 % | `model` |

The code-8 mismatch rows (project, 20 samples, three sigma about the mean)
read gain -8.96 to +8.47 % (high) and -17.15 to +18.81 % (low) and offset
-69.7 to +70.4 % and -84.9 to +92.7 % of full scale. The model bench's
recursion rows (project) are met only in part. The open rows and their
reasons are in `signoff/pending` and the design notes.

CI takes 97 minutes, over the 40 minutes aimed at: the whole filter's spec
check took 4990 s and its planted faults 540 s (design notes, run time).

## Use

You need a machine with ngspice, xschem, Yosys, Icarus Verilog, Magic,
KLayout, OpenROAD with OpenSTA, OpenROAD-flow-scripts under `$FLOW_HOME`
(default `/opt/orfs/flow`), Python 3 and the IHP SG13G2 PDK under
`$PDK_ROOT` (default `/opt/pdk`). The sign-off command `signoff` must be installed too: it is the
project's sign-off and also extracts the drawn blocks during the build, and
only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

Build every netlist, the controller's d_cosim view and the drawn blocks, and
run the main job, the whole filter's step response at the typical corner in
both ranges:

    make

Run the tests: the unit tests of the measurement and netlist scripts, the
controller's RTL and d_cosim checks, the model's smoke test, and `signoff
run` on every configuration in `signoff/` (which also runs the model bench,
the logic bench, the controller's OpenROAD flow and the planted faults):

    make test

`.ci/run` installs what the tests need and runs the second command on a fresh
clone. After it, `make plots` redraws the datasheet's plots and figure table
from that run. `make model`, `make logic` and `make flow` run the model's
smoke test, the logic bench and the controller's flow on their own.
`make crossings` runs the loop margins and the start-up on the drawn blocks'
extracted netlists at four crossings of process, temperature, supply and
passives, among them ff at 0 C and 1.32 V (design notes, crossings).
`make mismatch-groups` writes netlists and configurations with the kit's
mismatch on one device group at a time, for splitting the offset by group
(design notes, offset by device group).

## Files

| path | content |
|---|---|
| `xschem/` | leaf cells: schematics and symbols |
| `spice/` | the top level (`mahsi_blocks.spice`) and its two controller views, `mahsi` on transistors and `mahsi_cosim` in Icarus |
| `rtl/` | the controller, synthesised by `scripts/synth_controller.tcl`, and its d_cosim wrapper |
| `model/` | the real-number SystemVerilog model and the replay testbench of the model bench |
| `flow/` | the controller's OpenROAD-flow-scripts configuration, constraints and timing script |
| `layout/` | Magic scripts of the drawn blocks and the picture scripts |
| `benches/` | ngspice testbenches, `benches/blocks/` for single blocks |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `scripts/` | measurement, netlist, finger-merge and per-part run scripts |
| `mk/` | make rules of the controller, the layouts, the extraction and the crossings runs |
| `tests/` | unit tests, test cases, the logic bench (`tests/logic/`) and the planted faults (`tests/faults/`) |
| `doc/` | datasheet, design notes and design review |
