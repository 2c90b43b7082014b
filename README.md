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

Every figure comes from the transistor-level schematic, simulated in ngspice
with the kit's models, junction areas and estimated wire loads. No layout
has been drawn yet. The testbench that made each figure is named beside it;
`signoff sim signoff/mahsi.toml BENCH --corner CORNER` repeats it.

| figure | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| step response gap to the ideal recursion, code 32, high range | 5 % FS | 3.37 % | 5.90 % | 2.18 % | `step` |
| step response gap to the ideal recursion, code 32, low range | 5 % FS | 0.34 % | 0.85 % | 0.35 % | `step` |
| wake-up at code 63, high range, worst of four enable phases | 5 us | 4.24 us | not settled | 3.74 us | `wake_high` |
| wake-up at code 63, low range, first two enable phases | 40 us | 29.9 us | 29.9 us | 29.9 us | `wake_low` |
| input cell loop phase margin, worst of both ranges and both levels | 55 deg | 71.9 deg | 75.3 deg | 66.8 deg | `stability` |
| feedback cell loop phase margin, worst of both ranges and both levels | 55 deg | 61.1 deg | 63.5 deg | 58.3 deg | `stability` |
| VB regulator phase margin, worst of both ranges and both loads | 55 deg | 80.1 deg | 79.6 deg | 77.1 deg | `stability` |
| bias start-up, high range, worst of three starts | 2 us | 1.57 us | 1.72 us | 1.41 us | `startup` |
| bias start-up, low range, worst of three starts | 16 us | 1.89 us | 2.46 us | 1.64 us | `startup` |
| supply current at full-scale output, low / high range | 100 / 560 uA | 54.3 / 364 uA | | | `supply` |
| output offset at code 63, high range, 20 mismatch samples: mean and sigma | 6 % FS (3 sigma) | 0.48 %, 2.23 % | | | `offset_high` |
| output offset at code 63, low range, 15 of 20 mismatch samples: mean and sigma | 6 % FS (3 sigma) | 0.99 %, 3.10 % | | | `offset_low` |
| DC gain error against 64/code, code 8, high / low range | 2 % | -2.43 / -2.78 % | | -3.53 % / stopped | `gain_high`, `gain_low` |
| DC gain error against 64/code, codes 32 and 48 (63 where the run had finished), worst of both ranges | 2 % | -0.67 % | -0.60 % | -1.18 % | `gain_high`, `gain_low` |
| power-down current with the clock running, high range, before the first wake and after a cycle | 500 nA | | | 699, 698 nA | `powerdown` |

The step, stability, start-up, gain, offset and supply figures come from the
sign-off run of the commit "Shorter wake and gain runs" on a clean clone. The
later commits change the wake decks (twelve periods after enable instead of
ten), the pending list, a comment in two schematics and the documents. The
wake and power-down figures come from `scripts/run_deck` runs of the last
commit's decks.

Rows that are not met yet, and parts that are not built yet, are listed in
`signoff/pending` with their reasons. The design notes in
`doc/design_notes.rst` record every design failure, the CPU time of each
testbench, and where the design departs from its plan. The design review and
the run that covers each of its cases are in `doc/design_review.rst`.

## Use

You need a machine with ngspice, xschem, Yosys, Icarus Verilog, Magic,
KLayout, Python 3 and the IHP SG13G2 PDK under `$PDK_ROOT` (default
`/opt/pdk`). The sign-off command `signoff` must be installed too: it is the
project's sign-off and also extracts the drawn blocks during the build, and
only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

Build every netlist, the controller's d_cosim view and the drawn blocks, and
run the main job, the whole filter's step response at the typical corner in
both ranges:

    make

Run the tests: the unit tests of the measurement and netlist scripts, the
controller's RTL and d_cosim checks, and `signoff run` on every configuration
in `signoff/`:

    make test

`.ci/run` installs what the tests need and runs the second command on a fresh
clone.

## Files

| path | content |
|---|---|
| `xschem/` | leaf cells: schematics and symbols |
| `spice/` | the top level (`mahsi_blocks.spice`) and its two controller views, `mahsi` on transistors and `mahsi_cosim` in Icarus |
| `rtl/` | the controller, synthesised by `scripts/synth_controller.tcl`, and its d_cosim wrapper |
| `layout/` | Magic scripts of the drawn blocks and the picture scripts |
| `benches/` | ngspice testbenches, `benches/blocks/` for single blocks |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `scripts/` | measurement, netlist, finger-merge and per-part run scripts |
| `mk/` | make rules of the controller, the layouts and the extraction |
| `tests/` | unit tests, test cases and the planted layout faults |
| `doc/` | datasheet, design notes and design review |
