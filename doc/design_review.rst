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
       ``b_hold``). The flow's ``hold_slack`` row times B from its launch at ff, -40 C.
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

Review of the remaining plan
----------------------------

After the first cut converted at tt, ss and ff on the schematic, the unbuilt parts of the plan (drawn
core, crossings, model, yield, logic and flow, CI time) were read again by one reviewer with no part in
the plan, who also ran the shortest testbench of every block at five crossings. Finding 9 above came from
that reading and was fixed in the first cut.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Once the ladder is drawn, the ladder fault no longer reaches a simulation. Lengthening R9 in
       the schematic alone leaves the extraction of the unchanged GDS, so either LVS refuses the
       copy or dnl stays at zero.
     - serious
     - The patch lengthens the segment in the schematic generator and the layout script alike, and
       its build draws the layout again, so sign-off extracts the patched ladder.
     - Fault ``ladder_segment`` fails row ``dnl``, and its second entry ``ladder_segment_yield``
       fails row ``yield`` (92.2 % and 93.9 % in a patched copy, ``signoff sim signoff/goda.toml
       yield --corner ss --samples 2``, extracted ladder and slices).
   * - 11
     - Resampling 30 measured offsets bounds every offset difference by their range. At a true sigma
       of 6.5 mV the yield is 96.9 %, yet resampling passed 61 % of 200 trial seeds, and two samples
       that both print 100.0 void the run.
     - serious
     - 30 slices and 30 ladders are instances of one deck under the sample's seed. Each sample fits
       the mean and sigma of the offsets and the segment errors, draws 1000 model instances from a
       generator seeded by SIGNOFF_SEED, and prints the fitted sigmas and the worst abs(DNL) beside
       the yield.
     - Row ``yield`` at ss with two samples (``benches/yield.py``). The samples print offset sigmas
       of 2.39 mV and 2.77 mV and worst abs(DNL) of 0.24 and 0.31 LSB beside a yield of 100 %.
   * - 12
     - At ff, -40 C, 1.32 V and 3.6 V, EVAL rose 0.277 ns after LATB against the 0.3 ns row, and B
       moved about 0.11 ns sooner after RCLK than at ff, 105 C, the fast library's temperature.
     - serious
     - The three EVAL delay inverters in clock_gen have 0.5u channels in place of 0.4u, which give
       0.347 ns at that crossing (schematic). The flow takes the minimum input delay of B from a
       converter run at ff, -40 C (0.740 ns) and the maximum from converter_fast at ss (4 ns less
       0.396 ns).
     - Project rows ``eval_rise_gap_cold`` (clock_gen at ff, -40 C) and ``b_setup_fast``
       (converter_fast, every corner), the converter at ff_cold in the crossings record, and rows
       ``setup_slack`` and ``hold_slack`` of the flow.
   * - 13
     - transfer_dc instantiated preamp and strongarm, not slice, so after the slice was drawn the dnl
       and inl rows would still have been judged on the schematic preamplifiers.
     - serious
     - transfer_dc instantiates the 15 slices with LATB held high and probes ``xsK.outp`` and
       ``xsK.outn`` inside each one. The slice layout labels both nets on metal.
     - Rows ``dnl`` and ``inl`` at every corner on the extracted ladder and slice. The cells.spice of
       each transfer_dc run folder holds the extracted netlists.
   * - 14
     - track_hold found no operating point at ff, -40 C, 1.32 V and 3.6 V (singular matrix at vb), so
       the hold rows could not be judged there.
     - serious
     - track_hold sets ``rshunt=1e12``, as the converter testbenches do, so that the operating point
       finds the floating hold node.
     - Project row ``hold_settling_fast_cold`` (track_hold at ff, -40 C) and track_hold at every
       crossing in the crossings record.
   * - 15
     - The DNL tool refused a missing code instead of reporting DNL -1, so a model instance with a
       missing code would stop the yield count instead of counting as a failure.
     - serious
     - Coinciding transitions give DNL -1 at that code, a later transition below an earlier one
       gives DNL below -1, and the tools say which code is missing or where the transfer is not
       monotonic while still printing the figures. Swapped references still fail.
     - The tests of ``tools/adc.py``, ``tools/linearity.py`` and ``tools/transfer.py``, with the
       ramps ``tests/cases/ramp_missing_code.csv`` and ``tests/cases/ramp_widened_code.csv``.
   * - 16
     - With extraction about 40 % slower, the CI run comes near its 30 minute aim.
     - minor
     - The analog configurations run one short row each, and the yield fault is to aim at one row.
     - The measured CI time in the CPU time notes.
   * - 17
     - The clock_gen testbench loaded LATB and EVAL with estimated capacitors, so its gap rows were
       measured on a guessed load.
     - minor
     - The clock_gen testbench drives 15 StrongARM latches from LATB and the ROM from EVAL. Only the
       wire estimates of the clock_gen and rom schematics remain as capacitors.
     - Rows ``rclk_delay``, ``latb_after_rclk``, ``eval_rise_gap``, ``eval_fall_gap`` and
       ``eval_rise_gap_cold`` at their corners, and clock_gen at every crossing.
   * - 18
     - A sine near fs/8 reads samples up to 0.27 LSB from a transition on the wrong side at tt (10 of
       36 such samples), because the held value lags the input by about 0.25 ns in track.
     - minor
     - The model's block run of the front end measures the effective aperture delay on ramps of both
       signs at three levels, and the model samples VIN that long before the hold instant (174.6 ps
       mean and 96.3 ps spread at tt, schematic front end).
     - The ``model`` and ``model_sine`` testbenches print ``aperture_ps`` and ``aperture_spread_ps``
       at their corners, stretch row ``sndr`` (model_sine), and the timing table of the datasheet.

Review after the specification was built
----------------------------------------

With every binding row met, one reviewer with no part in the design read the built converter and ran
short decks of a few blocks at ss, and a second read the plan's sections on start-up, power-down and the
whole macro. Findings 19 and 20 were in the built design, 21 to 25 in the new plan and 26 to 31 lesser.
Findings 22, 24 and 31 concern cells that are still schematics, and their runs are planned with the drawn
front end, coder and macro.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The kit draws its 3 nm length and width errors once per device instance, and the extraction
       listed each finger as a device, so the extracted slice averaged eight length draws per input
       device. Its offset sigma (2.50 mV and 2.69 mV at ss) understated the schematic's 3.89 mV and
       3.98 mV.
     - serious
     - ``make pex`` merges the fingers of each drawn PCell instance back into one device
       (``layout/merge_fingers.py``), and sign-off simulates that netlist through the ``extracted`` key
       of the slice and the ladder. The input pair was lengthened to 36u/0.5u to regain the margin.
     - Rows ``offset`` and ``slice_sigma`` (slice_offset, ss, 30 samples, both temperatures), the
       yield's fitted sigmas and ``make mc``, all on the merged netlist. The layout notes give both
       figures.
   * - 20
     - VALID rose two conversions after RST_N while VB was still slewing on the 10 uA of IBIAS (99 %
       of the preamplifier common mode after 1.65 us at ss, -40 C).
     - serious
     - goda_logic holds VALID low for ``SETTLE_CONVERSIONS`` captures after RST_N rises, and the bias
       slews VB with a mirror of its own at 40 uA, so VB recovers in about 0.35 us. The datasheet
       states that IBIAS must be applied no later than RST_N rises.
     - Project rows ``vb_recovery``, ``vb_recovery_hot``, ``settle_count`` and ``settle_count_hot``
       (recovery testbench, every corner, with the count simulated in Icarus), the logic testbench and
       reset test, and ``make startup``, recorded in the power-down notes.
   * - 21
     - A wake-up of 20 conversions could not hold, because VB slews about 8 pF on 10 uA.
     - serious
     - The same count after the clocks restart, and the faster bias of finding 20.
     - Project row ``wake_up`` (at most 2 us at ss, -40 C, from the recovery testbench and the count)
       and ``pd_wake_latency`` (pd_toggle).
   * - 22
     - Four ROM bit lines along the 600 um row couple 50 fF to 140 fF into their neighbour, so code 5
       would read 7.
     - serious
     - The ROM is compact at the left end, and only the 15 static word lines run along the row.
     - Planned with the drawn coder: the coder testbench on the extracted coder strip and ROM at every
       corner, with codes 5, 10, 11 and 13 and their neighbours' word lines switching, and
       ``coder_late_c8``.
   * - 23
     - The whole-converter wake-up takes hundreds of conversions, far beyond the CI time.
     - serious
     - The power-down rows run on short testbenches (recovery, pd_toggle, standby), and the
       whole-converter start-up is a make target outside CI.
     - The CPU notes and the CI time on a clean clone; ``make startup``.
   * - 24
     - dummy_drive and coder_gate8 patch only a schematic, so once front_end and the coder are drawn
       their testbenches would simulate the unchanged GDS.
     - serious
     - Every circuit fault on a drawn cell patches the schematic and the layout script alike, with
       build "make netlist layout".
     - Planned with the drawn front end and coder: both fault entries in CI, with a check that each
       patched build changes the extracted netlist.
   * - 25
     - PD acting on the clocks without synchronisation would cut a LATB pulse during regeneration.
     - serious
     - PD is synchronised to CLK by kit flip-flops in clock_gen and gates CLK at its first stages, so the
       clocks stop and restart only at a CLK rise. RCLK and EVAL are held by forces released at safe
       instants.
     - Project rows ``pd_rclk_runt``, ``pd_latb_runt``, ``pd_eval_runt``, ``pd_stop_state`` and
       ``pds_timing`` (pd_toggle, every corner, PD toggled at eight phases of CLK), the planted fault
       ``pd_unsynchronised``, and the logic reset test with PDS.
   * - 26
     - model_agreement barely tested the model, because the transistor transitions lie within 0.019 LSB
       of ideal, and the block runs' hold node was fitted.
     - minor
     - The model is also compared on mismatch samples, whose block runs draw the same mismatch as the
       whole converter, and an ideal converter's figure is printed beside each one. The hold node is
       measured from the netlist.
     - Project row ``model_agreement_mismatch`` (model_mismatch, tt, two samples) and the ``model``
       testbench, which print ``ideal_error_lsb`` beside the model's figure.
   * - 27
     - After a full-scale step the ladder tap T8 was 5.4 mV to 5.7 mV off at LATB fall at ss, against
       the 2.8 mV of the edge budget, and no testbench probed the taps.
     - minor
     - The ladder's segments are 4.6 um by 2.3 um (2.32 kOhm at tt against 2.98 kOhm), which shortens the
       slowest mode of the loaded ladder. Larger tap MIMs slowed it and left more error (failure note "Tap
       error after a full-scale step").
     - Project row ``ladder_step`` (ladder testbench, every corner, whole converter with full-scale
       steps).
   * - 28
     - VH couples to VDDH inside the slices, while every testbench had ideal supplies.
     - minor
     - The pair wells carry most of the coupling. Of three recorded attempts, the third is adopted: the
       pair wells are fed from VDDH through a 33 kOhm rppd with 1.1 pF to VSS, and the slice is drawn
       with a split NWell and the upper Metal4 line on the well net, off VDDH (failure note "Held value
       moved by a VDDH step").
     - Project row ``hold_supply_step`` (track_hold at ss, a 50 mV VDDH step up and down during hold).
   * - 29
     - track_hold drove the level shifter from ideal TRK and TRKB pulses.
     - minor
     - track_hold drives CLK through clock_gen.
     - Rows ``hold_settling``, ``hold_pedestal`` and ``hold_settling_fast_cold``.
   * - 30
     - Offsets were measured at the mid tap only, and the yield only at -40 C, where the sigma is lower.
     - minor
     - slice_offset bisects three slices at taps 1, 8 and 15 together, and the yield fits its mismatch at
       -40 C and 105 C and reports the worse.
     - Project rows ``offset_tap1`` and ``offset_tap15`` (slice_offset, ss, 30 samples), and row
       ``yield``.
   * - 31
     - At 300 MS/s the converter registers nothing at ss, because B is precharged before RCLK captures it.
     - minor
     - A stretch row at 300 MS/s, with the EVAL and capture timing reworked to meet it at every corner.
     - Planned with the drawn macro: the converter at 300 MS/s on the extracted macro at every corner
       (stretch).

Review of the power-down design and of the plan for the drawn macro
--------------------------------------------------------------------

A second review read the converter after the power-down, the start-up count and the merged netlists, and
the plan for drawing the rest of the macro. It changed no requirement.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - A flat extraction of the whole macro would give the model's block runs neither the converter's
       order of mismatch draws nor their probe paths, so model and model_mismatch would stop. The finger
       merge takes a kit standard cell as one drawn instance and refuses its series devices, so clock_gen's
       flip-flops and the placed goda_logic would stop ``make pex``.
     - serious
     - The macro's netlist stays hierarchical, each instance its cell's own merged extraction, and the
       merge passes kit standard cells through unchanged.
     - Planned with the drawn clock_gen: merge tests with a NAND2 and a flip-flop leaf. Planned with the
       macro: model, model_mismatch and ``make mc SEED=7`` on its hierarchical extraction.
   * - 33
     - With IBIAS applied and PD high the bias drew 19.9 uA from VDDH, about 10 uA of it in the mirror
       branch whose gate PD held at VSS, while the standby row was taken with IBIAS at zero.
     - serious
     - PD opens the mirror branch as well, and the standby rows are taken with IBIAS applied and the pin's
       own current excluded, with the figure at IBIAS zero printed beside them.
     - Project rows ``standby`` (tt) and ``standby_hot`` (ff), standby testbench on the extracted bias.
   * - 34
     - The start-up count's margin counted (captures - 1) periods, although D at capture n holds the sample
       of hold instant n-1, and the recovery testbench held LATB high and VH still.
     - moderate
     - The margin counts (captures - 2) periods. The recovery testbench clocks LATB at 250 MHz with VH
       alternating full scale, and the count is sized again from it. ``make startup`` also runs at ss,
       105 C, at 250 MS/s from a PD release.
     - Project rows ``settle_count`` and ``settle_count_hot`` (recovery, after the IBIAS step) and
       ``settle_count_wake`` and ``settle_count_wake_hot`` (wake, after a PD release), every corner and ss at
       105 C, and the two ``make startup`` records in the power-down notes.
   * - 35
     - The coder testbench loads each word line with 5 fF, while the drawn word lines will run up to
       600 um to the ROM, so ``coder_late_c8`` never sees a late decision on a long line.
     - moderate
     - The word lines belong to the drawn coder strip, so its extraction carries them into the coder
       testbench.
     - Planned with the drawn coder: ``coder`` and ``coder_late_c8`` on the extracted strip and ROM at every
       corner.
   * - 36
     - ``make corners`` and ``make crossings`` last ran before the power-down bias, the PD clock gating and
       the longer pair.
     - moderate
     - Both run again once every leaf is drawn, and are recorded with their failures.
     - Planned with the drawn clock_gen and coder: ``make corners``, ``make crossings`` and ``make mc
       SEED=7`` records.
   * - 37
     - At 300 MS/s the B setup margin at ss loses 0.33 ns, and shortening EVAL alone wins about 0.08 ns,
       because the EVAL gap is already short at ff, -40 C.
     - minor
     - The 300 MS/s rework moves the capture relative to EVAL, not EVAL alone.
     - Planned with the macro: the converter at 300 MS/s on the extracted macro at every corner (stretch
       row).
   * - 38
     - The model and its two mismatch samples take about 600 s of CPU each on the drawn core, and a fault
       built with layout and extraction would redraw the whole macro.
     - minor
     - The CPU of each drawn cell is recorded as it lands, faults rebuild only the cells that they patch,
       and the longest decks split into parallel runs before any record is shortened.
     - CI time on a clean clone and the effect of each drawn cell in the CPU notes. Planned with the
       macro: the first converter run on it, recorded before any testbench is added.
