Crossings
=========

The three locked corners pair slow transistors with the low supplies, -40 C and wcs passives, and fast
transistors with the high supplies, 105 C and bcs passives. The specification's ranges (VDD 1.08 V to 1.32 V,
VDDH 3.0 V to 3.6 V, -40 C to 105 C) also allow the pairings in between. Before the corners count as closed,
each block's shortest testbench runs once at seven of them:

- ss at 105 C, 1.08 V and 3.0 V (ss_hot)
- ff at 105 C with 1.08 V and 3.0 V (ff_hot_low)
- ff at -40 C with 1.32 V and 3.6 V (ff_cold)
- ss with 1.08 V and 3.6 V, at -40 C (ss_cold_high) and at 105 C (ss_hot_high)
- ss transistors with bcs passives (ss_bcs), and ff transistors with wcs passives (ff_wcs)

A block that stops working or misses a row at a crossing is mended, and the case is kept as a row of
``signoff/goda.toml``, or else it is listed in ``signoff/pending`` with its figure.

Running the crossings
---------------------

``make crossings`` runs the testbenches preamp, strongarm, slice_offset, slice_decision, track_hold,
level_shifter, clock_gen, coder, ladder, transfer_dc and converter at every crossing, in one
``signoff sim`` of ``benches/crossings.toml`` with one ngspice thread a run and at most ``JOBS`` runs at a
time (4 by default). That configuration holds the crossings as corners of its own and includes the project's
cells, options and testbenches (``benches/benches.toml``), but not the locked limits. It lies outside
``signoff/``, so CI does not run it.

Sign-off refuses to run a deck that never uses ``{vdd}`` at a corner that sets it, unless a row on that
testbench says in its reason that the circuit has no such supply. The ladder testbench is such a deck, so the
configuration holds one row, ``ladder_recovery``, with that reason. The core supply of a crossing does not
reach the ladder, and it sees only the temperature, the passives and the front-end supply of its gate loads.

``tools/crossings.py`` then writes the tables below from the run folders (``crossings_table.rst``), with the
netlist that each testbench simulated. Running ``make crossings`` again, for example once the slice and the
ladder are extracted, renews them. A drawn cell is simulated from its extraction at the crossings only if its
``layout`` and ``parasitics`` keys stand in ``benches/benches.toml``, which this configuration shares with
``signoff/goda.toml``, and the netlist column shows which view each testbench used. The run recorded here
(``make crossings JOBS=5``) took 24 minutes of wall time on a shared machine, most of it in the
seven converter rResults
-------

The tables below are from ``make crossings JOBS=5`` on the drawn core: the ladder and the slices are
simulated from their extraction wherever a testbench holds them (slice_offset, slice_decision, ladder,
transfer_dc and the converter), and every other block from its schematic, as the netlist column says.
Every testbench found its operating point and ran at every crossing. The converter read every code right
at all seven, with at least 0.72 ns of hold and 0.65 ns of setup for B at the register (ss_hot).

Two cases failed on the first cut, in an earlier run of the same target on the schematic, and are mended:

- At ff_cold the clock generator raised EVAL only 0.277 ns after LATB against the 0.3 ns row. The delay
  inverters in clock_gen now have 0.5u channels, which give 0.347 ns there. The clock_gen testbench now also
  loads LATB and EVAL with the 15 StrongARM latches and the ROM in place of estimated capacitors. The project
  row ``eval_rise_gap_cold`` keeps the case (see the note on EVAL at ff, -40 C).
- At ff_cold the track_hold testbench found no operating point. It now sets ``rshunt=1e12`` as the converter
  testbenches do, and settles to 0.61 mV there. The project row ``hold_settling_fast_cold`` keeps the case.

The block budgets that the design misses at the locked corners are missed at the crossings too, and stay
listed in ``signoff/pending``:

- The preamplifier gain lies between 2.65 (ff_hot_low) and 3.65 (ss_cold_high), below the 4 that the slow
  column of the budget asks and, at ff_hot_low, below the 3 of the fast column. The lowest gain at -40 C with
  slow transistors is 3.05, at ss_bcs, where the bcs load resistors lower it from the 3.69 of the locked ss
  corner.
- The level shifter delay is 0.552 ns at ss_hot and 0.557 ns at ss_hot_high, against 0.5 ns.

Every other figure meets the rows and budgets that bind it. The RCLK delay, whose 0.2 ns to 0.3 ns window is
set at ss, lies between 0.268 ns and 0.279 ns at the four slow crossings. The slice decision at 2 mV takes
at most 1.23 ns (ss_cold_high), against the 2.5 ns row. The slice offset of the slice_offset testbench is
the systematic offset alone (at most 0.32 mV), since the crossings run without mismatch.

tch.

.. include:: crossings_table.rst
