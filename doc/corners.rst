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
build/corners/runs``, three runs in parallel. The run recorded here took 18 minutes of wall time on a shared
machine. Every figure is from the schematic.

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
     - 1.04 ns
     - 1.40 ns
     - 1023 s
   * - ss
     - 0 of 32
     - 0 of 30
     - 0 LSB
     - 1.47 ns
     - 0.99 ns
     - 1092 s
   * - ff
     - 0 of 32
     - 0 of 30
     - 0 LSB
     - 0.64 ns
     - 1.59 ns
     - 994 s

Each run takes 17 to 18 minutes of CPU, more than the 14 minutes that the GODA architecture (Corners and
benches) budgets for it and than the 10 to 12 minutes measured on the first cut. The longer EVAL delay of
clock_gen is not the cause, since a run at tt with the former 0.4u delay inverters, on the same machine at
the same time, took 965 s.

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

The run recorded here was made with ``make mc SEED=7 JOBS=3``, so with ``-j 3``, and took 50 minutes of
wall time on a shared machine. Every figure is from the schematic at tt.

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
     - 0.94 ns
     - 1.39 ns
     - 986 s
   * - 70002
     - 0 of 32
     - 1 of 30
     - 0.3 LSB (transition 9)
     - 1.04 ns
     - 1.42 ns
     - 988 s
   * - 70003
     - 0 of 32
     - 0 of 30
     - 0 LSB
     - 0.91 ns
     - 1.41 ns
     - 1024 s
   * - 70004
     - 0 of 32
     - 0 of 30
     - 0 LSB
     - 1.04 ns
     - 1.42 ns
     - 938 s
   * - 70005
     - 0 of 32
     - 0 of 30
     - 0 LSB
     - 1.04 ns
     - 1.38 ns
     - 928 s
   * - 70006
     - 0 of 32
     - 1 of 30
     - 0.3 LSB (transition 8)
     - 1.04 ns
     - 1.41 ns
     - 945 s
   * - 70007
     - 0 of 32
     - 0 of 30
     - 0 LSB
     - 1.04 ns
     - 1.39 ns
     - 1077 s
   * - 70008
     - 0 of 32
     - 1 of 30
     - 0.3 LSB (transition 11)
     - 0.94 ns
     - 1.40 ns
     - 1034 s

Every instance returns the right code at every mid level, so the row ``mismatch_function`` is met. Three of
the eight instances each read one level 0.3 LSB above a transition as the code below it: transition 9 of
seed 70002, transition 8 of seed 70006 and transition 11 of seed 70008. The brackets place each of these
transitions between 0.3 LSB and 0.5 LSB above its ideal level, and every other transition of every instance
within 0.3 LSB of it. All three shifts are upwards. Each run took 15 to 18 minutes of CPU.
