Design review
=============

The plan was reviewed before any circuit existed, a second set of cases
was found later by reading the plan and the specification, and a third set
came from the review of the first cut (rows 16 to 26), with the faults found
while they were mended (rows 27 to 34) and the cases of the model, the
logic bench and the planted faults (rows 35 to 38). Rows 39 to 46 came
while the corners were closed, and rows 47 to 58 from the review of the
corners, the drawn core and the model, row 59 from the feedback loop's
margin on the real bias generator and row 60 from the wake after a settled
power-down. Each failing case
below is kept with its severity, the fix that went into the design, and the
test or run that covers it. The status column says what that run shows now;
"open" rows stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - Both cell loops were positive feedback: the drain sat on the OTA's
       inverting input, so a 1 nA step into the summing node latched the gate.
     - blocking
     - The summing node goes to the non-inverting input while sampling, the
       inverting input is tied to VB, and the hold capacitor sits on the
       inverting input.
     - ``benches/blocks/cells_settle.sp`` (1 nA step settles in both cells);
       the stability bench prints the low-frequency return ratio
       (``*_dc_return_ratio``, positive).
     - covered at tt
   * - 2
     - A gate step at hold becomes a gain error, multiplied by 7 at code 8.
     - blocking
     - The non-inverting input keeps its sampled voltage on a capacitor in
       hold, both cells are matched so their injections cancel, dummy
       switches halve the rest.
     - ``benches/blocks/cells_ratio.sp`` (held over sampled current); the
       gain rows at codes 8 and 16.
     - open: the held-over-sampled error is 0.1 % or less at every corner
       after the dummy and steering changes, the gain rows are pending
   * - 3
     - The feedback loop had no gm at zero signal.
     - blocking
     - A standing current J = 1.1 FS circulates, injected as a J by a replica
       divider, and the output sink removes J once.
     - stability rows at zero and full current; the step bench; the
       dark-input transient is pending.
     - margins met at every corner
   * - 4
     - The divider restarted from zero every phase 1.
     - blocking
     - A third matched pMOS feeds the divider in both phases.
     - gain rows at codes 8 and 16 at ss_cold; the probe of KEEP at the
       sampling instant is pending.
     - open
   * - 5
     - The feedback devices saw different drain voltages.
     - serious
     - Regulated cascodes hold all three drains at VREF.
     - ``benches/blocks/bias_mirror.sp`` (output ratio 0 to FS); the sweep of
       the held current with the divider input forced is pending.
     - covered at tt
   * - 6
     - The gain budget left out the loop multiplier (1 - a)/a.
     - blocking
     - Each code is budgeted with its multiplier.
     - the gain rows at every code, range and corner.
     - open
   * - 7
     - The input loop had under 55 degrees with the photodiode.
     - serious
     - Nulling resistor near 1/gm, J raised to 1.1 FS.
     - stability rows ``margin_input_*``.
     - met at every corner (worst 66.8 degrees, ff_hot)
   * - 8
     - The input node floated past the supply after enable.
     - blocking
     - The input node is clamped to VSS until PREPARE and then parked on VB.
     - the wake benches print ``in_excess_mv`` (V(IN) above VB after enable).
     - open: 63 to 65 mV at tt (CI run of 1e62e59), but 339 to 388 mV at ss_cold in the high
       range (``wake_high``, commit 40b736e), and no row judges it yet
   * - 9
     - The running clock broke the power-down limit.
     - blocking
     - The controller's first cell is a latch clock gate on enable, so no
       other cell sees the clock in power-down.
     - ``benches/powerdown.sp`` with the clock running, before the first wake
       and after a wake and sleep cycle, both ranges.
     - open: controller leakage alone is 317 nA at ff_hot
   * - 10
     - The wake budget left out the synchroniser and the slewing gates.
     - serious
     - RUN rises at the fifth clock edge after EN, the cells sample during the
       wait.
     - the wake benches (four enable phases); ``tests/cases/controller_smoke.sv``
       sweeps EN over a period in 8 steps.
     - covered in RTL
   * - 11
     - The start-up bench could not fail.
     - serious
     - Three starts are printed and judged: all nodes at 0 V, from power-down,
       a 1 ms supply ramp.
     - ``benches/startup.sp``; the planted fault is not built yet.
     - rows met at every corner; the planted fault is pending
   * - 12
     - An asynchronous code write could load a code never written.
     - minor
     - The register loads only after two matching samples.
     - ``tests/cases/controller_smoke.sv`` (skewed writes 32 to 31 and 31 to 32).
     - covered in RTL
   * - 13
     - Mismatch between the memory device and the divider copy is multiplied
       by 7 at code 8, and no gain row simulates mismatch.
     - blocking
     - Not built yet. The planned fix steers the memory device itself into
       the divider in phase 1 and the copy into VB.
     - a fixed-seed mismatch run of the gain at code 8 (pending).
     - open
   * - 14
     - Offset is judged only at code 63, where the loop amplifies it least.
     - serious
     - Not built yet: offset rows at the lowest supported code in both
       ranges, with a budget that meets 6 % there.
     - pending rows.
     - open
   * - 15
     - The controller had no defined reset, so it could wake up in a wrong
       state, and HI could disagree with RANGE.
     - serious
     - Every flop clears asynchronously while EN is low, and HI follows RANGE
       through a buffer.
     - ``tests/cases/controller_smoke.sv`` (no unknown output after reset);
       the power-down bench measures before the first wake.
     - covered in RTL
   * - 16
     - The loop's recursion is wrong in the high range: L = 0.860 and
       g = 1.10 at code 8 (tt), so the pole is 13 to 30 % off while the DC
       gain stays near 64/code.
     - blocking
     - The input loop was too slow for a 220 ns phase, and the hold follower
       turned the summing node's remaining error into a gate step. Faster
       input loop (smaller Miller capacitor, larger OTA tail), with extra
       compensation switched in for the low range. The 0.2 % target is not
       reached.
     - ``benches/recursion.sp`` (project rows), ``benches/blocks/cells_loop.sp``,
       ``benches/blocks/cells_residue.sp``
     - open: worst 3.5 % at ss_cold
   * - 17
     - Mismatch between the memory device and its divider copy is multiplied
       by 7 at code 8.
     - blocking
     - Not built: the memory device feeding the divider in phase 1.
     - ``benches/code8_mismatch.sp`` (project rows, 20 samples)
     - open
   * - 18
     - A make-before-break steering joins the ladder input to a VB node; a
       break-before-make floats a cascode.
     - serious
     - Applies to the steering of row 17, which is not built.
     - KEEP probe at ss_cold (pending)
     - open
   * - 19
     - KEEP against LOSS follows the input OTA's offset, 0.33 to 0.44 % of
       the ladder input per mV.
     - serious
     - Not mended: the drawn OTA shows -0.4 to -1.1 mV of systematic offset
       with the memory-cell load at tt (``benches/blocks/ota_gain.sp``).
     - ``benches/code8_mismatch.sp``, the gain rows
     - open
   * - 20
     - The controller broke the power-down row.
     - blocking
     - A header switch on the controller's supply with clamped outputs.
     - ``benches/powerdown.sp`` on the transistor controller
     - open
   * - 21
     - A supply that ramps with EN high never clears the controller.
     - serious
     - A power-on clear that follows the controller's gated supply.
     - a start with the supply ramping and EN high in ``benches/wake_high.sp``
     - open
   * - 22
     - d_cosim would hide an unknown state.
     - serious
     - The Verilog side of the d_cosim view stops the run on any unknown
       output after the clear; the supply-ramp run of wake_high and
       powerdown keep the transistor controller.
     - ``tests/test_controller_cosim.py`` (a copy with a flop left uncleared
       must stop the run); the supply-ramp run of wake_high at every corner
     - covered
   * - 23
     - The run cost left no room for the remaining checks.
     - serious
     - The controller runs in Icarus through d_cosim in every whole-filter
       bench but powerdown and the supply-ramp run of wake_high.
     - every bench prints its CPU time; the CI wall time in the design notes
     - covered
   * - 24
     - The whole filter stops with "timestep too small" on the clock node at
       ss_cold.
     - serious
     - Not analysed yet. The benches on the d_cosim controller ran at every
       corner without a stop; ``wake_high`` on the transistor controller
       still stops at ff_hot.
     - the corner runs of every whole-filter bench
     - open
   * - 25
     - The output leaves full scale far behind at wake at a low code.
     - serious
     - Partly mended by row 27 and the larger OTA fold sinks (row 29).
       ``wake_low`` prints the largest output after RUN at code 16;
       ``wake_high`` does not yet.
     - ``wake_low_peak_code16`` (project row); ``wake_high``
     - met in the low range (worst 0.72 FS, ss_cold); the high range still
       overshoots 3 to 5 FS at ss_cold after RUN
   * - 26
     - The boosters' stability was not shown in sign-off.
     - minor
     - Each booster loop is opened at its cascode gate on the real feedback
       cell and output mirror, through separate booster and cascode-gate
       ports that the top level joins.
     - ``stability.booster_*`` rows
     - met at every corner (worst 63.3 degrees, ff_hot)
   * - 27
     - After power-down the feedback OTA, in hold, followed charges left on
       its input capacitors. At code 8 in the low range it drove the gate
       low, 480 uA went into VB, VB rose to 0.58 V and the filter stayed at
       120 times full scale.
     - blocking
     - The feedback OTA's inputs are held at VB in power-down, so the hold
       capacitor keeps the gate at VDD until the first phase 2.
     - ``benches/code8_mismatch.sp`` at tt (the low-range run settles)
     - covered at tt
   * - 28
     - The benches' ``rusage totaltime`` printed nothing in ngspice 45, so no
       bench reported its CPU time.
     - minor
     - The benches print ``rusage time`` after each analysis.
     - every bench log
     - covered
   * - 29
     - A side of the OTA's input pair that takes the whole tail starves its
       cascode when the tail exceeds the fold sink; after a large step the
       feedback cell's summing node fell to 4 mV and the output overshot to
       9.4 FS at ss_cold.
     - blocking
     - Fold sinks of 4 I_U against a tail of 3 I_U. The OTA's gain at ff_hot
       fell below its block row, which stands open.
     - ``gain_high`` at ss_cold (code-32 wake); ``ota_gain``
     - covered for quarter-scale steps; 1 FS steps still overshoot
   * - 30
     - The controller's 38 cells leaked 317 nA in power-down, and a supply
       that ramps with EN high never showed the controller a low EN, so it
       started uncleared.
     - serious
     - A header switch that EN closes feeds the controller's rail, its
       outputs are clamped low in power-down, and a power-on clear that
       follows the gated rail replaces EN as every flop's clear.
     - ``powerdown`` at ff_hot; the supply-ramp run of ``wake_high``
       (``ramp_settle_us``); ``benches/blocks/logic_supply.sp``
     - met: 309 to 343 nA at ff_hot; the ramp start settles in 3.74 us
   * - 31
     - The new clear rose slowly across 19 reset inputs while the clock was
       high, and ngspice stopped with "timestep too small" on the clock
       node at ss_cold when EN rose on a clock edge.
     - serious
     - The clear's output pMOS is four times wider at the same length.
     - ``wake_high`` enable phase 0 at ss_cold (run to 0.7 us) and all six
       runs at ff_hot, on the kit-cell controller then; now the supply-ramp
       run alone has it
     - covered at ss_cold phase 0 and ff_hot when it was mended
   * - 32
     - The OTA's fold was unbalanced at a low memory gate: 29.0 dB at
       ff_hot and a systematic offset of up to -4.9 mV, which moved the
       divider's split and the code-8 gain.
     - serious
     - The mirror-side cascode drain follows the output through a pMOS
       follower and an nMOS device, so both fold stacks see the same
       voltages.
     - ``ota_gain`` (row ``dc_gain``), ``input_cell_ratio``, ``gain_high``
     - OTA and input-cell rows met; gain at codes 8 and 16 still open
       (-2.39 and -2.33 % at ff_hot)
   * - 33
     - At ss_cold in the high range VB overshoots to 0.48 V during the bias
       start-up and the loop runs to 10 FS before RUN in two of four enable
       phases.
     - serious
     - None yet. Holding IN clamped until PREPARE was tried and did not
       change it.
     - ``wake_high`` at ss_cold
     - open
   * - 34
     - At code 63 the pole of a model built from the input cell's residue
       misses the transistors' by 12 to 29 %, because L is about 1/64 and
       the loop's residue is not the input cell's alone.
     - serious
     - None yet; the model takes the block figures as they are.
     - ``model.pole_error_*``
     - open at code 63; codes 8 and 32 within 2 % at tt
   * - 35
     - An EN that rises less than the clear's delay (26 to 41 ns) before a
       rising clock edge moves PREPARE and RUN one edge later.
     - minor
     - Kept and stated in the datasheet: it adds one period to the wake-up
       in about 8 % of enable phases at 2 MHz.
     - ``logic`` bench (enable 20 ns before an edge)
     - covered
   * - 36
     - A code write whose bits land more than three periods apart can load
       a half-written code.
     - minor
     - Stated in the datasheet as the write-skew limit; the confirm logic
       holds any write within it.
     - ``logic`` bench (40 skewed writes, two held half-written); planted
       fault ``controller_confirm``
     - covered
   * - 37
     - A start-up device left unconnected, a RUN one edge early and a code
       loaded without its confirm would each pass unseen without a test.
     - minor
     - Planted faults, each a patch applied to a copy.
     - ``startup_kick_open`` (start-up rows), ``controller_run_edge`` and
       ``controller_confirm`` (logic bench), the layout faults of the OTA
       and input cell (LVS)
     - caught in the runs that added them; the sign-off run repeats them
   * - 38
     - The low range's input-referred noise is estimated at 57 to 78 nA rms
       against the stretch limit of 3 nA.
     - minor
     - None; the bias generator and the OTAs dominate.
     - ``noise`` (estimate from .noise of the two static clock phases)
     - open, stretch row
   * - 39
     - With the controller on kit cells, ngspice stopped with NaN at a clock
       edge of the low-range ``supply`` and ``powerdown`` runs, so neither
       gave a figure.
     - serious
     - Transistor-controller benches cut each clock edge into eight PWL
       segments; ``supply`` runs the d_cosim controller, as the plan has it.
     - ``supply`` (tt), ``powerdown`` (ff_hot), hand-runs of the low-range
       supply deck with eleven changes (design notes, clock-edge stops)
     - closed: ``supply``, ``powerdown`` and every part of ``wake_high`` ran
       through in the CI run of commit 2ac52a5
   * - 40
     - The input OTA's constant offset was taken for the code-8 gain term.
       The term is the offset's shift with the cell current.
     - serious
     - OTA follower of two 4 um fingers.
     - ``gain_high`` and ``gain_low`` at code 8 and 16, ``ota_gain`` offset
       shift, ``benches/blocks/mocd_offset.sp``
     - ff_hot rows met; high range at ss_cold and low range at tt open
   * - 41
     - The gain bench reads the low range's first level before the wake-up
       transient has gone.
     - minor
     - Both gain benches wait 12 periods after EN in place of 7.
     - ``gain_low`` at tt (-1.57 %) and ff_hot (-2.53 %), ``gain_high`` at
       ss_cold (-1.94 %) and ff_hot (-1.77 %)
     - the low range at ff_hot open
   * - 42
     - At code 63 the cells overshoot with the divider on their summing node,
       which neither cell shows alone, so the model missed the code-63 pole.
     - serious
     - The model takes its loop and output residues from an open chain of
       both cells with the real divider.
     - ``model`` (twelfth part)
     - high range at code 63 open (-8.24 % at tt, no pole at ss_cold)
   * - 43
     - A slip in the MOCD would move the model and the transistors alike, so
       no model row could catch it.
     - minor
     - The model's planted fault swaps two code bits in the top-level
       wiring, which only the whole filter sees.
     - planted fault ``divider_code_bits_swapped`` (``model_pole_high_code32``)
     - caught in a ``signoff sim`` of the patched copy; the sign-off run
       repeats it
   * - 44
     - VX floated in power-down and the pinch-off gates' edge kicked it to
       3.5 V at release, so VB overshot at every wake.
     - serious
     - An nMOS holds VX at VSS until 60 ns after the release.
     - ``benches/blocks/bias_startup.sp`` (VB peak), ``startup`` at three
       corners
     - closed
   * - 45
     - After a wake at ss_cold the feedback cell cannot follow the 1.7 FS
       step at RUN and holds 9 to 10 FS.
     - blocking
     - Not built: a clamp on the feedback summing node, or GATE_FB held at
       VDD until PREPARE.
     - ``wake_high`` at ss_cold, d_cosim copies of it
     - not seen in the CI run of commit 2ac52a5 (3.49 to 4.37 us at ss_cold);
       the cell fix is open
   * - 46
     - The feedback cell's held MOCD feed must not follow the MOCD input.
     - minor
     - None needed.
     - ``feedback_cell_sweep`` (MOCD input from VB to VB + 0.3 V)
     - met, 0.032 % worst at tt against 0.05 %
   * - 47
     - The input OTA's fold sinks set its offset: 1.95 mV (high-range bias)
       and 2.48 mV (low) of sigma as a follower at VB, 1.80 mV of it from
       the two sinks at 4 I_U and a high gm/I. 1 mV moves the output offset
       by 0.94 % of full scale at code 63 and 7.2 % at code 8.
     - blocking
     - An input amplifier of at most 0.48 mV sigma, with loads and sinks of
       low gm.
     - ``amplifier_offset`` (project rows in ``signoff/input_amplifier.toml``,
       20 samples, both ranges' bias)
     - open: the two-stage input amplifier has 0.37 and 0.43 mV of sigma on
       its own, and is not in the filter yet
   * - 48
     - The offset budget named the wrong term: the input OTA is only 37 % of
       the offset variance at code 63, and the rest was never split.
     - serious
     - A budget by device group, each measured on the whole filter with the
       kit's mismatch on that group alone, adding up in squares to the total.
     - term-by-term table in the design notes (code-63 offset by group)
     - code 63 measured in both ranges; code 8 not run yet
   * - 49
     - The tracking fold made the input loop's return ratio negative at low
       frequency in the high range (-2054 at tt with no signal), a slow
       right-half-plane pole that no margin row sees.
     - serious
     - An input amplifier without the tracking fold.
     - ``stability`` project rows ``dc_return_*`` (input, feedback and VB
       loops, both ranges, zero and full current)
     - open: with the two-stage amplifier the high-range input loop is still
       negative at ss_cold and ff_hot, and it turns positive when the
       divider's LOSS terminal sits on an ideal VB, so the summing node's
       conductance through LOSS and the VB regulator sets the sign
   * - 50
     - The standing current builds up through the code's own pole after
       power-down, so at code 8 only half of J stands at RUN.
     - serious
     - The divider runs at code 63 while PREPARE is high and RUN is low.
     - the code-16 wake peak rows; the code-8 gain read after 7 and 12
       periods of wait; the logic bench
     - closed: built in the controller; the logic bench checks code 63
       between PREPARE and RUN
   * - 51
     - The MOCD copy is still inside the loop: 1 % on it moves the code-8
       gain by 7.0 % and the offset by 7.8 % of full scale.
     - blocking
     - The memory device feeds the MOCD in phase 1 (memory steering).
     - ``code8_mismatch``; a KEEP probe at the sampling instant
     - open, not built
   * - 52
     - A code write from 32 to 31 while running dips the output from 0.401
       to 0.331 FS for one period.
     - serious
     - Find the cause in the divider's switching and mend it.
     - a code-write bench, both directions of a major carry
     - open, not built
   * - 53
     - The low range's pole is 6 % high at ff_hot (code 16).
     - serious
     - The input amplifier's gain at the low memory gate (row 54).
     - the recursion rows at ff_hot
     - open
   * - 54
     - A 40 dB input OTA is a code-8 gain error: the summing node moves by
       the gate swing over the gain, about -2.2 % of gain at code 8.
     - blocking
     - 56 to 60 dB with the memory-cell load at every corner.
     - ``input_cell_ratio`` project row ``sum_shift`` (summing node at the
       sampling instant, J against 2.1 FS, at most 0.05 mV)
     - open
   * - 55
     - Raising the memory gate for the sinks' headroom would slow the low
       range: gm falls from about 109 to 33 uS at ff_hot.
     - serious
     - The memory device stays in weak inversion and the amplifier reaches
       the low gate itself.
     - ``benches/blocks/cells_residue.sp`` at ff_hot, low range
     - open
   * - 56
     - Chopping the input amplifier leaves an fs/2 ripple of about 0.8 % of
       full scale from its mean offset.
     - serious
     - Chop only at codes 16 and below, read levels as two-sample means, fit
       with a (-1)^n term, and give the model the chop term.
     - the code-8 rows once chopping is built
     - open, not built
   * - 57
     - A pole read through the complex logarithm hides a growing or a
       negative z.
     - serious
     - The pole is -ln(z) f_clk / 2 pi for 0 < z < 1 only; any other z fails
       the row and is printed.
     - ``model`` pole rows
     - closed: the model bench fails and prints any z outside (0, 1)
   * - 58
     - CI runs over 70 minutes; the CI run of commit 2c9dd26 ran out of its
       7200 s.
     - serious
     - The transistor controller only in powerdown and the supply-ramp run,
       settling fitted rather than waited for, a 0.1 pC charge tolerance
       with a retry at the default, and the divider fault at one corner.
     - the CI wall time in the design notes; ``ci_run_time`` in the pending
       list
     - open: 97 minutes in the clean-clone CI run of commit 3446ae9
   * - 59
     - The feedback loop's margin was read on an ideal bias fixture; the
       real generator's faster OTA left 44 degrees at fast corners.
     - serious
     - Own vb_generator in ``stability``; 2.4 pF Miller capacitor,
       28 um nulling resistor.
     - ``stability``, ``make crossings``
     - closed
   * - 60
     - After 20 us of power-down the wake ran to 8.5 FS at ss_cold: J
       stood only in part at RUN.
     - blocking
     - Row 50's fix.
     - ``wake_high_settled``
     - closed: 3.26 / 3.76 / 3.76 us at tt / ss_cold / ff_hot, CI run of
       commit 3446ae9
