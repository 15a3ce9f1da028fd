CPU time of the testbenches
===========================

Drawn core
----------

With the ladder and the slices extracted, one converter run holds 63 devices and 131 capacitors in each
slice, against 26 devices on the schematic, because the extraction lists every finger and dummy as a
device of its own. At reltol 1e-4 a converter run at ss then did not finish within sign-off's 30 minute
limit on a loaded machine. The converter testbenches now run with reltol 1e-3 and the KLU solver. On the
first 12 conversions of the converter at tt, run by hand from the sign-off run folder on the same machine
at the same time, the CPU time fell from 377 s (reltol 1e-4) to 306 s with KLU, 200 s with reltol 1e-3
and 160 s with both, with the same codes in every case.

The whole of ``bash .ci/run`` in a fresh clone with an empty HOME, on 8 cores, took 17.0 minutes of wall
time and 85.4 minutes of CPU. ``signoff run signoff/goda.toml`` spent 764 s in the spec check and 201 s in
the four planted faults, and the three configurations of the drawn cells took about 20 s each. A second
run of the same kind, after only tests and notes had changed, took 15.8 minutes of wall time (720 s in the
spec check, 178 s in the faults). In the first run
the three converter runs started together and ended after 11.6 min (ss), 12.0 min (tt) and 12.7 min (ff)
of wall time, with every core busy. Run alone beside four other ngspice processes, ``signoff sim
signoff/goda.toml converter --corner ss`` took 652 s of wall time. transfer_dc takes 115 s of ngspice CPU
at tt on the extracted slices (``signoff sim signoff/goda.toml transfer_dc --corner tt``), against the
1 min budget, because the 15 SR latches and their extracted wiring are now in the sweep. The noise
testbench takes 51 s of ngspice CPU at tt (``/usr/bin/time`` around ``ngspice -b run.sp`` in the run folder of
``signoff sim signoff/goda.toml noise --corner tt``).

``make typ`` splits its ramp of 136 conversions into eight pieces of 17, each run with two conversions
ahead of its own after reset and one after, and runs the pieces in parallel. On the extracted ladder and
slices it took 4.7 minutes of wall time and 33.5 minutes of CPU on 8 cores (``make typ``, tt, on a quiet
machine). The single run that it replaces took 22.3 minutes of CPU and about as much wall time on the
schematic of the first cut. The CPU time of the eight pieces includes 24 more conversions and the eight
operating points, and eight runs on eight cores slow each other.

Model, yield and the whole CI run
---------------------------------

The whole of ``bash .ci/run`` in a fresh clone with an empty HOME and CI=true, on 8 cores, with the model,
yield, logic, flow and noise testbenches and six planted faults, took 21.1 minutes of wall time and
100.3 minutes of user CPU (``/usr/bin/time`` around the command). ``signoff run signoff/goda.toml`` spent
935 s in the spec check and 280 s in the faults. A second run of the same kind, after only documents had changed, took
22.4 minutes of wall time and 110.5 minutes of CPU (1004 s in the spec check, 287 s in the faults). Within that run, as each command printed its own CPU
time (``cpu_s``), the ``model`` testbench took 794 s at tt (the block runs and four whole-converter
transients, against a budget of 15 min) and ``model_sine`` took 151 s, 139 s and 144 s at tt, ss and ff
(budget 3 min each). The stock flow took 73 s of wall time.

The ``yield`` testbench takes 139 s of ngspice CPU for each sample at ss (``/usr/bin/time`` around the
deck that one sample writes, 30 extracted slices and 30 extracted ladders), nearly all of it in the nine
bisection transients, against a budget of 4 min. With the header's options alone (reltol 1e-4, no KLU) the
first of the nine 2.1 ns transients had reached only 0.64 ns after 5 minutes, so the deck sets reltol
1e-3 and KLU. The 1000
model instances take about 6 s in Icarus.

Output logic
------------

With goda_logic synthesised into the converter, ``signoff sim signoff/goda.toml converter --corner tt``
took 570 s of CPU (9.5 minutes of wall time, beside one other ngspice process), ``signoff sim
signoff/goda.toml converter_fast --corner ss`` 152 s, and ``signoff sim benches/crossings.toml converter
--corner ff_cold`` 619 s, each on the extracted ladder and slices. The ``logic`` testbench runs its three
Icarus simulations in under a second. ``signoff sim signoff/goda.toml flow`` took 73 s of wall time and
64 s of CPU for the whole stock flow on one core, against the 3 minute budget of the logic and flow.

Power-down, merged netlists and the whole CI run
------------------------------------------------

The merged netlists hold 35 devices in each slice against 63 on Magic's netlist, so every testbench of
the drawn slice runs faster: transfer_dc took 25 s of ngspice CPU at tt against 115 s (``signoff sim
signoff/goda.toml transfer_dc --corner tt``), and the converter at ss 531 s. The new testbenches took, as
user CPU time of one ngspice run on one thread:

.. list-table::
   :header-rows: 1

   * - Testbench
     - Corner
     - CPU time
     - Source of the figure
   * - recovery
     - ss
     - 45 s
     - ``signoff sim signoff/goda.toml recovery --corner ss``
   * - pd_toggle
     - ss
     - 117 s
     - ``signoff sim signoff/goda.toml pd_toggle --corner ss``
   * - standby
     - tt
     - 220 s
     - ``signoff sim signoff/goda.toml standby --corner tt``
   * - ladder (whole converter with full-scale steps, and the kick test)
     - tt, ss, ff
     - 108 s, 106 s, 119 s
     - ``/usr/bin/time`` around ``ngspice -b run.sp`` in copies of the run folders
   * - track_hold (CLK through clock_gen, VDDH step)
     - ss
     - 130 s
     - ``signoff sim signoff/goda.toml track_hold --corner ss``
   * - slice_offset (three slices), one sample
     - ss
     - 3.6 s
     - the same, 60 runs of 30 samples at two temperatures
   * - yield, one sample at both temperatures
     - ss
     - 120 s
     - ``/usr/bin/time`` around the deck that one sample writes
   * - model and model_mismatch, one run each
     - tt
     - 598 s, and 593 s and 570 s for the two samples
     - ``cpu_s`` printed by each command in the CI run below

``make startup`` (126 conversions of the whole converter at ss, -40 C) took 13 minutes of wall time on one
ngspice thread.

The whole of ``bash .ci/run`` in a fresh clone with an empty HOME and CI=true, on 8 cores, with the
power-down testbenches, the mismatch samples of the model and nine planted faults, took 24.6 minutes of wall
time and 117.7 minutes of user CPU (``/usr/bin/time`` around the command). ``signoff run
signoff/goda.toml`` spent 1192 s in the spec check and 245 s in the faults. The last run of the same kind,
after the gain records, the datasheet tool and the notes had changed, took 27.0 minutes of wall time and
127.8 minutes of user CPU (1318 s in the spec check, 265 s in the faults) and gave the same figures. The
run after the command line of the post scripts was shared took 25.1 minutes of wall time and 116.6 minutes
of user CPU (1174 s in the spec check, 288 s in the faults), with the same figures and a datasheet equal to
the committed one.

Drawn front end and bias
------------------------

With the front end and the bias drawn, the slice redrawn with its filtered pair wells and the clocked
recovery testbench, the whole of ``bash .ci/run`` in a fresh clone of 510ba53 with an empty HOME and
CI=true, on 8 cores, took 48.4 minutes of wall time and 193.3 minutes of user CPU (``/usr/bin/time``
around the command), with 1438 s in the spec check and 1412 s in the faults. The recovery testbench of
that commit ran both events, the IBIAS step and a power-down release, in one 1.3 us transient with LATB
clocked at 250 MHz, which took 7.7 to 8.3 minutes a corner and ran again in both settle faults. The
settle_tt fault reran it at three corners, two at a time, and took 23.5 minutes alone. The model's
mismatch samples, started late by the order of the rows, ended the spec check.

Three changes followed, before any record was shortened:

- The recovery testbench was split into two testbenches that run in parallel, ``recovery`` (the IBIAS
  step, 0.65 us) and ``wake`` (a power-down release, 0.76 us), each holding the count against its own
  recovery. The settle faults rerun only the first.
- ``wake`` steps at most 50 ps, as the converter testbenches do. With 20 ps and 50 ps the recovery
  testbench gave the same recovery and count margin at tt to 0.01 ns (0.35313 us after the IBIAS step and
  0.33237 us after PD falls) and took 137 s and 154 s against 249 s and 281 s of wall time, six runs
  sharing the machine (``signoff sim signoff/goda.toml recovery --corner tt`` and the same for ``wake``).
  ``recovery`` keeps 20 ps, because at ff with 50 ps its run stops with a timestep too small at the
  floating IBIAS node before the step.
- settle_tt names settle_count_hot, the row at the slowest recovery, which runs at one corner.
- The project rows of the longest testbenches (the mismatch samples of the model, the power-down rows and
  the drawn track and hold) come first in ``signoff/goda.toml``, because sign-off starts its runs in the
  order of the rows.

The same command on 042a1f4 then took 24.8 minutes of wall time and 168.3 minutes of user CPU, with 1142 s
in the spec check and 291 s in the faults. The longest runs, as wall time of each run folder in that run
with every core busy, were:

.. list-table::
   :header-rows: 1

   * - Testbench
     - Corners
     - Wall time of one run
   * - model, model_mismatch (two samples)
     - tt
     - 10.3 min each, 617 s, 614 s and 617 s of CPU (``cpu_s``)
   * - converter, converter_sine
     - tt, ss, ff
     - 6.2 to 6.8 min
   * - track_hold_drawn (extracted front end and 15 slices)
     - ss
     - 4.6 min
   * - recovery
     - tt, ss, ss at 105 C, ff
     - 4.0 to 4.4 min
   * - standby
     - tt, ff
     - 4.2 and 4.3 min
   * - wake
     - tt, ss, ss at 105 C, ff
     - 2.4 to 2.6 min
   * - track_hold (schematic front end)
     - ss, ff at -40 C
     - 2.1 min

Each drawn cell's effect on the CPU time of its testbenches was measured as it landed, one ngspice run on
one thread (user CPU of the ngspice process, ``tools/cputime.py``, or ``/usr/bin/time`` around ``signoff
sim``):

.. list-table::
   :header-rows: 1

   * - Cell
     - Testbench and corner
     - Before
     - After
   * - slice with filtered pair wells
     - transfer_dc, tt
     - 27.6 s
     - 35.5 s
   * - slice with filtered pair wells
     - slice_offset, one sample at ss, -40 C and 105 C
     - 4.2 s, 3.9 s
     - 5.0 s, 4.3 s
   * - front end
     - converter, ss
     - 356 s
     - 348 s, within the spread of runs on a shared machine
   * - bias
     - standby, tt
     - 220 s
     - 236 s, with the standby testbench changed to keep IBIAS applied

After the merge the extracted front end holds 22 devices, as its two schematics do, and the bias 19 against
15 (its four dummies), with 73 and 47 wiring capacitors, so neither changes the size of a converter run by
much. The clocked recovery testbenches cost
more than the drawn cells: the former recovery testbench, with LATB held high, took 45 s at ss.

First cut
---------

The table below is from the schematic of the first cut. Each figure is the user CPU time of one ngspice run on one thread, from ``/usr/bin/time`` around
``ngspice -b run.sp`` in the run folder that ``signoff sim signoff/goda.toml BENCH --corner CORNER``
wrote, so the deck is the one that sign-off runs, with the kit's models of that corner. The converter at
tt is the wall time of the ``signoff sim`` command, which ran alone on one core. All runs are of the
schematic. The budgets are those of the GODA architecture (Corners and benches).

.. list-table::
   :header-rows: 1

   * - Testbench
     - Corner
     - CPU time
     - Budget
   * - converter
     - tt
     - 600 s
     - 14 min
   * - converter
     - ss
     - 722 s
     - 14 min
   * - converter
     - ff
     - 639 s
     - 14 min
   * - converter_sine
     - tt
     - 693 s
     - 14 min
   * - converter_fast
     - tt
     - 200 s
     - 4 min
   * - transfer_dc
     - tt
     - 16.2 s
     - 1 min
   * - slice_offset
     - ss, -40 C, one sample
     - 1.6 s
     - 20 s
   * - slice_decision
     - tt
     - 5.8 s
     - 30 s
   * - track_hold
     - tt
     - 23.2 s
     - 1 min
   * - coder
     - tt
     - 16.0 s
     -
   * - clock_gen
     - tt
     - 54.0 s
     -
   * - strongarm
     - tt
     - 4.3 s
     -
   * - level_shifter
     - tt
     - 1.5 s
     -
   * - preamp
     - tt
     - 1.2 s
     -
   * - ladder
     - tt
     - 0.5 s
     -

``make typ`` (133 conversions on a ramp) took 22.3 minutes of CPU at tt. From the table, the whole
sign-off adds up to about 62 CPU minutes of simulation: 33 for the converter at three corners, 12 for the
sine, about 11 for the three 250 MS/s runs, and 6 for the 60 offset samples, the short benches and the
reruns of the planted faults. The 250 MS/s runs at ss and ff are counted at the tt time.

The converter times above were measured before the top level's duplicate wire loads (230 fF over
eleven nets) were dropped. The whole of ``bash .ci/run`` in a fresh clone with an empty HOME, on 8 cores, took 14.4 minutes of wall
time and 71.4 minutes of CPU after that change, of which ``signoff run signoff/goda.toml`` spent 819 s in
the spec check and 34 s in the planted faults.

The clock_gen and track_hold times are those of the testbenches that drive the 15 StrongARM latches and the
ROM from the clock generator and converge the hold node with ``rshunt``. They were sampled from the ngspice
process by ``tools/cputime.py`` during ``signoff sim signoff/goda.toml clock_gen track_hold --corner tt``.

On the schematic with reltol 1e-4, sampled the same way, the runs of ``make corners`` took 1023 s at tt,
1092 s at ss and 994 s at ff, and the eight mismatch runs of ``make mc`` 928 s to 1077 s each at tt, all
over the 14 minute budget. On the drawn core with reltol 1e-3 and KLU they took 828 s to 884 s, and the
mismatch runs 689 s to 863 s, with eleven runs sharing the eight cores (the record of the corner and
mismatch runs).
