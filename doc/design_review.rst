Design review
=============

The plan was reviewed before any circuit existed, and a second set of cases
was found later by reading the plan and the specification. Each failing case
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
     - covered at tt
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
