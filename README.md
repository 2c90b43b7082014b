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

## Results

Every figure below comes from the clean-clone `.ci/run` of commit f71b3ae
(empty HOME, 8 cores, 70 minutes, exit 0): SIGNOFF PASS for the OTA, the
input cell, the feedback cell and the MOCD, and SIGNOFF OPEN for the whole
filter (44 of 73 rows met, every other row in `signoff/pending`, all three
planted faults caught). Whole-filter runs simulate the OTA, the input cell,
the feedback cell and the MOCD from their extracted layouts (capacitance
only, fingers merged) and the bias generator, phase generator, output
mirror and power switch from the schematic; the controller runs in d_cosim
unless the row says transistors. The datasheet's table (`doc/figures.rst`,
made from the same run) lists every row with its worst corner.

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| step gap to the ideal recursion, code 32, high / low range | 5 % FS | 0.41 / 1.62 % | 0.65 / 0.82 % | 1.17 / 1.96 % | `step` |
| wake-up at code 63, high range, four enable phases (transistor controller) | 5 us | 2.87 to 3.24 us | no figure (stop on the clock node) | 2.87 to 3.74 us | `wake_high` |
| wake-up at code 63, low range, four enable phases | 40 us | 26.9 to 29.9 us | 30.9 to 33.9 us | 26.9 to 29.9 us | `wake_low` |
| largest output after RUN, code 16, high / low range | 1.2 FS (project) | 1.01 / 0.57 FS | no figure / 3.66 FS | 2.39 / 0.56 FS | `wake_high`, `wake_low` |
| DC gain error at code 8, high / low range | 2 % | -0.97 / -2.65 % | -2.67 / -1.47 % | -2.45 / -0.56 % | `gain_high`, `gain_low` |
| DC gain error at codes 16 to 63, worst, high / low range | 2 % | | | -2.33 (code 16) / -1.52 % | `gain_high`, `gain_low` |
| worst loop phase margin, all loops and boosters | 55 deg | | 59.2 deg (feedback) | 58.6 deg (input) | `stability` |
| start-up, high / low range | 2 / 16 us | | 1.72 / 2.46 us | | `startup` |
| output offset at code 63, 20 samples, three sigma | 6 % FS | -7.37 / -10.85 % | | | `offset_high`, `offset_low` |
| supply current at full scale, high range (transistor controller) | 560 uA | 413.2 uA, run voided by the low-range stop | | | `supply` |
| power-down current (transistor controller) | 500 nA | | | 313 to 334 nA high range, low range stops | `powerdown` |
| model pole against transistors, codes 8 / 32 / 63, high range | 5 % | -1.96 / -1.89 / -28.5 % | no figure | -2.46 / -1.69 / -15.4 % | `model` |
| model pole against transistors, codes 8 / 32 / 63, low range | 5 % | +0.49 / +1.19 / +11.9 % | no figure | -4.51 / -0.15 / +3.14 % | `model` |
| THD at 70 % FS from the model (stretch) | -50 dBc | -75.9 dBc | -67.1 dBc | -87.5 dBc | `distortion` |
| input noise, low range, estimate from .noise (stretch) | 3 nA rms | 65.7 nA | 57.2 nA | 77.8 nA | `noise` |
| logic bench failures | 0 | 0 | | | `logic` |
| routed controller: violations, setup and hold slack slow / fast | 0, 0 ns | 0; 122.69 / 123.73 ns; 0.312 / 0.104 ns | | | `flow` |

The ss_cold column of the model rows is empty because the high range's
code-63 step fits no pole there, which stops that run. The code-8 mismatch
rows (project) read, at three sigma, gain -5.4 % (high) and -15.1 % (low)
and offset -47.1 % and +66.0 % of full scale. The reasons of every open row
are in `signoff/pending` and the design notes.

The run took 70 minutes, over the 40 minutes aimed at: the spec check alone
took 66 minutes.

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
| `mk/` | make rules of the controller, the layouts and the extraction |
| `tests/` | unit tests, test cases, the logic bench (`tests/logic/`) and the planted faults (`tests/faults/`) |
| `doc/` | datasheet, design notes and design review |
