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

The whole-filter figures below come from `signoff sim signoff/mahsi.toml
BENCH` runs of this design: the OTA, the input cell, the feedback cell and
the MOCD simulated from their extracted layouts (capacitance only, fingers
merged), the bias generator, phase generator and output mirror from the
schematic with estimated wire loads, and the controller in d_cosim unless
the row says transistors. Rows that are not met are listed in
`signoff/pending` with their figures; the design notes in
`doc/design_notes.rst` give the analysis and the attempts.

| figure | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| step gap to the ideal recursion, code 32, high / low range | 5 % FS | 0.64 / 1.56 % | 0.84 / 0.86 % | 1.85 / 2.08 % | `step` |
| wake-up at code 63, high range, four enable phases (transistor controller) | 5 us | 3.37 to 3.74 us | not settled (overshoot after RUN) | stopped on the clock node | `wake_high` |
| wake-up at code 63, low range, four enable phases | 40 us | 26.9 to 29.9 us | 26.9 to 29.9 us | 26.9 to 29.9 us | `wake_low` |
| largest output after RUN, code 16, low range | 1.2 FS (project) | 0.64 FS | 0.72 FS | 0.64 FS | `wake_low` |
| DC gain error, high range, codes 8 / 16 / 32 / 48 / 63 | 2 % | -2.06 / -1.07 / -0.56 / -0.49 / -0.43 % | -4.58 / -1.79 / -0.55 / -0.48 / -0.45 % | -5.36 / -3.22 / -1.54 / -1.31 / -1.07 % | `gain_high` |
| DC gain error, low range, codes 8 / 16 / 32 / 48 / 63 | 2 % | -2.59 / -1.12 / -0.46 / -0.38 / -0.32 % | -2.10 / -0.94 / -0.37 / -0.33 / -0.30 % | -0.55 / -1.56 / -0.72 / -0.58 / -0.48 % | `gain_low` |
| worst loop phase margin: input, feedback, VB regulator, boosters | 55 deg | | | 58.8 deg (input, high range) | `stability` |
| L and g against 1 - a and 1, worst of codes 8 and 32, high range | 0.2 % (project) | 0.61 / 0.20 % | 3.82 / 2.85 % | 0.93 / 3.10 % | `recursion` |
| L and g against 1 - a and 1, worst of codes 8 and 32, low range | 0.2 % (project) | 0.91 / 1.36 % | 0.89 / 0.68 % | 0.49 / 2.01 % | `recursion` |
| output offset at code 63, 20 samples, mean and sigma, high / low range | 6 % FS at 3 sigma | 0.85 and 1.73 % / 1.52 and 2.56 % | | | `offset_high`, `offset_low` |
| power-down current, high range, by block (transistor controller) | 500 nA | | | 702 nA | copy of the top level with a source on each block's supply |

The worst margins of each loop at any corner, with the drawn blocks
extracted, are 58.8 degrees (input loop), 59.0 degrees (feedback loop) and
62.1 degrees (boosters). The start-up figures (worst 1.72 us in the high
range and 2.46 us in the low range, both at ss_cold) are those of the
first cut's sign-off run; the bias generator has not changed since. The
clean-clone `.ci/run` of the commit "Offset, wake, margin and leakage
figures" (SIGNOFF OPEN, exit 0, 70 minutes with another simulation sharing
the cores) gave the supply current at full-scale output, 60.5 uA (low) and
405.6 uA (high) at tt (transistor controller, limits 100 and 560 uA), the
power-down current, 634 to 752 nA at ff_hot, and the code-8 mismatch rows at
three sigma: gain -9.4 % (high) and -13.8 % (low), offset 43.6 % and 68.4 %
of full scale (project rows, 2 % and 6 %). Its `wake_high` runs hit the
30-minute limit on the loaded machine and gave no figure; that bench now
has 90 minutes.

Each drawn block also passes its own configuration (`signoff/ota.toml`,
`input_cell.toml`, `feedback_cell.toml`, `mocd.toml`): zero DRC errors, an
LVS match and one row on the extracted block, except the OTA's gain and the
input cell's held-over-sampled error at ff_hot, which stand in the pending
list.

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
