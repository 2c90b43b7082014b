Design notes
============

These notes keep what the simulations showed while MAHSI was designed: each
failure with its cause and its fix, the places where the design departs from
the plan, and the run time of every testbench. Every figure names the run
that made it.

Kit behaviour
-------------

Device width is not a free scaling factor
   With the PSP models of the kit (ngspice, tt, 27 C), an ``sg13_lv_nmos`` of
   W = 16 um, L = 2 um and one finger carries 17 times the current of a
   W = 2 um device at the same bias, while W = 16 um with ``ng=8`` carries
   exactly 8 times (pMOS, W = 32 um against 4 um: 4.75 times with one finger,
   8.0 times with eight). Every matched ratio in MAHSI is therefore set by the
   finger count at a constant finger width (2 um for the nMOS bias units,
   4 um for the pMOS bias units). Run: a DC operating point of the three
   devices at VGS = 0.26 V, VDS = 0.3 V.

Junction areas
   The kit's MOS subcircuits compute source and drain areas and perimeters
   from ``w`` and ``ng`` whenever ``as`` is zero, so the schematics carry
   junction capacitance without explicit ``as``, ``ad``, ``ps`` and ``pd``.

Failures and fixes
------------------

Bias mirrors 10 % off in the low range
   The first bias reference was a plain diode-connected device, whose VDS
   (0.25 V) differed from that of the cascoded copies (0.13 V). In weak
   inversion at L = 2 um the copies carried 10 % less current than the
   reference at tt. The references are now wide-swing cascoded, so the
   reference device sees the same VDS as every copy, and the error fell to
   3 % in the low range and 0.3 % in the high range (operating point of the
   bias fixture, tt).

VB sits higher than planned
   The plan expected VB near 0.16 V from a threshold of about 0.5 V. The
   sg13_lv devices have a lower threshold, and the pinch-off generator gives
   VX = 0.278 V at tt, 0.225 V at ss_cold and 0.345 V at ff_hot; the
   regulator holds VB within 2 to 9 mV of VX (``benches/blocks/bias_compare.sp``
   at each corner). The design keeps the pinch-off VB, because every switch
   still has more than 0.7 V of overdrive at ss_cold and the memory nMOS gains
   drain headroom. The cells, the OTA input range and the divider were
   checked again at these values.

Memory cells
   * The Miller capacitor of each cell connects to the memory drain, not to
     the summing node. The summing node is parked through a switch that
     carries up to 2.1 FS and steps by about 8 mV between phases, and through
     the capacitor that step kicked the held gate by about 9 % of the cell
     current (``benches/blocks/cells_loop.sp``, tt).
   * No drain or cascode output may float in a non-overlap gap: a floating
     drain gave a 6 % glitch every period. The input-cell drain goes to
     SUM_FB whenever P1 is low, the feedback cell parks its summing node on VB
     whenever P2 is low, and the memory cascode goes to VB whenever P2 is low.
   * The hold capacitors are 1 pF, not 2 pF, because the gate capacitance sets
     the input loop's second pole and 2 pF cost 4 to 6 degrees of margin.
   * The capacitor that holds the OTA's non-inverting input is 1 pF. At
     0.2 pF the switch injection gave +0.6 % (high range) and +1.45 % (low
     range) of copier error (``benches/blocks/cells_ratio.sp``, tt).
   * The boosters are pMOS common-source stages referenced to VREF through a
     matched pMOS and an nMOS mirror. An nMOS-pair booster had no headroom:
     its tail sat at 0.45 V where the cascode gate needs about 0.48 V.
   * At the real VB the steered node floated in every non-overlap gap (the
     cascode output in the feedback cell, the drain in the input cell). At
     ss_cold in the high range it rose 44 mV in 5 ns, the Miller capacitor
     carried that into the held gate (+26 mV), and the code-8 gain error
     reached -3.8 %. The local inverters that make the complementary steering
     phases are now driven from the advanced phases, so the steering switches
     close 5 ns before the sampling switches open. The code-8 error in the
     high range went from -3.79 to -1.02 % at ss_cold and from -1.01 to
     -0.30 % at tt (``benches/blocks/cells_loop.sp``).
   * The drain, steering and park switches were widened from 4 um to 12 um,
     because with VB at 0.22 to 0.35 V their drop at 2.1 FS reached 15 mV and
     the loops slewed through it every phase (code 8, high range, tt: -2.08 to
     -1.01 %).
   * The feedback cell's dummy on the non-inverting input went from 0.3 um to
     0.33 um. Its summing node is of high impedance, so more channel charge of
     the sense switch lands on the input capacitor, and the held gate stepped
     by -146 uV at tt and -270 uV at ff_hot, which is +0.2 to +0.45 % of held
     over sampled current. The low-range code-8 error went from -4.0 to
     -0.47 % at ff_hot. The step depends steeply on the dummy width
     (+276 uV for +0.15 um).
   * The nulling resistors went from 20 to 25 um (input cell) and from 24 to
     36 um (feedback cell) of rppd length, because at ff_hot the low-range
     zero-current loops had only 53.8 and 55.0 degrees; they now have 55.3 and
     58.2 degrees (``benches/blocks/cells_margin.sp``).
     The feedback cell's resistor later went to 28 um with a larger Miller
     capacitor (feedback loop margin on the real bias generator, below).

Bias and VB regulator
   * A plain copy from the reference's nMOS was 30 % high at 0.7 V of drain
     voltage, so every copy inside the reference is cascoded.
   * Without a level shift between the error amplifier and the sink, the
     regulator lost regulation at ff_hot and VB sat 83 mV below VX.
   * The regulator's error amplifier senses VB on its own port (VBS), joined
     to VB at the top level, so that the stability testbench can open the
     loop at a gate.
   * With the loop opened at VBS, the regulator had only 41.6 degrees (low
     range) and 50.0 degrees (high range) with no dump current at tt. The
     14.7 pF on the follower node made the inner follower loop slower than the
     outer loop's 1.25 MHz crossover. That capacitor is now 0.9 pF, the series
     resistors of its zero were raised to keep the zero in place, and the
     error amplifier's output carries 1.2 pF. The worst margin is now
     77.1 degrees (ff_hot, low range, no load). The same change removed a
     slew limit: a 5 uA load step in the low range had lifted VB by 24 mV and
     rung to -20 mV for 1.3 us; it now peaks at 7.4 mV and settles to 0.5 mV in
     302 ns at tt.
   * At 104 uA of load in the high range the follower node rises near 1 V,
     and the nMOS switch that shorts a resistor with HI turned off, so a
     40 uA step rang with -3.7 mV of undershoot. The switch is now a
     transmission gate (-1.25 mV, settled in 73 ns).
   * VREF was a PTAT current across resistors, which moved with process as
     well as temperature (0.24 to 0.36 V below VDD). About two thirds of the
     drop now comes from a pMOS diode, and VREF sits 0.290 to 0.317 V below
     VDD at every corner in both ranges (``benches/blocks/bias_compare.sp``).
   * An off nMOS of W = 2 um, L = 2 um leaks about 10 nA at 1.3 V and 70 C,
     which raised the block's power-down current to 51 to 54 nA at ff_hot.
     Series switches in the drains of the new sinks bring it to 22 and 25 nA.

Output J sink against the replica feed
   The output sink was first an 8-unit NB mirror, while the replica divider is
   fed from an 8-unit PB source. The two references differ systematically,
   and at tt the sink was 2.5 % below the replica feed in the low range,
   about 3 % of full scale of output offset. The sink now mirrors a copy of
   the replica's own PB/PC source through a wide-swing nMOS mirror. With
   cascodes of 8 units, the mirror's two bottom devices sat at 83 and 91 mV
   of VDS, deep enough in weak inversion to give 2.4 % the other way; with
   cascodes four times as wide they sit at 133 and 141 mV, and the sink is
   0.8 % above the replica feed (4.705 against 4.668 uA in the low range,
   operating point at tt).

Divider
   * The first divider units were W = L = 0.3 um, small for low gate
     leakage, so the ladder input sat only 41 mV above VB at 2.1 FS. KEEP sits
     on the input cell's summing node, which the input OTA holds at VB plus
     its offset, and LOSS sits on VB itself, so 1 mV between them moved the
     division by 1.1 % (code 32) to 1.45 % (code 63). In the whole filter the
     input OTA's systematic offset of about -2 mV in the low range gave
     several percent of full scale of output offset. The units are now
     W = 0.4 um, L = 1.8 um: the ladder input sits 188 mV above VB at tt and
     240 mV at ss_cold, and the sensitivity is 0.33 to 0.44 % per mV
     (``benches/blocks/mocd_divide.sp``).
   * The larger gate area leaks more. The seven-slice ladders are now switched
     off completely in the low range, their gates included, and HI is held
     low in power-down, because with HI high the new ladders alone leaked
     1.1 uA at ff_hot.

Phase generator and controller
   * The first phase generator used 67 kit standard cells (52 delay cells). It
     cost about 16 s of CPU time per 500 ns clock period on its own and leaked
     517 nA at ff_hot in power-down. It is now 46 own transistors with RC
     delays (kit rppd into cap_cmim), 0.72 s a period and 23 nA of leakage at
     ff_hot. Non-overlap and advance are 5.1 ns at tt, 6.8 to 7.2 ns at
     ss_cold and 3.8 to 4.2 ns at ff_hot.
   * In this kit a longer nMOS leaks more when off (W = 1 um: 1.08 nA at
     L = 0.13 um, 7.7 nA at L = 0.5 um, ff_hot), so low-leakage gates use
     short nMOS and long pMOS.
   * The controller went from 74 cells (1018 transistors) to 38 cells
     (782 transistors). The code register loads after two matching samples:
     the 6-bit sample is held while it matches the live code, and a second
     flag requires two matches in a row, so the flag and the sample never
     resolve the same clock edge.
   * The controller's leakage at ff_hot is 317 nA with the clock stopped,
     which the plan's 200 nA budget left out, and each cell input on the
     running clock added about 115 nA. The clock now enters through a latch
     clock gate on EN, so no other cell sees it in power-down and a rising EN
     never cuts a runt edge.

Loop recursion in the high range
   The first cut's sampled output, fitted to y(n+1) = g x(n) + L y(n) + c,
   gave L = 0.860 and g = 1.10 at code 8 in the high range at tt, while the
   DC gain stayed near 64/code. Block runs found the cause in the input
   cell. Its loop crossed over at 2.5 MHz (2.0 MHz at ss_cold) with 92
   degrees, so the summing node, which carries the photodiode's 10 pF, was
   still about 0.6 mV above VB when P1A opened. In hold the OTA follows the
   held INP through the hold capacitor, so that voltage moves the held gate
   by the same amount and the cell overshoots its new current. The input
   cell alone, fed with steps of 13 to 26 uA and read on an ideal SUM_FB,
   gave a residue of +3.6 % of each step; the feedback cell alone gave
   +0.3 % (``benches/blocks/cells_loop.sp`` and two block decks of the same
   kind with one cell each, tt). In the loop the two cells gave +10.6 %
   (code 8) and +11.1 % (code 32) at tt and +14 % at ss_cold.

   Three attempts are recorded below. The first two are block runs of both
   cells around an ideal divider (``cells_loop.sp``, high range, g at codes
   8 and 32), the third is the whole filter with fixed control levels
   (``benches/recursion.sp`` with the controller replaced by sources, run
   outside sign-off).

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Result
      * - 1
        - Phase 1 of 350 ns and phase 2 of 150 ns (ideal phases), so the
          input loop gets more time
        - g = 1.20 at tt. The feedback cell alone leaves 5.4 % in 150 ns,
          so neither phase can be shortened. Dropped.
      * - 2
        - Input cell Miller capacitor 3.9 to 1.95 pF, nulling resistor
          25 to 35 um of rppd, OTA tail 2 to 3 I_U, and 3.9 pF (input cell)
          and 1.35 pF (feedback cell) of Miller capacitance added by a
          switch in the low range only. Chosen from Miller capacitors of 1.0,
          1.35, 1.95 and 3.9 pF, resistors of 20 to 40 um and tails of 2 to
          4 I_U, as the fastest that keeps 58 degrees at ff_hot.
        - Block loop, g at codes 8 and 32: 0.993 and 1.000 (tt), 0.999 and
          1.010 (ss_cold), 0.987 and 0.987 (ff_hot), against 1.11 and 1.14
          before. Input loop crossover 5.2 MHz at tt, worst margin
          58.6 degrees (ff_hot).
      * - 3
        - Attempt 2 in the whole filter with the real divider, the drawn
          blocks extracted and the OTA's fold sinks at 4 I_U
          (``recursion`` through ``signoff sim``)
        - Errors of L and g, worst of codes 8 and 32: high range 0.61 and
          0.20 % (tt), 3.82 and 2.85 % (ss_cold), 0.93 and 3.10 %
          (ff_hot); low range 0.91 and 1.36 % (tt), 0.89 and 0.68 %
          (ss_cold), 0.49 and 2.01 % (ff_hot). With fixed control levels
          in place of the controller and the schematic blocks, the high
          range had given 0.82 and 0.31 % at tt and 3.49 and 2.84 % at
          ss_cold.

   After attempt 2 the input cell alone leaves -0.71 % (tt), -1.07 %
   (ss_cold) and -1.00 % (ff_hot) of a 19 uA step in the high range at the
   end of the next phase 2 (``benches/blocks/cells_residue.sp``), against
   +3.6 % at tt before.

   The project's recursion rows (0.2 %) stay open. A residue of 0.2 % at the
   sampling instant needs about six closed-loop time constants in the
   220 ns of phase 1, so a crossover near 7 MHz with 65 degrees at ss_cold.
   With 11 pF on the summing node the second pole gm/C must then sit above
   about 15 MHz, so the memory device needs about 1 mS at J = 35 uA. That
   is a gm/I of 29, the weak-inversion limit at room temperature. The next
   step is either J near 2 FS in the high range (the supply allows about
   500 uA) or the photodiode's capacitance taken out of the cell's loop. In
   the low range the fitted g stays 0.99 at every corner with phases of
   2 us, so that residue is not settling and its cause is not found yet.

DC gain at codes 8 and 16
   With the faster loops and the larger fold sinks, the gain errors at
   codes 32 to 63 lie between -0.30 and -1.54 % at every corner, but code 8
   reads -2.06 % (tt), -4.58 % (ss_cold) and -5.36 % (ff_hot) in the high
   range and -2.59 % at tt in the low range, and code 16 reads -3.22 % at
   ff_hot in the high range (``gain_high`` and ``gain_low`` through
   ``signoff sim``, drawn blocks extracted). The errors are all negative and
   grow about as (1 - a)/a, so they come from the loop. The largest known
   term is the input OTA's systematic offset, -0.4 to -1.1 mV at tt and up to
   -2.1 mV at ff_hot with the memory-cell load (``ota_gain``): it sets the
   summing node, and with it KEEP, that far from LOSS on VB, and the ladder
   moves 0.33 to 0.44 % of its input per mV, which is 2 to 6 % of gain at
   code 8. That reading was wrong, as the next runs showed.

   A constant offset does not move the gain. In ``benches/blocks/mocd_offset.sp``
   (MOCD extracted, code 8), KEEP 1 mV away from LOSS shifts the KEEP share by
   0.33 to 0.37 % of the input, but the KEEP slope between the gain bench's
   two levels by only 0.0005 % per mV, so a constant offset moves the output
   offset. The gain term is the part of the OTA's offset that moves with the
   cell current, through the OTA's finite gain at the low memory gate. It is
   worth about -4 % of code-8 gain per mV of shift over a full scale, and
   ``ota_gain`` (extracted) read a shift of +0.055 mV/FS at tt, +0.145 mV/FS
   at ss_cold and +0.60 mV/FS at ff_hot in the high range, which is most of
   the -2.45 % read at ff_hot. Meters on every loop terminal in a hand copy
   of the ``gain_high`` code-8 part at tt give the rest: the input cell's held
   over sampled current -0.21 % (its settling residue), the feedback cell's
   divider copy +0.05 to +0.10 %, the divider -0.02 % and the output copy
   -0.1 %, which add up to -1.0 % against -0.97 % measured.

   The OTA's follower MFT is now 8 um by 0.5 um as two 4 um fingers (was one
   4 um finger), so the A-side drain follows OUT more closely. The shift at
   ff_hot in the high range fell from 0.60 to 0.33 mV/FS on the schematic.

   .. list-table::
      :header-rows: 1

      * - ``gain_high`` / ``gain_low`` at code 8 (``signoff sim``, extracted)
        - one 4 um follower
        - two 4 um fingers
      * - high range, tt / ss_cold / ff_hot
        - -0.97 / -2.67 / -2.45 %
        - -1.22 / -2.21 / -1.01 %
      * - high range code 16, ff_hot
        - -2.33 %
        - -1.10 %
      * - low range, tt / ff_hot
        - -2.65 / -0.56 %
        - -2.36 / -0.44 %

   The ff_hot rows are met, and every OTA, input-cell and margin row holds
   (``signoff run signoff/ota.toml`` and ``signoff/input_cell.toml`` PASS,
   worst margin 57.7 deg at ff_hot). Two rows were still open with the
   follower change. In the high range at ss_cold the input cell's residue
   in the 220 ns phase 1 leads. In the low range at tt the bench itself
   read low: the first level, periods 11
   to 13, still carried the wake-up transient (the loop ratio reads 0.877
   there, not 0.875), and the three-sample extrapolation turns a ratio
   error of 0.001 into 0.5 % of gain. The same run with 20 settling periods
   a level, before the follower change, read -1.58 % by extrapolation and
   -1.53 % with a fit of the settling. Both gain benches now wait 12
   periods after EN in place of 7 before the first level, which costs five
   periods a run. With that, ``gain_low`` at tt reads -1.57 % at code 8
   and ``gain_high`` at ss_cold -1.94 % (two-finger follower, ``signoff
   sim``), both within 2 %, but at ff_hot the high range reads -1.77 %
   (-1.01 % with 7 periods) and the low range -2.53 % (-0.44 % with 7).
   The code-8 reading therefore moved by up to 2 % with the wait before
   the first level, so the earlier figures were not settled readings, and
   the low range at ff_hot is open. The high range at ss_cold keeps little
   margin, and its largest term is still the input cell's residue in the
   220 ns phase 1.

   At ff_hot the stability bench now prints a negative DC return ratio for
   the input loop in the high range at full current (-2478, +548 with the
   old follower). Hand runs of the old OTA gave negative values at tt too
   (-2626 and -2486), and every phase-margin row and every whole-filter run
   holds, but a negative DC return ratio means the A-side cancellation
   overshoots at DC, a slow right-half-plane pole. A follower of 6 um as two
   fingers keeps ff_hot positive (+1391) but turns ss_cold negative (-262).
   No row checks the sign yet.

Held MOCD feed against the MOCD input
   The regulated cascodes must keep the held current of the feedback cell
   from following the MOCD input, which sits 0.19 to 0.24 V above VB at
   2.1 FS. ``feedback_cell_sweep`` holds the cell at 2.1 FS and forces the
   MOCD input to VB, VB + 0.1, + 0.2 and + 0.3 V, and prints the spread of
   the held MOCD feed in the eighth phase 1. On the extracted cell it reads
   0.0012 % (high range) and 0.032 % (low range) at tt and 0.0022 % and
   0.0006 % at ss_cold (``signoff sim signoff/feedback_cell.toml
   feedback_cell_sweep``), against the copier's in-loop budget of 0.05 %.

Booster margins on the real cells
   The boosters of the feedback cell's two cascodes and of the output
   cascode are now opened at their cascode gates in the stability
   testbench, on the real feedback cell and output mirror. For that, each
   booster output and its cascode gate are separate ports (BM and BMG, BK
   and BKG, G and GC), joined at the top level, as VB and VBS are. With the
   first-cut compensation the worst margins were 56.3 degrees (divider copy,
   low range, no signal) and 58.8 degrees (output, high range) at ff_hot.
   The booster capacitors went from 0.3 to 0.5 pF (feedback cell) and from
   0.15 to 0.25 pF (output mirror); the worst booster margin is now
   63.3 degrees (ff_hot).

Feedback loop margin on the real bias generator
   The feedback loop was first probed on an ideal bias fixture, which held
   the OTA at 40 uA at every corner. On the real generator the OTA draws
   55 uA at ff_hot, because the unit current follows the rppd reference
   resistor and the temperature, and the high-range loop then crossed at
   11.7 MHz in place of 9.3 MHz. With the stability testbench corrected as
   described under testbench traps, the earlier compensation (Miller
   capacitor 36 um, nulling resistor 36 um) gave these margins in the high
   range (J alone / J + FS, feedback loop alone, extracted core):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Margin
      * - tt
        - 52.2 / 51.5 degrees
      * - ss_cold
        - 60.0 / 62.0 degrees
      * - ff_hot
        - 48.6 / 46.6 degrees
      * - ff, 0 C, 1.32 V
        - 46.3 / 44.0 degrees

   Above the nulling zero the loop gain is set by the OTA's
   transconductance times the nulling resistor, so the crossover follows
   the OTA's current while the summing node's pole does not. Three
   attempts, each a run of the corrected testbench's feedback loop at
   ff_hot (J alone / J + FS):

   * A larger Miller capacitor alone (40, 44 and 48 um) gave 51.4 / 47.8,
     53.5 / 48.7 and 54.9 / 49.2 degrees. The zero moves down, but the
     crossover stays near 12 MHz.
   * A shorter nulling resistor alone (28, 24 and 20 um) gave 54.4 / 57.1,
     55.1 / 61.2 and 53.8 / 62.5 degrees. It lowers the crossover to 9 MHz,
     but with J alone the zero moves too close to the crossover.
   * Both. 44 um of capacitor and 28 um of resistor gave 65.3 / 64.4
     degrees at ff_hot and 64.1 / 62.0 degrees at ff, 0 C, 1.32 V, but the
     slower feedback cell took the high range's DC gain error at code 8 and
     ss_cold from -1.94 to -2.10 % (``gain_high`` through ``signoff sim``),
     past the 2 % limit. 44 and 32 um read -2.06 %; 42 and 26 um left
     57.1 degrees in the low range at ff_hot, where both capacitors share
     the resistor; 38 and 28 um read -1.83 % but 57.4 degrees at ff, 0 C,
     1.32 V. 40 and 28 um read -1.88 % and keep 59 degrees or more in the
     high range at ff_hot and at ff, 0 C, 1.32 V.

   The feedback cell now has CC = 40 um (about 2.4 pF) and RZ = 28 um
   (about 14.5 kOhm at tt). It was drawn again with the two new sizes and
   passes DRC, LVS and its own rows (``signoff run
   signoff/feedback_cell.toml``). The low range keeps its 1.35 pF of CCL,
   so its loop runs on 3.75 pF. Every loop of the stability testbench at the
   three corners and at the four crossings (``make crossings``) is listed
   below in degrees, as the worst of J alone and J + FS and of both ranges
   where the column names none, from ``signoff sim`` and ``make crossings``
   runs of this design.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Input loop
        - Feedback loop, high range
        - Feedback loop, low range
        - VB loop
        - Boosters
      * - tt
        - 63.6
        - 65.8
        - 64.4
        - 80.1
        - 69.4
      * - ss_cold
        - 67.0
        - 73.5
        - 69.9
        - 79.6
        - 73.0
      * - ff_hot
        - 57.7
        - 60.2
        - 56.8
        - 77.1
        - 57.3
      * - ff, 70 C, 1.08 V, bcs
        - 56.3
        - 62.3
        - 57.5
        - 81.3
        - 62.6
      * - ss, 0 C, 1.08 V, bcs
        - 59.7
        - 66.4
        - 62.4
        - 73.7
        - 71.8
      * - ff, 70 C, 1.32 V, wcs
        - 61.8
        - 59.9
        - 65.0
        - 74.0
        - 61.6
      * - ff, 0 C, 1.32 V, bcs
        - 62.6
        - 59.5
        - 61.3
        - 80.2
        - 67.0

   At ss, 0 C and 1.08 V, in the high range at J + FS, the feedback
   loop's copy of the group found its operating point only in trapezoidal
   integration, and the output booster's copy only from full supply in
   trapezoidal integration. A transient of the feedback loop's copy in that
   case from full supply without ``optran`` stopped at 2.25 us on the
   generator's power-down inverter output with a 2.5e-20 s step. The memory booster's margin in the low
   range at ff_hot reads 57.3 degrees on the real generator, against
   63.3 degrees on the fixture for the earlier design. In the clean-clone
   ``.ci/run`` of commit 5204e20 the low range's largest output after RUN
   at code 16 read 0.56 / 0.75 / 0.54 FS (tt / ss_cold / ff_hot) against
   3.27 FS at ss_cold in that of commit 2ac52a5, so the project row is met
   there; that run failed sign-off only because the row still stood in the
   pending list.

Offset devices
   The offset at code 63 was set mostly outside the loop: the output copy
   against the memory device, and the J sink against the replica feed.
   The three matched pMOS devices of the feedback cell went from 32 to
   72 um2 of gate each (48 um by 1.5 um, 12 fingers, the same W/L), and the
   replica feed, the J reference and the J sink mirror to four times their
   area at the same W/L. At the first try, 128 um2 for each pMOS device,
   the feedback loop kept only 53.7 degrees in the low range at ff_hot, and
   the memory booster's margin read 416 degrees there, which is no valid
   margin, so that size was not analysed further. With 72 um2 and
   1.35 pF of low-range Miller capacitance the feedback loop keeps
   61.1 degrees.

   The offset rows are still open, narrowly in the high range. From 20
   fixed-seed samples each, all of which ran (``offset_high`` and
   ``offset_low`` through ``signoff sim``, drawn blocks extracted): high
   range mean 0.85 % and sigma 1.73 % of full scale, so +6.02 % at three
   sigma against 6 %; low range mean 1.52 % and sigma 2.56 %, so +9.21 %.
   The first cut had +7.2 % and +10.3 %. In the low range the devices run
   in weak inversion, where the same area mismatches more in current, so
   the low range needs about twice the area again, or the offset terms
   measured one by one, which has not been done.

Offset by device group
   The code-63 offset was split by device group on the whole filter: the
   kit's mismatch on one group alone, ``mm_ok=0`` on every other device,
   20 samples at tt with the sign-off seeds, through ``signoff sim`` of
   ``offset_high`` and ``offset_low`` on netlists written by
   ``scripts/mismatch_groups.py`` (``make mismatch-groups``), drawn blocks
   extracted. The design was commit 1872a57, before the J sink change
   below.

   .. list-table::
      :header-rows: 1

      * - Group
        - Sigma, high range (% FS)
        - Sigma, low range (% FS)
        - Budget (% FS)
      * - input OTA (``xota_in``)
        - 2.27
        - 2.82
        - 0.45
      * - J path (replica feed, J reference, J sink mirror)
        - 0.74
        - 1.54
        - 0.9
      * - feedback cell pMOS (memory, MOCD copy, output copy)
        - 0.45
        - 0.91
        - 0.7
      * - feedback OTA (``xota_fb``)
        - 0.15
        - 0.15
        - 0.9 with the rest
      * - MOCD and replica ladder
        - 0.01
        - 0.04
        -
      * - bias generator
        - 0.01
        - 0.08
        -
      * - output mirror less the J path
        - 0.04
        - 0.03
        -
      * - rest (switches, capacitors, resistors, input cell, logic)
        - 0.03
        - 0.03
        -
      * - every group on
        - 3.02 (mean -0.43)
        - 3.92 (mean -1.13)
        - 1.55

   The groups add up in squares to 2.43 % (high) and 3.34 % (low), 0.81
   and 0.85 of the sigma with every group on. With 20 samples a sigma is
   known to about 16 %, so the gap is within the spread of the estimate.
   The input OTA is 57 % (high) and 52 % (low) of the variance, more than
   the 37 % that its follower offset and the stepped weight had suggested.
   The MOCD and the bias generator add almost nothing at code 63, where
   the loop keeps only 1/64 of the current. A device with ``mm_ok=0``
   draws no random number, so each group's samples are other draws than
   those of the run with every group on, and only the sigmas compare. The
   run with every group on gave the CI figures exactly (-9.48 to +8.62 %
   and -12.90 to +10.63 %).

   At code 8 only two groups ran, with 4 samples each (``code8_mismatch``,
   seeds 1 to 4), too few for a budget: the input OTA gave 8.1 % (high)
   and 10.2 % (low) of full scale of offset sigma, and the feedback cell's
   pMOS devices 4.7 and 11.5 %, larger in the low range than at code 63
   because the MOCD copy is inside the loop there. Both groups read a
   code-8 gain error near -8 % in the low range with a sigma under 2.4 %,
   so that part is systematic and not mismatch. The MOCD and the other
   groups were not run at code 8.

J sink mirror
   In the low range the J path gave 1.54 % of full scale of offset sigma,
   and most of it is the nMOS J sink mirror (MJRB into MJB in
   ``output_mirror``), which sits in weak inversion at 4.4 uA. Only area
   helps there, and the sink's 0.13 V of VDS rules out a low W/L. With both
   devices at 32 um by 12 um in place of 32 um by 4 um, the J path alone
   read 0.77 % (low range, code 63, 20 samples, ``signoff sim`` of
   ``offset_low`` with mismatch on the J path only, mean -1.03 %), inside
   its 0.9 % budget, and ``wake_low`` at ss_cold read the same 30.92 to
   33.92 us. In the clean-clone ``.ci/run`` of commit 1e62e59, however, the
   high range's wake after a supply ramp on the transistor controller
   (``wake_high`` at ss_cold, part 5) stopped with "timestep too small" on
   the clock node, so ``wake_high`` gave no ss_cold figure and the change
   was taken back. The same run, with the larger mirror, read a step gap of
   0.33 / 0.75 / 1.69 % (high) and 1.80 / 0.97 / 1.50 % (low) at tt /
   ss_cold / ff_hot, code-63 offsets of -9.40 to +9.06 % (high) and -13.13
   to +11.01 % (low), and ``gain_low`` at code 8 of -1.57 / -1.20 /
   -2.52 %. The larger mirror waits for the clock-node stop to be mended
   (clock-edge stops on the transistor controller, above).

Feedback gate at wake
   After power-down the feedback OTA sat in hold, a follower of whatever
   charge power-down had left on its input capacitors. In a code-8 run in
   the low range at tt (d_cosim controller) it drove the feedback gate to
   0.04 V before the first phase, the three pMOS devices put 480 uA into
   VB, VB rose to 0.575 V, and the output stayed at 120 times full scale
   for all 25 periods. Two nMOS switches now hold the OTA's inputs at VB
   in power-down, so the hold capacitor keeps VDD - VB and the gate stays
   at VDD until the first phase 2. The same run then settles with VB at
   0.275 V throughout.

Overshoot after a large step at ss_cold
   With the faster OTA (tail 3 I_U, fold sinks 2 I_U each) the high range
   overshot to 9.4 times full scale at ss_cold a period after the code
   loaded at wake (code 32, ``gain_high`` at ss_cold, d_cosim controller),
   and the code-8 gain read -88 %. The feedback cell's summing node fell to
   4 mV while its OTA slewed, its held input kept that voltage, and in hold
   the OTA moved the gate by the same 0.2 V. Block runs of the same wake
   (``gain_high`` at code 32 cut to 11 periods, schematic) showed the cause
   in the OTA: a side of the input pair that takes the whole tail starves
   its cascode when the tail exceeds the fold sink. With the first cut's
   tail of 2 I_U the overshoot was 6.3 FS, with 3 I_U sinks 7.8 FS, and with
   4 I_U sinks (cascodes and loads widened for 2.5 I_U a side) the output
   settles without overshoot. The cost is gain at ff_hot, where the input
   memory gate sits low in the low range: the drawn OTA's gain there fell
   from 34.9 to 29.0 dB and the input cell's held-over-sampled error rose
   to 0.28 %, so those two block rows stand open.

Wake-up in the high range at ss_cold
   ``wake_high`` (transistor controller) settles in 3.37 to 3.74 us at tt,
   but at ss_cold the output overshoots to 3 to 5 FS in the period after
   RUN, when the 0.9 FS photocurrent joins the input cell, and in one enable
   phase to 10 FS already when the code loads during PREPARE, so twelve
   periods after enable it is still moving by more than 1 %. Both are the
   large-signal mechanism above: a step of about 1 FS that the feedback
   loop must follow within one phase 2 pulls its summing node far from VB,
   and the held input turns that into a gate step. The larger fold sinks
   removed it for steps of a quarter of full scale, not for 1 FS. A clamp
   that keeps the feedback summing node within some tens of mV of VB, or a
   hold that does not carry the summing node's error into the gate, would
   address it; neither is built, so the row stays open. At ff_hot the same
   bench stops with "timestep too small" on the clock node 1.5 us into the
   run, on the transistor controller; the d_cosim benches ran at every
   corner without such a stop.

Power-down leakage by block
   The power-down row is not met. The table gives each block's supply
   current at ff_hot in power-down with the clock running, in the high
   range, from a copy of the top level with a 0 V source in series with each
   block's supply, averaged from 10 to 20 us (transistor controller, run
   outside sign-off on this design before the controller's power switch was
   started). The plan's budget is 250 nA in all, 100 nA of it the
   controller.

   .. list-table::
      :header-rows: 1

      * - Block
        - Current
      * - controller (38 kit cells)
        - 419 nA
      * - MOCD
        - 143 nA
      * - feedback cell
        - 57 nA
      * - vb_generator
        - 29 nA
      * - phase generator
        - 22 nA
      * - input cell
        - 12 nA
      * - input OTA, feedback OTA
        - 7 nA, 5 nA
      * - output mirror
        - 7 nA
      * - whole filter
        - 702 nA

   The controller now runs from a rail of its own (``logic_supply``): a
   pMOS header that EN closes, a 2.4 pF decoupling capacitor that carries
   the rail through a clock edge, an always-on inverter that makes PD from
   EN, clamps that hold PREPARE, RUN, HI and the code low while PD is high,
   and a power-on clear. The clear waits until the gated rail has passed a
   pMOS and an nMOS threshold and then for an 81 kOhm, 440 fF delay, so it
   is released 26 to 41 ns after EN and also at the end of a slow supply
   ramp with EN high; it replaces EN as the asynchronous clear of every
   flop. In the block run of the switch (``benches/blocks/logic_supply.sp``,
   ff_hot) the controller and its switch draw 8 nA in power-down with the
   clock running. The whole filter draws 309 to 343 nA at ff_hot, both
   ranges, before and after a wake and sleep cycle (``signoff sim
   signoff/mahsi.toml powerdown --corner ff_hot``, transistor controller,
   drawn blocks extracted, before the OTA's tracking fold), against 500 nA. Since the OTA change the low-range run stops before its figure (see the clock-edge stops below). The MOCD's
   always-on slice and replica gates, the feedback cell's gates and the
   phase generator's outputs are the next largest leakage paths; the plan's
   budget of 250 nA is not reached.

Clear released too slowly
   With the power switch in place, ``wake_high`` at ss_cold stopped with
   "timestep too small" on the clock node 42 ns after EN rose on a rising
   clock edge. The saved nodes at the stop showed CLEAR_N rising through
   0.1 to 0.4 V across the reset inputs of all 19 flops while the clock was
   high, from an output pMOS of 1 um by 0.3 um. With that pMOS 2 um by
   0.13 um or 4 um by 0.3 um the same run passed the point (run to 0.7 us at
   ss_cold, enable phase 0), and the 4 um device went into the CI run of
   commit 6afccc8. There ``supply`` stopped the same way at a falling clock
   edge of its low-range run at tt (10 us), and a rerun of that deck with the
   1 um device passed 11 us, so the 1 um device came back and the stop at
   ss_cold enable phase 0 stood again. Once the supply stop was traced to the
   clock edges (below), the 4 um device went back in. With it and the
   stepped clock edges, enable phase 0 at ss_cold runs through (655 s of CPU,
   hand-run part of ``wake_high``), and ``powerdown`` at ff_hot reads 304 to
   334 nA in both ranges (``signoff sim signoff/mahsi.toml powerdown
   --corner ff_hot``). The supply-ramp part of ``wake_high`` at ss_cold still
   stopped in that hand-run, 0.669 us into the 1 us ramp, with VDD at
   0.72 V, the clear already released and the controller's clock-gate latch
   still resolving, and a clock that follows the supply during the ramp
   moved the stop to 0.630 us, so that was not kept. With the VX clamp of
   the bias generator (below) in place as well, all six parts at ss_cold ran
   through in the CI run of commit 2ac52a5: 3.49 to 4.37 us for the four
   enable phases and 4.74 us after the supply ramp.

Clock-edge stops on the transistor controller
   In the CI runs of commits 6afccc8 and f71b3ae, ``supply`` (tt) and
   ``powerdown`` (ff_hot) stopped with "timestep too small" on the clock node
   at a falling clock edge of their low-range runs, with the controller on
   kit cells. The log of the stop holds "non-convergence, node clk is nan".
   ngspice names the first unknown that is NaN, and the clock node is the
   first unknown after the supply and the clock source, which are fixed, so
   the name says where the NaN was seen and not where it began. The nodes
   saved up to the stop (``supply`` low range alone, tt, stop at 22.0006 us)
   show nothing moving but the clock, at 0.86 V after steps of 0.2 and
   0.4 ns into the edge. The next step crosses the threshold of every
   clock-driven cell at once.

   .. list-table::
      :header-rows: 1

      * - Change to the low-range ``supply`` run (hand-run, tt)
        - Result
      * - low range as the first and only analysis
        - stop at 22.0006 us, as in sign-off, so the second analysis is not the cause
      * - ``itl4`` at its default, ``gmin=1e-11``, ``nobypass``, ideal resistors for rppd
        - stop at the same 22.0006 us
      * - ``rshunt=1e12``; ``vntol=1e-7 abstol=1e-14``
        - stop at 14.0006 us, also 0.6 ns into a falling edge
      * - trapezoidal integration; step limit of 2 ns
        - stop 25 and 32 ns after EN, where the controller's rail comes up
      * - KLU solver
        - not through 24 us after 17 minutes of CPU, stopped by hand
      * - d_cosim controller
        - runs through, 61.9 uA
      * - each clock edge a PWL of eight 0.25 ns segments
        - runs through, 62.0 uA, 631 s of CPU for 72 us (the plain ramp took 130 s to its stop at 22 us)

   The earlier attempts (a 5 ns clock edge, a kit buffer on the clock pin,
   the 4 um clear driver) moved the stop to another edge. Each corner of a
   PWL source is a time point, so the threshold crossing can no longer be
   taken in one step, and the transistor-controller benches (``powerdown``,
   ``wake_high``) now set ``clock_steps=1`` in the harness. ``supply`` runs
   the d_cosim controller, as the plan has it for every whole-filter bench
   but ``powerdown`` and ``wake_high``; the transistor view draws 0.8 uA more in the
   high range (413.2 uA in the CI run of commit f71b3ae against 412.4 uA
   from ``signoff sim signoff/mahsi.toml supply --corner tt`` with d_cosim)
   and 0.1 uA more in the low range (62.0 against 61.9 uA, the hand-runs
   above), which is the controller's own current.

Start-up fault that gave no figure
   The planted fault that leaves the reference's start-up kick open was
   not counted as caught in the CI run: at ss_cold the faulty reference
   never settled, the start-up measurement stopped with an error, and a run
   with no figure is no catch. A start that never settles is slower than its
   record, so the measurement now prints the record's length after the
   start as a lower bound and says so; with the fault it then reads 61.98 us
   (high range) and 55.15 us (low range) at ss_cold against 2 and 16 us
   (``signoff sim`` of the patched copy).

Crossings
   Each block's shortest testbench was run once at three crossings outside
   sign-off (``scripts/run_deck``-style decks with the corner libraries
   swapped): ff at 70 C and 1.08 V with the bcs resistors and capacitors,
   ss at 0 C and 1.08 V with bcs passives, and ff at 70 C and 1.32 V with
   wcs passives. The worst loop margin was 57.5 degrees (input loop, high
   range, ff at 1.08 V), the worst start-up 2.60 us (low range, ff with wcs
   passives, limit 16 us) and 1.57 us (high range, limit 2 us), the worst
   KEEP share error 0.021 % (ff with wcs passives), and the worst bias
   copy error 0.64 % (``stability``, ``startup``, ``bias_compare``,
   ``mocd_keep``). Nothing failed, so no row was added. After the OTA's fold
   sinks grew, ``stability`` and ``startup`` were run again at the three
   crossings: the worst margin is then 58.5 degrees (same case) and the
   start-up times are unchanged.

   Those margins came from the feedback group on the ideal bias fixture.
   ``make crossings`` now runs ``stability`` and ``startup`` at four
   crossings on the drawn blocks' extracted netlists, the three above and
   ff at 0 C and 1.32 V with bcs passives, where the OTA's current and the
   feedback loop's crossover are highest. The stability figures of the
   current design at the crossings are in the table under feedback loop
   margin on the real bias generator; its start-up times there are at most
   1.59 us (high range) and 2.80 us (low range, ff at 70 C, 1.32 V, wcs),
   from ``make crossings`` of this design.

Controller in d_cosim
   Most whole-filter testbenches run the controller's synthesised netlist
   in Icarus through d_cosim, on the kit's Verilog cell models, as
   ``mahsi_cosim``; ``mahsi`` keeps the kit's transistors. Both include
   ``spice/mahsi_blocks.spice``, so inner node names are the same. Icarus
   runs one simulation in a process, so a deck with several analyses hands
   each one to an ngspice process of its own (``scripts/run_parts.py``);
   a reused circuit came back with no ports, and a second ``tran`` without
   a reset hung. XSPICE devices cut trtol from 7 to 1, so the decks set
   ``xtrtol=7``.

   The bridge outputs reproduce the 10 to 90 % edges that the kit's cells
   give at their real load in the whole filter (tt, code 62), each ramp
   1.25 times that time:

   .. list-table::
      :header-rows: 1

      * - Port
        - Cell
        - Rise
        - Fall
      * - pd
        - inv_1
        - 682 ps
        - 658 ps
      * - prepare, run
        - dfrbpq_1
        - 93 ps, 41 ps
        - 67 ps, 37 ps
      * - hi
        - nor2b_1
        - 416 ps
        - 175 ps
      * - code0 to code5
        - dfrbp_1, dfrbpq_1
        - 44 to 59 ps
        - 35 to 68 ps

   These figures were taken before HI gained the loads of the two cells'
   range switches. Data inputs reach Icarus 250 ps after the clock, for the
   clock gate latch's setup time; without it an EN edge that tied with a
   clock edge counted one period early. An unknown output after the clear
   stops Icarus with a FATAL line, which voids the run
   (``tests/test_controller_cosim.py`` removes one flop's clear in a copy of
   the netlist and expects it).

   At tt, ``wake_high`` gave the same settling time with both views in all
   four enable phases (4.24, 4.115, 3.99 and 3.865 us), and the input
   node's excursion above VB read 2 to 4 mV higher with d_cosim (100.0 to
   104.7 mV against 97.7 to 101.2 mV). Those runs used the cells of the
   first cut.

Drawn blocks
   The OTA, the input cell, the feedback cell and the MOCD are drawn by
   Magic Tcl scripts in ``layout/``; each passes the kit's KLayout DRC with
   no error and an LVS match in a configuration of its own.

   .. list-table::
      :header-rows: 1

      * - Block
        - Size
        - Devices
        - Wiring
        - Row on the extracted netlist (tt, ss_cold, ff_hot)
      * - ota
        - 51.2 x 30.2 um (33.5 x 27.2 um when first drawn)
        - 15 (12 when first drawn)
        - 91 fF when first drawn
        - open-loop gain 50.2, 52.2, 34.9 dB when first drawn; 53.5, 51.1,
          31.1 dB with the tracking fold (at least 30 dB)
      * - input_cell
        - 92.4 x 132.2 um
        - 27
        - 335 fF
        - held over sampled current 0.034, 0.029, 0.052 % (at most 0.2 %)
      * - feedback_cell
        - 148 x 139 um
        - 38
        - 755 fF
        - output copy against the sampled current 0.056, 0.063, 0.058 %
          (at most 0.2 %)
      * - mocd
        - 141 x 42 um
        - 180
        - 866 fF
        - KEEP share against 1 - code/64 0.0036, 0.0040, 0.0205 %
          (at most 0.05 %)

   The feedback cell's wiring and row come from ``signoff run
   signoff/feedback_cell.toml`` of the cell with the 40 um Miller capacitor
   and the 28 um nulling resistor.

   The OTA's input pair is drawn ABBA ABBA with a dummy at each end. The
   input cell's memory device has a shorted dummy at each end. The
   feedback cell's three matched devices are three groups of ABCCBA pairs
   of fingers with dummies, with well ties between the groups because one
   72 um row breaks the latch-up rule LU.a. The MOCD's rows interleave the
   main and replica ladders (M R R M M R R m r M M R R M M R from the
   bottom) with dummy units all round.

   What the first layouts got wrong:

   * Clock lines beside the held nodes. In the first input cell layout INP
     ran beside P1B, PD and PARK, and the held current moved by 12 to 14 %;
     an unbalanced clock coupling of 0.13 fF from P1B onto INN alone moved
     it by 0.35 %, about 2.7 % per fF. In the feedback cell the P2A bus
     covered the INN strips but not the INP strips (0.108 against
     0.029 fF). Both sense pairs now sit mirrored between VSS ties, with the
     clock buses extended equally over both sides.
   * Coupling between clocks and weakly driven nets in the feedback cell
     (P2A into P2B 9.6 fF, into PDB 10 fF, PDB into HIB 19 fF) moved the
     held current by up to 0.18 %, until static nets were put between them.
   * Magic writes rppd without EXTBlock, so LVS saw no resistor;
     ``layout/extblock.py`` adds it to the GDS. Magic's capacitor generator
     stops at 30 um unless ``wmax`` and ``lmax`` are raised.
   * The MOCD's first DRC run found 1458 Cnt.d, 350 V1.c1 and one LU.d1
     errors (short poly past the gate contact, short stubs past vias, a
     long tie), and 33 M2.d errors once the buses were centred.
   * Saving the MOCD to a path renamed its cell, so its GDS carried the cell
     ``build/layout/mocd``; the script now writes the GDS first.

   The planted layout faults (``tests/faults/ota_layout_short.patch``, the
   input pair's B drains moved onto FA, and
   ``tests/faults/input_cell_layout_dummy.patch``, the memory dummies' gates
   on GATE) are both caught by LVS.

Extracted netlists in the whole filter
   Magic extracts every finger as a device of its own: 589 devices for the
   MOCD against 180 in the schematic. With the four drawn blocks extracted
   as they come, ``offset_high`` took 198 s of analysis at tt for 14
   periods, 157.7 s with only the MOCD drawn and 99.6 s with the other three.
   ``scripts/merge_fingers.py`` merges parallel fingers back into
   multi-finger devices with their widths and junction areas added, leaves
   out dummies whose terminals share one net, and keeps every capacitor;
   the whole filter simulates that netlist (``extracted`` in
   ``signoff/mahsi.toml``). The same run then took 77.2 s.

OTA gain and offset at the low memory gate
   The input memory gate sits at 0.18 to 0.49 V, while the mirror side of
   the OTA's fold sat at MA (0.64 to 1.0 V). At ff_hot in the low range the
   output-side nMOS sink and cascode shared 0.176 V, less than the 0.27 V
   they need, so the gain fell to 29.0 dB, and the same imbalance gave a
   systematic offset of -0.7 to -2.6 mV at tt and up to -4.9 mV at ff_hot
   (``ota_gain``, schematic, input-cell load). The A-side cascode drain DA
   now follows OUT through a pMOS follower (MFT, in its own well on TRACK,
   fed by one PB unit that power-down turns off) and an nMOS device (MTA)
   between MA and DA, so both nMOS stacks see the same voltages and their
   conductances cancel in the mirror. DA sits 40 to 80 mV above OUT. If DA
   falls below OUT the cancellation overshoots and the gain turns negative,
   so ``ota_gain`` fails an inverting gain.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Result (``ota_gain``, schematic)
        - Kept
      * - nMOS cascodes 6u, 4u, 6u/1u, 12u/1u, 12u/2u, 24u, 24u/1u
        - tt low range up to 47.5 dB, ff_hot low range 26.0 to 28.6 dB
        - no
      * - longer pMOS cascodes (1 um) and loads (4 um); sinks 16u/4u, 8 fingers
        - no change; 26.4 dB at ff_hot with the longer sinks
        - no
      * - follower and MTA sized for DA at OUT (MTA 2u/1u, or MFT 8u/0.5u)
        - 64 to 70 dB at tt, but an inverting gain at tt and ff_hot in the high range
        - no
      * - follower with its bulk on VDD
        - 30.3 dB at ff_hot, -0.84 mV at tt in the low range
        - no
      * - MTA 4u/0.5u with 2 fingers, MFT 4u/0.5u in a TRACK well, MFB one PB unit
        - 53.5 / 51.1 / 31.1 dB (tt / ss_cold / ff_hot); input-cell offsets
          -0.13 to -0.53 mV at tt, -1.56 mV worst at ff_hot; feedback-cell
          offsets +0.10 to +0.34 mV
        - yes

   The drawn OTA grew from 44.4 x 27.2 um to 51.2 x 30.2 um and passes its
   configuration with the gain row met at 31.1 dB on the extracted OTA; the
   input cell's held-over-sampled error is at most 0.092 %, and the worst
   loop margin is 58.6 degrees at ff_hot (``stability`` at ff_hot only; tt
   and ss_cold were not run before the CI run). In the whole filter the
   high-range gain errors at codes 8, 16, 32, 48 and 63 went from -2.22,
   -1.09, -0.54, -0.50 and -0.43 % to -1.05, -0.73, -0.40, -0.33 and
   -0.30 % at tt, code 8 from -4.58 to -2.62 % at ss_cold, and at ff_hot
   they read -2.39, -2.33, -1.18, -0.97 and -0.81 % (``signoff sim``
   ``gain_high``, one corner each). The ff_hot gain has about 1 dB of
   margin, set by the 0.176 V memory gate: with the earlier OTA a memory
   device of L = 2 um gave 33.0 dB and L = 4 um 38.0 dB, which is the next
   step. The offset left at ff_hot is -0.93 mV (high) and -1.56 mV (low).
   It moves the output offset rather than the gain (DC gain at codes 8 and
   16, above).

Input amplifier
   A new amplifier for the input cell, ``input_amplifier``, is designed and
   characterised on its own (``signoff/input_amplifier.toml``), but the
   filter still runs the folded-cascode ``ota`` in both cells, because the
   first try in the filter made the high-range step response worse (below).
   It is a folded
   pMOS pair with a resistor-loaded first stage and a common-source output
   stage. The first stage drives only small devices, so its pole stays near
   20 MHz and the input loop still sees one high-impedance node at the
   memory gate, where the input cell's Miller capacitor splits the poles.
   The fold sinks carry 2.5 I_U over 0.13 V of rppd degeneration, the
   loads take their common mode from the midpoint of the load resistors,
   and a replica of the output device on that midpoint sets the output's
   pull-down. There is no tracking fold and no positive feedback. HI
   switches resistor segments, so the first-stage gain and the sinks'
   degeneration are the same in both ranges. The output stage pulls the
   memory gate down to 0.15 V, so the memory device stays in weak
   inversion in the low range.

   With the amplifier the input cell needs its Miller capacitor raised from
   1.95 to 4.5 pF and its nulling resistor cut from 35 to 17 um of rppd, and the
   low-range Miller capacitor from 3.9 to 1.6 pF, so the drain keeps about
   the same total capacitance in the low range. That total loads the
   feedback summing node while the input cell holds: with the low-range
   capacitor unchanged the feedback loop kept only 53.3 degrees at ff_hot
   in the low range. The residue at the sampling instant depends steeply
   on the nulling resistor (15 um gave +3.2 % at ss_cold, 18 um +2.3 % at
   ff_hot, high range), and 17 um gave the smallest worst case over the
   corners.

   The figures below are from the block decks through ``scripts/run_deck``
   (schematic, with the input cell at those values) and ``signoff sim`` of
   ``stability``. The amplifier's offset is as a follower at VB on the bias
   generator, 20 samples at tt.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_cold
        - ff_hot
        - Folded-cascode OTA
      * - offset sigma, high / low range bias
        - 0.366 / 0.428 mV
        -
        -
        - 1.95 / 2.48 mV
      * - DC gain with the memory load, worst, high / low
        - 54.7 / 52.3 dB
        - 58.2 / 55.8 dB
        - 49.8 / 46.7 dB
        - tt 62.3 / 54.9, ss_cold 52.3 / 58.2, ff_hot 40.2 / 31.7 dB
      * - input loop margin, worst
        - 66.5 deg
        - 69.9 deg
        - 65.1 deg
        - 58.1 deg worst
      * - input cell residue, high / low
        - +1.16 / -0.20 %
        - +0.78 / -0.16 %
        - +1.43 / -0.61 %
        - tt -0.60 / -0.19 %
      * - summing node, J to 2.1 FS, worst
        - 0.100 mV
        - 0.062 mV
        - 0.181 mV
        - tt 0.050, ss_cold 0.114, ff_hot 0.534 mV

   Three other amplifiers were tried and dropped. A symmetric
   current-mirror OTA gave 41 to 50 dB at tt and -1 to -8 mV of systematic
   offset, because an nMOS at a 0.18 V gate has an Early voltage of 1 to
   3 V even at L = 8 um, so one stage cannot reach 56 dB there. A push-pull
   output through an nMOS mirror gave 49 to 64 dB, but its mirror node at
   0.1 uA in the low range cost 27 degrees of phase at 1 MHz. A class-B
   slew boost on the replica pull-down leaked at ff_hot (1.2 to 2.7 mV of
   offset) and left a slow tail (+5 % residue at tt).

   The amplifier's gain row stays open at tt and ff_hot. A longer output
   device (L = 16 um) added 0.6 dB, and more first-stage gain moves that
   stage's pole under the loop's crossover. The summing-node row follows
   the gain. The high-range input loop's return ratio at low frequency is
   still negative at ss_cold (full current) and ff_hot, and the amplifier
   is not the cause: at 0.01 Hz in the stability deck at ff_hot it reads
   -20918 (no signal) and -5299 (full), and with only the divider's LOSS
   terminal moved onto an ideal copy of VB it reads +747 and +1081. With
   the cell's VB or the amplifier's bias on an ideal copy it stays
   negative. The summing node therefore sees a negative conductance at DC
   through LOSS and the VB regulator's output resistance, and any
   high-gain amplifier shows it.

   In the whole filter (commit 3d68ede, ``signoff run`` of
   ``signoff/mahsi.toml`` stopped after its first benches, input cell drawn
   again and extracted, amplifier on its schematic) the high-range step gap
   at code 32 rose from 0.59 / 0.61 / 0.86 % to 2.95 / 4.63 / 2.85 % at
   tt / ss_cold / ff_hot, and the low range read 2.20 / 1.35 / 2.75 %
   against 1.83 / 0.97 / 2.26 %. The code-8 gain of the high range at
   ss_cold went from -1.94 to -3.18 % (``signoff sim`` of ``gain_high``,
   schematic blocks). The wake-up held (4.12 to 4.49 us in the high range
   at ss_cold, 26.9 to 29.9 us in the low range at tt and ss_cold), and the
   low range's code-16 peak at ss_cold fell from 3.27 to 0.75 FS. At tt the
   four enable phases of the high range settled in 3.37 to 4.24 us, but
   the wake after a 1 us supply ramp, a printed figure that no row judges,
   took 5.24 us against 4.24 us with the folded-cascode OTA, and the
   code-16 peak rose from 1.44 to 2.49 FS.

   A probe of the ``cells_residue`` set-up with three step sizes (high
   range, 0.1, 0.6 and 1 FS, a deck not kept in the project) showed a
   residue that grows with the step: +0.31 / +1.17 / +1.59 % at tt and
   +1.97 / +0.77 / +8.55 % at ss_cold. A large step drives the first stage
   past its folded branches, the gate overshoots by 10 to 19 mV, and at
   ss_cold it comes back at the pull-down's standing current (0.56 to
   0.73 uA) and rings with a period of about 130 ns. In hold the amplifier
   moves the gate by about the input difference left when P1A opens, and
   that reaches the held current. A wider output stage (MOA and MOR
   1.25 um) gave 2.10 / 3.66 / 2.12 % of high-range step gap, and 1.5 and
   2 um rang at ss_cold, so none was kept. Recomputed sample by sample, the
   high-range gap is a transient of about 3 % of full scale in the first
   sample after the step, which stays near 2 % where the cell's residue
   is only 0.24 %, so most of it comes from the filter around the cell and
   is not found yet. The low-range gap is a constant offset of -1.9 to
   -2.7 % of full scale before and after the step. The amplifier stays out
   of the filter until the high-range gap is back near its old figure.

Gain at code 8 against the simulator's time step
   The code-8 gain is read from the last three samples of each level with
   five periods of settling, where 0.875 to the fifth leaves half the step,
   so its extrapolation is sensitive to small errors. The same tt run of
   ``gain_high`` at code 8 (before the OTA change) read -3.34, -2.47,
   -2.22, -1.95 and -2.04 % with the largest time step set to 1/30, 1/50,
   1/100, 1/200 and 1/400 of a period, at 143 to 150 s of CPU for each, and
   -0.84 % and -2.14 % with the relative tolerance at 1e-3 and 3e-4. The
   benches keep 1/100 and 1e-4, so the code-8 figures carry about 0.2 % of
   numerical spread. KLU in place of ngspice's sparse solver took longer
   than 240 s for the same run and was dropped.

VX kicked at the bias release
   The pinch-off pair MPA and MPB, 80 um long with their gates on PDB, left
   VX floating near 0.75 V in power-down. When PDB rose, the gate edge
   kicked VX to 3.5 V, which recovered only through the pair's tiny current
   over about 0.7 us, and VB followed it to 0.436 V in the block start-up
   from power-down (high range, ss_cold). A 200 ns gate ramp still kicked VX
   to 2.8 V. An nMOS (MCVX) now holds VX at VSS until about 60 ns after PDB
   has risen (PD through 103 kOhm onto 0.6 pF, net PD_LATE), so VX rises
   cleanly to 0.225 V, VB peaks at 0.2212 V and settles in 0.60 us instead of
   0.86 us. The start-up rows read 1.73 and 2.56 us at ss_cold, 1.58 and
   2.01 us at tt and 1.41 and 1.65 us at ff_hot (``signoff sim
   signoff/mahsi.toml startup``, each corner). Tying the pinch-off gates to
   VDD through a pMOS header also cured the kick, but the two long gates
   then leaked 240 nA at ff_hot in power-down (the generator's 22 nA became
   264 nA), so it was not kept.

Wake-up in the high range at ss_cold, second look
   With the power switch and the OTA's tracking fold in place, ``wake_high``
   meets 5 us at tt (3.24 to 3.62 us) and ff_hot (2.87 to 3.74 us, no stop on
   the clock node), but at ss_cold the output runs to 8 to 10 FS in two of
   the four enable phases and does not settle within twelve periods; one
   phase settles in 4.99 us. In those runs VB overshoots to 0.48 V about
   0.2 us after EN, during the bias start-up, and the output first sinks 3 FS
   and then climbs to 10 FS before RUN, with no input joined. Holding IN on
   its power-down clamp until PREPARE, through an inverter on PREPARE at the
   input cell's PD, kept IN at 26 mV but changed neither the VB overshoot
   nor the 10 FS (enable phase 3, ss_cold), so it was not kept, and the
   photocurrent is not the cause.

   A d_cosim copy of the high-range wake at ss_cold (schematic) showed the
   mechanism. After EN the start-up kick pulls PG to 0.45 V (the core
   current peaks at ten times its final value for about 1 us), and NB and
   NC come up about 50 ns before PB and PC. For that time every amplifier
   has its fold sinks on while its tail and its tracking fold are off, so
   its output is pulled to VSS. GATE_FB falls from VDD to 0.08 V before
   PREPARE, and the three feedback pMOS devices push about 120 uA into VB,
   which reaches 0.52 V. The output then sits at -0.5 to -0.9 FS before
   RUN, and when the 0.9 FS input joins, the feedback cell must follow a
   step of about 1.7 FS in one phase 2. Its summing node falls to 0.04 V
   and the cell holds 9 to 10 FS. The same runaway came with the bias
   generator never powered down, and a weaker start-up kick (MSU4 0.15 um by
   4 um) removed the VB overshoot but ran away in three of four phases, so
   the bias start-up only decides whether the step at RUN trips the cell.
   Why the output sat below zero before RUN, and the fix, are in the next
   entry. With the VX clamp,
   hand-runs of enable phases 2 and 3 at ss_cold (transistor controller,
   extracted blocks) did not run away (3.49 us, peak after RUN 1.08 and
   1.21 FS), and phase 3 settled at the third-last sample of its record,
   so ``wake_high`` now records 14 periods after EN in place of 12. In the
   CI run of commit 2ac52a5 no enable phase ran away and the row was met at
   every corner.

Wake from a settled power-down
   The filter wakes for each LED pulse from a power-down that has settled,
   but every run of ``wake_high`` raised EN within 1.75 periods of the
   supply ramp. Part 7 of ``wake_high`` now keeps EN low for 20 us with the
   clock running and raises it 20 ns before a rising clock edge (kit-cell
   controller, code 63, 0.9 FS throughout, 1 fC charge tolerance). At
   ss_cold (``signoff sim signoff/mahsi.toml wake_high --corner ss_cold``,
   drawn blocks extracted) the output ran to 8.5 FS after RUN and had not
   settled 14 periods after EN; a d_cosim copy ran to 10.3 FS.

   Cause: from PREPARE until the code loaded, half a period before RUN, the
   controller drove the register's cleared value, code 1. The standing
   current J (1.1 FS) then builds through a pole of 63/64, so the loop kept
   whatever state the bias start-up had left it in. After 20 us of
   power-down VB and the bias nodes start from 0 V, GATE_FB falls to
   0.27 V before PREPARE (output -2.8 FS), and the output still sat at
   -0.84 FS before RUN. When the 0.9 FS input joined, the feedback cell had
   to follow a step of about 1.8 FS in one phase 2: its summing node fell to
   0.05 V, the held input carried that error into the gate, and the cell held
   8 FS. Enables soon after the supply ramp left the loop nearer zero
   (-0.36 to -0.82 FS before RUN at ss_cold), which is why the other runs
   settled. The plan's remedy for row 50 of the design review, the divider
   at code 63 from PREPARE to RUN, had not been built.

   Fix: the controller drives code 63 while PREPARE is high and RUN is low
   and the loaded code from RUN on (an OR gate on each code bit). J stands
   within two periods of PREPARE whatever the start, the output sits within
   0.01 FS of zero at the last sample before RUN, and the step at RUN is the
   input's 0.9 FS. The feedback cell is unchanged: it still does not follow
   a step of 1.8 FS within one phase 2 at ss_cold, and a wake no longer
   makes one. A clamp on its summing node was not tried: a MOS clamp's
   current falls only about tenfold for each 70 mV below its threshold, so
   one that holds the node within tens of mV of VB would already draw a
   current inside the loop at VB itself. GATE_FB held at VDD
   until PREPARE was not tried, because the code-1 loop would still hold
   the cell's start, with J missing. The logic bench checks code 63
   between PREPARE and RUN at every wake.

   .. list-table:: Wake-up with code 63 from PREPARE (``wake_high``, drawn blocks extracted)
      :header-rows: 1

      * - corner
        - four enable phases
        - supply ramp
        - settled power-down
        - code-16 peak after RUN
      * - ss_cold, before
        - 3.49 to 4.365 us
        - 4.74 us
        - not settled, 8.5 FS
        - 0.79 FS
      * - tt
        - 2.865 to 3.24 us
        - 3.74 us
        - 3.26 us
        - 0.81 FS
      * - ss_cold
        - 3.365 to 3.74 us
        - 4.24 us
        - 3.76 us
        - 0.82 FS
      * - ff_hot
        - 2.865 to 3.74 us
        - 3.24 us
        - 3.76 us
        - 0.81 FS
      * - ff_hot_low
        - 2.865 to 3.74 us
        - 3.24 us
        - 3.76 us
        - 0.80 FS
      * - ss_cold_bcs
        - 3.865 to 4.24 us
        - 4.74 us
        - 4.26 us
        - 0.81 FS
      * - ff_hot_wcs
        - 3.365 to 3.74 us
        - 3.74 us
        - 3.76 us
        - 0.82 FS
      * - ff_cold
        - 3.365 to 3.74 us
        - 3.24 us
        - 3.76 us
        - 0.82 FS

   The row before the fix is ``signoff sim`` of the design before it, with
   part 7 added; the ss_cold row after it is ``signoff sim`` of the fix, and
   the other rows are ``scripts/run_deck`` with ``VIEWS=extracted`` at each
   corner and crossing. The d_cosim runs of this table still had the bridge
   edges of the controller before its code gates, re-measured since
   (``spice/controller_cosim.spice``); the kit-cell runs do not use them.
   The clean-clone CI run of commit 3446ae9, with the re-measured bridge
   edges, read the same figures at tt, ss_cold and ff_hot. Part 7 costs
   1,380 to 1,442 s of CPU a corner there.

Code-8 gain reading after the wake fix
   The gain bench reads each level from three samples by Aitken's
   extrapolation, five periods after a level change at a pole of 0.875, where
   the extrapolation multiplies any departure from one geometric settling
   about sevenfold. With code 63 from PREPARE the code-8 output starts at zero
   instead of -0.6 FS, and the high-range reading moved from -1.66 / -1.76 /
   -1.36 % (CI run of ca2e529) to +0.62 / -1.96 / -3.21 % at tt / ss_cold /
   ff_hot (``scripts/run_deck``, with the bridge edges before their
   re-measurement) and to -2.32 / -0.95 / -1.71 % in the clean-clone CI run
   of commit 3446ae9, where only the d_cosim bridge edges (tens of ps on
   PREPARE, RUN and the code bits) differ. The low range read -1.50 / -1.11 /
   -3.06 % and -1.50 / -1.11 / -3.07 % in the same two runs, against -1.57 /
   -1.10 / -2.78 % before. Copies of the code-8 part with 40
   periods a level (``settle=40``, levels settled to 0.5 % before the
   extrapolation) read -1.13 % at tt and -2.21 % at ff_hot, high range: the
   code-8 gain at ff_hot fails the 2 % row by the long reading as well, and
   the short reading is off by up to 2 % either way, enough to move the
   high-range verdict at tt and ff_hot with the bridge edges. The same copy
   with the controller before the fix starts the first level from +2.6 FS at
   ff_hot (the bias start-up's state, held at code 1), is still 0.004 FS
   above the new run after 40 periods, and reaches the same second level
   (0.7711 against 0.7713 FS): the DC gain did not move, the reading did,
   and the -1.36 % read before was the extrapolation of that decay. A
   settling fit over 5 to 12 samples a level (as in ``code8_mismatch``) read
   -0.37 to -1.18 % at tt and -1.52 to -2.21 % at ff_hot on the same
   records, depending on the window, so it is not a cure either; a reading
   that waits 40 periods a level would add about 4,500 core-seconds to CI and
   is not built.

Code-16 wake in the low range at ss_cold
   ``wake_low`` printed 0.72 FS at worst for the largest output after RUN at
   code 16 before this session's changes; in the CI runs of commits
   6afccc8 and f71b3ae it reads 3.66 FS at ss_cold (0.57 FS at tt, 0.56 FS at
   ff_hot). Both the controller's power switch and the OTA's tracking fold
   went in between, and no run separates them, so the cause is not known and
   the project row stands open. The settling rows of ``wake_low`` are still
   met (30.9 to 33.9 us at ss_cold).

Code-8 offset
   The code-8 offset row holds the output offset to 6 % of full scale, as
   at code 63. An offset current inside the loop reaches the output
   multiplied by the DC gain 64/code, eight at code 8, while the output
   copy and the J sink, which set most of the code-63 figure, reach it once.
   With 20 samples the code-8 offset read 43.6 % (high) and 68.4 % (low) at
   three sigma, against 6.0 and 9.2 % at code 63. Meeting 6 % at code 8
   needs the in-loop terms (the divider's LOSS against the replica's a J,
   the memory device against its copies) under 0.75 % of full scale at
   three sigma, about a tenth of what the present device areas give. That
   is a trim or an offset-cancelling loop rather than larger devices, and
   none is built.

Model against transistors
   The ``model`` bench takes the model's KEEP ratios (the MOCD alone on the
   real bias generator, at code 0, each single bit and code 63, the other
   codes added bit by bit), the input cell's residue, the output path's gain
   error and the wake time from block runs at each corner, and replays the
   transistors' sampled inputs into the model. At tt the pole agrees within
   2 % at codes 8 and 32 in both ranges and misses by -28.5 % (high) and
   +11.9 % (low) at code 63, where L is about 1/64 and a residue error of
   0.15 % moves the pole by 5 %. The loop's effective residue read from the
   transistor fits is about +1 % in the high range against -0.74 % from the
   input cell alone, and it changes with code. The feedback cell's residue
   (+0.37 % high at tt, +2.46 % at ss_cold, extracted) does not make up the
   difference, so it is printed but not used. At ss_cold the high range's
   code-63 step fits L = -0.038, which has no pole. The offset parameter
   stays 0, since the output-path block's J sink runs on an ideal bias
   fixture and read -3 and -7 % of full scale against the filter's 1 to
   1.5 %.

   Whole-filter runs at tt with 0 V probes at every block port (code 63)
   located the code-63 residue. VB moves by 0.04 mV, and the divider's KEEP
   ratio in the loop matches the divider alone (0.01559 against 0.01563).
   The cells set it, but only with the divider on their summing node: in the
   high range the input cell overshoots its sample by +1.8 % of the step,
   the feedback cell loses 1.4 % at its hold and the output path adds
   +0.5 %, about +1.0 % in all (L = 0.0051), and the low range nets about
   -1.0 % (L = 0.0257). The replica divider's a J into the summing node sags
   by 0.6 % of the step after it and takes about four periods to recover.
   Neither cell shows this alone, or in a chain with an ideal KEEP source.
   The model bench therefore runs a twelfth part, the open chain of both
   cells with the bias and phase generators, the output mirror, the ADC
   sampler and the real divider at code 63 on SUM_IN, fed from a constant
   1.35 FS so that the loop stays open (309 s of CPU at tt). The model's
   held current follows h(n+1) = (1 + r)(x + KEEP h) - r h(n) and its output
   y(n+1) = (1 + q) h(n+1) - q y(n), with r and q fitted from that chain at
   the same corner.

   .. list-table::
      :header-rows: 1

      * - Pole error, codes 8 / 32 / 63
        - high range
        - low range
      * - input cell's residue alone (CI run of f71b3ae), tt
        - -1.96 / -1.89 / -28.5 %
        - +0.49 / +1.19 / +11.9 %
      * - both cells' own residues in cascade, tt (offline)
        - about -25 % at code 63
        -
      * - open chain with an ideal KEEP source, tt
        - -2.24 / -2.27 / -30.3 %
        - -0.98 / -0.80 / -4.32 %
      * - open chain with the divider on SUM_IN, tt (kept)
        - -0.38 / +0.25 / -8.24 %
        - -0.76 / -0.50 / -2.41 %
      * - the same, ss_cold
        - +1.92 / +2.30 % / no pole
        - -1.06 / +0.53 / +3.73 %
      * - the same, ff_hot
        - -1.61 / -0.53 / -5.91 %
        - -4.90 / -0.70 / -1.90 %

   The tt row of the kept model is from ``signoff sim signoff/mahsi.toml
   model --corner tt``; the ss_cold and ff_hot rows are from the bench's post
   script on saved step records and hand runs of the chain part. At ss_cold
   the high-range code-63 step overshoots to 0.7664 FS against a final
   0.7489 FS and creeps back, which fits L = -0.0378, and the model gives
   L = -0.0393: the cells overshoot by more than the 1/64 the loop keeps.
   That is the circuit, not the fit, so the post script leaves out only
   that figure, says why, and prints every other figure of the run. The
   circuit fix (faster settling of the summing node, or a replica output
   held still across the park swing) is not built.

Planted fault of the model
   The model takes its KEEP ratios from the drawn MOCD simulated alone, so a
   wrong unit count or a swapped bit inside the MOCD, in its layout and
   schematic alike, would move the model and the transistors together, and
   no pole row would catch it. The planted fault
   (``tests/faults/divider_code_bits_swapped.patch``) swaps B4 and B5 where
   the top level wires the code into the divider, which only the whole
   filter sees: the transistors run code 32 as code 16 (L = 0.75 against the
   model's 0.5), and ``pole_error_high_code32`` moves from about -2 % to
   +135.1 % at tt (a ``signoff sim`` of the patched copy).

Noise estimate
   ngspice has no periodic noise analysis and its devices are silent in
   transient, so the ``noise`` bench holds each clock phase as a static
   state: the holding cell keeps its charge through 1 GOhm noiseless paths
   to its sampled levels (with 1e15 Ohm there was no operating point), and
   the whole ``.noise`` band from 1 kHz to 1 GHz of each cell's frozen
   voltage is taken as one white sample a period, referred to the input by
   the 1 kHz transfer and passed through the recursion, with the output
   current noise added. The kit's rppd and rsil give exactly 4kTR in
   ``.noise`` (``benches/blocks/resistor_noise.sp``, ratio 1.000001 at the
   three corners). The estimate is 65.7 nA rms at tt, 57.2 nA at ss_cold
   and 77.8 nA at ff_hot (low range, code 63, half of full scale), against
   the stretch limit of 3 nA. The bias generator and the OTAs dominate. The
   photodiode's 10 MOhm and the sampler's 500 Ohm bench resistor are left
   noiseless; with the 500 Ohm noisy the output term is 114 nA, not 47 nA.

Controller's routed timing
   The controller goes through the stock OpenROAD flow on ihp-sg13g2
   (``scripts/flow_controller.sh``, 47 cells and 3 hold buffers from the
   RTL) with no routing or antenna violation. OpenSTA on the routed design
   with extracted parasitics and a 5 % derate gives a worst setup slack of
   122.56 ns (slow, 1.08 V, 125 C) and 123.67 ns (fast, 1.32 V, -40 C), and a
   worst hold slack of 0.346 and 0.113 ns (``make flow`` of the controller
   with code 63 from PREPARE); the worst hold path runs from
   ``enable_sync[1]`` to ``wake[0]``. The asynchronous inputs are timed from the
   clock edge with no input delay and their hold and removal checks are
   cut, because the controller samples them twice before it acts.

Testbench traps
   * With the code gated by PREPARE and RUN, the controller's RTL smoke test
     read the code in the same time step as ``wait (run)`` returned, before
     the zero-delay gates had passed RUN on, and printed 8 failures in the
     clean-clone CI run of commit 3446ae9; it also printed them without
     failing ``make``. The test now reads the code 10 ps after PREPARE and
     after RUN, checks code 63 between them, and ends with ``$fatal`` when a
     check fails (``make unit``; with the controller before the change it
     prints 8 failures and exits 1).
   * In a deck with the d_cosim controller, no line after the parent's
     analysis ran, so the first two-part ``supply`` deck, which printed its
     parts' figures after its 2 ps step, gave sign-off no figure. The parent
     now prints them before that step. Its first ``shell grep -E`` with a
     quoted pattern also printed nothing, because the control language
     mangled the quotes, so the decks grep a plain word.
   * With a bare 1 kOhm source on the clock pin, ngspice stopped with
     "timestep too small" on the clock node. Every digital input of the
     harness now has 20 fF of wiring after its 1 kOhm.
   * The whole filter still stopped with "timestep too small" on the clock
     node at some clock edges in the low range. Raising ngspice's iteration
     limit per time point (``itl4=50``) let every step run pass at all three
     corners; 100 fF on the clock node did not. Two of the four enable phases
     of ``wake_low`` at ff_hot still stop at a clock edge, so that row stays
     open. A relative tolerance of 1e-3, tried to save CPU time in the long
     decks, made these stops frequent at every corner and was dropped.
   * ngspice reads ``$name.txt`` as a variable called ``name.txt``, so the
     first wake and gain decks wrote every record to one file named
     ``wake_`` or ``gain_`` and their measurements failed. The decks now write
     ``wake_{$quarter}.txt`` and ``gain_{$code}.txt``.
   * With ten periods after enable the wake decks left the output still
     moving by more than 1 % over the last three samples, from which the
     final value is taken, so no settling time could be read at any corner.
     They run twelve periods again.
   * At ss_cold ngspice found no operating point of the whole filter with the
     clock input at 0 V, so every whole-filter run now starts from all nodes
     at 0 V with the supply ramped in 100 ns, which is also how the chip
     powers up.
   * The feedback-loop margin needs the held input cell's gate from a twin
     sampling cell. That group first ran on an ideal bias fixture, because
     ngspice found no operating point for it on the real generator; the
     fixture hid a margin of 46 degrees (feedback loop margin on the real
     bias generator). It now runs on a vb_generator of its own. Newton, gmin
     and source stepping still fail on it, so the operating point comes from
     a 40 us transient (``optran``) with the sources ramped over 5 us, Gear
     integration and 10 GOhm from every node to ground. After 15 us the
     boosters, on tens of nA at ss_cold in the low range, still sat 0.24 V
     off their final point, so the earlier 10 us transients read the booster
     margins off their equilibrium there. ngspice's ramp leaves an ideal
     current source at zero after about 20 us, so the deck's DC currents are
     transconductances scaled by the supply.
   * With all six loops of a case in one process, the transient stopped on
     a too-small time step, on a logic node of one of the six generators
     after about 500 s of CPU, in 6 of the 28 cases of the three corners
     and the four crossings; a 1 us ramp stopped in the same six, and a
     transient from full supply in some of them too. Each loop alone ran
     through in 3 to 10 s at ff_hot, where the joined case had stopped. Each
     loop and case now runs in a process of its own (24 parts,
     ``scripts/run_parts.py``), which costs 616 to 701 s of CPU a corner in
     place of 823 to 1047 s. A part that stops runs again in trapezoidal
     integration, then from full supply in Gear and then in trapezoidal
     integration (four attempts); where Gear and trapezoidal
     integration both ran through (three parts at ff, 0 C, 1.32 V), their
     margins agreed within 0.01 degree. An attempt ends as soon as its log
     shows the stop, and keeps its slot for the next. In the runs behind the
     table of feedback loop margin on the real bias generator, five parts
     ran through on a later attempt, one of them (ss, 0 C, 1.08 V, output
     booster, high range at J + FS) only on the fourth.
   * Held into VB at DC, the feedback cell's copy for the divider closes a
     positive loop through the regulator and the OTA's reference input, and
     the operating point latched with VB at 0.77 V at ss_cold; at ff_hot the
     low-range feedback loop read a return ratio of -27 (J) and -100
     (J + FS) at 1 kHz. The clocked filter closes that path only in phase 2.
     The copy now reaches VB through 1 nF and returns its DC to a buffered
     copy of VB, so the loops see VB above 160 kHz, and a supply-scaled
     source loads the regulator with the copy's DC current.
   * All probes were once injected in one pair of analyses. An injection in
     the feedback group moved the feedback loop's margin by 2 degrees and the
     output booster's from 66.6 to 125 degrees (ff_hot, high range), so each
     probed loop of that group now has a copy of the whole group, opened at
     that loop alone.

Run time
--------

Where the time goes
   A whole-filter period with the controller in d_cosim costs about 7 s of
   CPU at tt on a machine to itself (the code-8 run of ``gain_high``, its
   first six periods, 41.8 s; a hand-run of the sign-off deck). ngspice
   spends 87 % of it loading the matrix, nearly all of that in the PSP
   models of the filter's 420 or so transistors, about 1,600 Newton
   iterations a period. The time points crowd
   into the 20 ns after each clock edge: the edge and the phase generator's
   three delayed edges take about 40 points each, with steps down to 1 ps,
   while the other 460 ns take about 120. KLU had not finished in four times
   as long; a looser ``abstol`` and ``vntol`` changed next to nothing; a
   doubled ``trtol`` saved 12 %.

   The machine gives eight runs' worth of work whatever the number of
   processes above eight: eight of those six-period runs at once took 54.5 s
   of wall time (46.2 s each), sixteen at once 109.8 s. ngspice's "Total
   analysis time" counts wall-clock time (the sixteen runs' figures added
   up to 1,592 s in those 109.8 s on eight cores), so the bench logs
   overstated CPU wherever more than eight processes ran; ``scripts/run_parts.py`` now
   prints each part's user and system time as the kernel counts them.

The clean-clone CI run that ran out of time
   The CI run of commit 2c9dd26 did not finish within the 7200 s that CI
   allows. The clean-clone ``.ci/run`` of commit 5204e20 shows why: the spec
   check of ``signoff/mahsi.toml`` took 7397 s of wall time with the eight
   cores busy, about 59,000 core-seconds, and the planted faults and the
   other configurations came after it. Of the analysis times that run
   printed, ``wake_high`` took 16,360 s (six runs a corner on the kit-cell
   controller), ``code8_mismatch`` about 10,000 s, ``gain_low`` and
   ``gain_high`` 5,500 and 4,000 s, ``model`` 7,450 s (then again at three
   corners for the divider fault), ``offset_high`` and ``offset_low``
   7,500 s, and ``stability`` 4,200 s. The model bench ran its twelve parts
   two at a time, so it ended last, 2,300 to 2,600 s after it started.

The charge tolerance
   ngspice bounds each step's truncation error by reltol times the larger of
   a device's charge and ``chgtol``. At the default of 10 fC that bound sits
   on the few femtocoulombs of every switch, wire and small device, and the
   steps shrink to a picosecond at each phase edge. Hand-runs of the same
   six periods (tt, high range, code 8):

   .. list-table::
      :header-rows: 1

      * - chgtol
        - accepted points
        - Newton iterations
        - last three sampled outputs against chgtol 1 fC
      * - 1 fC
        - 3,252
        - 14,384
        - reference
      * - 10 fC (default)
        - 2,094
        - 9,657
        - -0.06 % of full scale
      * - 100 fC
        - 1,303
        - 6,295
        - -0.02 to +0.02 %
      * - 1 pC
        - 876
        - 4,007
        - +0.56 to +0.58 %

   Run side by side, the 100 fC run took 30.9 s against 45.1 s at the
   default.

   At 1 pC the hold capacitors' charges fall under the bound, and the
   outputs move. At 100 fC every charge above 0.1 pC, the held gates and
   capacitors among them, keeps the bound at reltol, and the outputs stay
   within the default's own spread, so the whole-filter transients of
   ``step``, ``gain_high``, ``gain_low``, ``wake_low``, ``wake_high`` (but
   its supply-ramp run), ``offset_high``, ``offset_low``, ``code8_mismatch``
   and ``model`` now run at 100 fC. With it ngspice stopped with "timestep
   too small" in 4 of the 84 whole-filter runs of ``step``, ``wake_low``,
   ``wake_high``, ``gain_high``, ``gain_low`` and ``model`` at the three
   corners (``signoff sim`` of this design: the code-16 wake of
   ``wake_low`` at ff_hot, code 48 of ``gain_low`` at tt, code 63 of
   ``gain_low`` at ff_hot and the low range's code-63 step of ``model`` at
   ff_hot), so each part runs once more at the default when its first run
   stops (``run_parts.py --attempts 2``), and the offset runs became
   one-part runs to use that.

   The code-8 gain reading extrapolates three samples of a settling that
   keeps 0.875 of its error a period, and it moves with the solver's
   tolerances: the hand-run at tt read -1.38 % at 10 fC, -1.66 % at 100 fC
   and -0.96 % at 50 fC (high range), and -1.58, -1.57 and -0.94 % (low
   range). In ``signoff sim`` of this design at 100 fC the high range reads
   -1.66 / -1.76 / -1.36 % (tt / ss_cold / ff_hot, against -1.38 / -1.88 /
   -1.73 % at 10 fC) and the low range -1.57 / -1.10 / -2.78 % (against
   -1.58 / -1.00 / -2.75 %), so the code-8 rows carry about 0.4 % of
   numerical spread, more than the 0.2 % found by stepping the time step.

The kit-cell controller in ``wake_high``
   The plan keeps the controller's transistors in ``wake_high`` at every
   corner, to show the logic's transistors running with the analog blocks,
   including one start with the supply ramping while EN is high. On the
   kit cells a whole-filter period costs about seven times as much as with
   d_cosim, and the six runs of ``wake_high`` were a quarter of the whole
   sign-off. Only the supply-ramp run and the wake from a settled
   power-down keep the kit-cell controller now; the four enable phases and
   the code-16 wake run in d_cosim, as every other whole-filter bench but
   ``powerdown``. ``signoff sim`` of this design with
   the four enable phases in d_cosim at 100 fC read 2.865 to 3.24 us at tt,
   3.49 to 4.365 us at ss_cold and 2.865 to 3.74 us at ff_hot, the figures
   of the kit-cell controller in the clean-clone CI run of commit 5204e20
   (at 1 fC, ss_cold read 3.615 to 4.49 us). The code-16 peak after RUN
   reads 1.21 / 0.79 / 2.47 FS against 1.24 / 0.79 / 2.57 FS, and the ramp
   start 4.24 / 4.74 / 3.24 us as before. A d_cosim run of 16 periods costs
   90 to 120 s of CPU against about 830 s for the ramp run on the kit
   cells.

   The first cut of this change put ``.option chgtol=1e-15`` for the ramp
   run inside ``.if (part == 5)``. ngspice applies an ``.option`` line
   wherever it stands, so every part ran at 1 fC; a two-branch test deck
   showed the last ``.option`` taking effect either way. Each part now sets
   its tolerance with ``option`` in its control section.

Planted faults and the model bench
   A planted fault reruns its row's bench at each of the row's corners.
   The divider fault now aims at ``model_pole_high_code32_tt``, a project
   row with the figure of the locked ``model_pole_high_code32`` at tt alone,
   so it reruns one corner of the twelve-part model bench and not three. The
   model bench's parts no longer run two at a time; they queue for the
   machine's slots as every other bench's parts do.

Gain runs
   Codes 32 to 63 keep half or less of their error a period, so their first
   level waits 7 periods after EN (as in the model bench) and not 12.

CI after these changes
   The clean-clone ``.ci/run`` of commit ca2e529 (empty HOME, 8 cores) ended
   with exit 0 after 75.3 minutes. The spec check of ``signoff/mahsi.toml``
   took 3918 s and kept the eight cores busy (about 31,000 core-seconds);
   its four planted faults took 401 s. The parts' CPU times, summed over
   the corners and samples, were 5,953 s for ``code8_mismatch``, 4,749 s
   for ``model``, 4,079 s for ``offset_high`` and ``offset_low``, 4,046 s
   for ``wake_high`` (about 2,500 s of it the three supply-ramp runs on the
   kit-cell controller), 2,453 and 2,071 s for ``gain_low`` and
   ``gain_high``, 1,678 s for ``stability``, 1,365 s for ``wake_low``,
   1,260 s for ``powerdown`` and 1,097 s for ``step``. Nine parts stopped at
   100 fC and ran through at the default. Every row that held before holds
   (the figures are in the README), so the bench changes moved no verdict.
   CI still takes almost twice the 40 minutes of the plan: at about 7 s a
   whole-filter period, the benches as they stand simulate some 4,000
   periods. The mismatch runs (80 of them at tt) are a third of that; the
   code-8 runs could continue the offset runs of the same sample after a
   code change instead of waking the filter a second time, which is not
   built.

   With the wake from a settled power-down in ``wake_high`` (kit-cell
   controller, 55 periods a corner), the clean-clone ``.ci/run`` of commit
   3446ae9 ended with exit 0 after 96.7 minutes: the whole filter's spec
   check took 4990 s and its planted faults 540 s, and its parts' CPU times
   summed to about 36,000 core-seconds.
