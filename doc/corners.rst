Corner and mismatch runs of the converter
=========================================

The whole converter is run at the three corners by ``make corners`` and with the kit's mismatch models by
``make mc SEED=7``. Both use the converter testbench (``benches/converter.sp``): 62 conversions at
200 MS/s, in which each of the 30 levels 0.3 LSB from a transition follows a sample at least half a scale
away on the other side, and the far samples cover the mid levels of all 16 codes. Both run it through
``signoff sim``, so they simulate whatever cells are drawn, with the extracted netlist of each drawn cell
and the schematic of the others. ``make mc`` reads the cells from ``benches/benches.toml``, so a drawn cell's
keys must stand there for the mismatch set to see its extraction. Every run goes to one ngspice thread.

After each run, ``tools/convert.py`` turns the waveforms into codes (``codes.csv`` in the run folder).
``tools/runs.py`` then writes, for each run, its codes (``RUN_codes.csv``) and the bracket of each
transition (``RUN_transitions.csv``) into ``build/corners`` or ``build/mc``, and the summary of all runs
(``summary.csv``). The bracket of transition k is the highest level read below code k and the lowest level
read at or above it, in LSB from VREFN + k LSB. The transition shift in the tables below is the largest shift
of a transition from its ideal level that these brackets prove, so it is 0 when every transition lies
between a level read below it and one read above it. ``tools/cputime.py`` samples the CPU time of each
ngspice run from ``/proc`` once a second while the runs go on.

Corners
-------

``make corners`` runs ``signoff sim signoff/goda.toml converter --corner tt,ss,ff -j 3 --out
build/corners/runs``, three runs in parallel. Every figure below is from the extracted ladder and slices,
with the other blocks as schematics, from the run of ``make corners`` made beside ``make mc SEED=7 JOBS=5``
on the same eight cores, so the CPU times include the slowdown of a fully loaded machine.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wrong mid-level codes
     - Wrong codes 0.3 LSB from a transition
     - Transition shift
     - Hold of B after RCLK
     - Setup of B before RCLK
     - CPU time
   * - tt
     - 0 of 32
     - 0 of 30
     - 0 LSB
     - 1.11 ns
     - 1.34 ns
     - 828 s
   * - ss
     - 0 of 32
     - 0 of 30
     - 0 LSB
     - 1.55 ns
     - 0.89 ns
     - 855 s
   * - ff
     - 0 of 32
     - 0 of 30
     - 0 LSB
     - 0.72 ns
     - 1.54 ns
     - 884 s

Every code is right at all three corners, and every transition lies between a level read below it and
one read above it.

Mismatch set
------------

A row with ``samples = N`` makes sign-off load the kit's mismatch sections (``mos_tt_mismatch`` of
``cornerMOSlv.lib`` and ``cornerMOShv.lib``, ``res_typ_mismatch``, ``cap_typ_mismatch`` and
``hbt_typ_mismatch``) and give sample k of ``--seed S`` the option ``seed`` of 10000 S + k. So
``benches/mc.toml`` holds the typical corner and one row on the converter, ``mismatch_function``, with
``samples = 8``, and ``make mc SEED=7`` runs ``signoff sim benches/mc.toml converter --samples 8 --seed 7
-j 4 --out build/mc/runs``, at most four runs at a time. A given SEED always draws the same eight
instances. The row asks every instance for the right code at the 32 mid levels, which lie 0.5 LSB from the
nearest transition. The levels 0.3 LSB from a transition are counted and bracketed but not judged, since the
edge_codes row of the specification holds the converter without mismatch.

The run recorded here was made with ``make mc SEED=7 JOBS=5``, beside ``make corners``. Every figure is
from the extracted ladder and slices at tt, with the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Seed
     - Wrong mid-level codes
     - Wrong codes 0.3 LSB from a transition
     - Transition shift
     - Hold of B after RCLK
     - Setup of B before RCLK
     - CPU time
   * - 70001
     - 0 of 32
     - 0 of 30
     - 0 LSB
     - 1.12 ns
     - 1.33 ns
     - 807 s
   * - 70002
     - 0 of 32
     - 0 of 30
     - 0 LSB
     - 1.12 ns
     - 1.35 ns
     - 863 s
   * - 70003
     - 0 of 32
     - 0 of 30
     - 0 LSB
     - 1.10 ns
     - 1.35 ns
     - 825 s
   * - 70004
     - 0 of 32
     - 0 of 30
     - 0 LSB
     - 1.10 ns
     - 1.35 ns
     - 793 s
   * - 70005
     - 0 of 32
     - 0 of 30
     - 0 LSB
     - 1.11 ns
     - 1.32 ns
     - 849 s
   * - 70006
     - 0 of 32
     - 0 of 30
     - 0 LSB
     - 1.11 ns
     - 1.35 ns
     - 689 s
   * - 70007
     - 0 of 32
     - 0 of 30
     - 0 LSB
     - 1.09 ns
     - 1.34 ns
     - 719 s
   * - 70008
     - 0 of 32
     - 0 of 30
     - 0 LSB
     - 1.11 ns
     - 1.33 ns
     - 703 s

Every instance returns the right code at every level, the 30 levels 0.3 LSB from a transition included,
so the row ``mismatch_function`` is met and every transition of every instance lies within 0.3 LSB of its
ideal level.

Merged netlists and power-down
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make mc SEED=7`` was run again on the design with the merged netlists (each drawn PCell instance draws
its mismatch once), the 36u/0.5u input pair, the ladder of 4.6 um by 2.3 um segments and the power-down
bias and clock_gen, with eight runs at a time on 8 cores (``-j 8``), from 01:24 to 01:32 of wall time.
The cells.spice of each run folder names the ladder and the slice as extracted by the project. All eight
instances (seeds 70001 to 70008) read every code right: 0 of 32 mid levels and 0 of 30 levels 0.3 LSB from
a transition wrong, with no transition shifted. B held 1.115 ns to 1.137 ns after RCLK and set up 1.308 ns
to 1.335 ns before it, and each run took 425 s to 435 s of CPU. ``make corners`` was not run again.

An earlier run of ``make mc SEED=7 JOBS=3`` on the schematic core, before the ladder and slices were
drawn, read three of the 240 edge levels wrong: transition 9 of seed 70002, transition 8 of seed 70006
and transition 11 of seed 70008 lay between 0.3 LSB and 0.5 LSB above their ideal levels, every other
transition within 0.3 LSB. The extracted slice averages the mismatch of its fingers, which the kit draws
once for each device, so its offset sigma is lower (see the layout notes, Results). The eight instances
of the same SEED on the extracted core show no such shift. Their draws are not those of the schematic
run, because the extracted netlist holds more devices.
