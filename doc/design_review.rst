Design review
=============

The plan was reviewed before any circuit was drawn, and again by reading alone after the first
findings were fixed. Each finding below was worked through a concrete case. The table keeps the
failing case, its severity, the fix and the bench or run that covers it. No requirement of the
specification was eased by any fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The StrongARM tail and resets, and the ROM precharge and footer, shared one clock with no
       complement. As drawn the latch regenerated while tracking and the ROM precharged while it
       should evaluate, so every code read 0000.
     - fatal
     - Active levels are named at every clocked gate. The StrongARM takes LATB (low regenerates,
       high resets) and the ROM takes EVAL (high evaluates, low precharges).
     - Row ``function`` (converter, every corner). Project row ``strongarm_reset``: the strongarm
       testbench prints the highest latch node while LATB is high, at every corner.
   * - 2
     - The register clock was a buffered latch clock, while B moved four gate delays after it. At
       ff a full-scale step could register a half-precharged B.
     - serious
     - RCLK leads LATB by at least three gate delays, and EVAL falls at least 0.3 ns after LATB,
       so B holds past RCLK. The flow takes the measured launch of B as its minimum input delay.
     - The converter testbench prints ``b_hold_margin_ns`` at every corner (project row
       ``b_hold``). The flow's ``hold_slack`` row waits for the output logic.
   * - 3
     - A slice that resolves late moves a word line just as evaluation starts, so two rows
       discharge and B reads 15.
     - serious
     - EVAL rises at least 0.3 ns after LATB rises, after the slowest SR latch and boundary gate.
     - The coder testbench switches C8 0.3 ns before EVAL rises and prints ``late_c8_wrong``
       (project row ``coder_late_c8``, every corner).
   * - 4
     - Gain 4 to 6 at every corner, a common mode up to 0.45 V, a 0.7 V overdriven output and a
       200 ps time constant cannot all hold, because gain spreads by 1.7 over the corners.
     - serious
     - Per-corner preamplifier budgets. The latch sigma is 6 mV at its own input, and the hold
       node is sized from the real gate load.
     - The preamp testbench at tt, ss at -40 C and 105 C, and ff (project rows ``preamp_*``),
       rows ``offset`` and ``hold_settling``.
   * - 5
     - At 1.08 V with 3.6 V the level shifter's hv pull-downs fight PMOS that see 3.6 V and may
       not flip.
     - serious
     - Sized and budgeted at ss, -40 C, 1.08 V with 3.6 V.
     - Project row ``shifter_delay_crossing``: the level_shifter testbench at ss with 1.08 V and 3.6 V,
       at -40 C and 105 C (``signoff sim signoff/goda.toml level_shifter --corner ss --at vddh=3.6``).
       It is met at -40 C (0.48 ns) and missed at 105 C (0.56 ns), both on the schematic, and the miss
       stands on the pending list.
       The other crossings of the corner work run before the corners close.
   * - 6
     - The planted layout fault (ties 30 um apart) cannot fail, because every point stays within
       19.8 um of some tie.
     - serious
     - The planted patch removes the ties near one slice's StrongARM NMOS, so that area lies more
       than 20 um from every tie, and the LU.b script prints the worst distance.
     - The layout fault entry with the LU.b script, planned with ``make layout``. Both are on the
       pending list until the slices are drawn.
   * - 7
     - The benches added up to about 185 CPU minutes, which leaves no margin for CI.
     - serious
     - Shorter benches: 62 conversions, 16 levels at 250 MS/s, and a four-step bisection of all
       15 transitions at once for the model.
     - The CPU time table in the design notes, one measured run per bench.
   * - 8
     - With 550 ohm and 0.7 pF the track settled to 3 mV, not 1 mV, and an edge level reached in
       small steps would hide it.
     - minor
     - Ron at most 300 ohm and a hold node of at most 0.75 pF. Every edge level follows a level
       at least 7.8 LSB away, on the other side of its transition where the range allows.
     - Row ``edge_codes`` (converter, every corner), stretch row ``speed_250``.
   * - 9
     - No bench applied a bubble, so the third input of a boundary gate never decided anything.
       Gate 8 wired to C8 in place of C7 gave 6 OR 8 = 14 for C1 to C6 high, C7 low, C8 high.
     - serious
     - A transistor-level coder testbench applies all 16 clean codes and every single bubble next
       to the transition, and checks B and that at most one word line is high.
     - Project rows ``coder_codes`` and ``coder_rows`` at every corner.
