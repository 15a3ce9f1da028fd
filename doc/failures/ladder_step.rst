Tap error after a full-scale step
=================================

The ladder testbench runs the whole converter, with its clock and input through 50 ohm, steps VIN from
VREFN to VREFP and back, and reads each tap at the LATB fall of the step conversion against the same tap
one steady conversion later. The kick test of the ladder_recovery row runs beside it on a second ladder,
whose taps drive 15 preamplifiers with a bias of their own. The tap share of the edge budget (GODA
architecture, Budgets) is 2.8 mV, and the project row ``ladder_step`` holds it. With 16 segments of
4 um by 2.6 um (2.98 kOhm at tt), ``signoff sim signoff/goda.toml ladder --corner ss`` gave 3.24 mV at T8
on the extracted ladder and slices, and 4.78 mV with ``--schematic``. On the extraction tt gave 2.86 mV
and ff 2.13 mV.

A full-scale step turns the input pair of every preamplifier over at once, so the gate charge of all 15
tap-side devices moves into the taps in the same direction. T8 rose by 26 mV within 0.5 ns of the step at
ss and then fell with a time constant of about 1.1 ns, which is the slowest mode of the loaded ladder
(about R C / pi^2 for 3.2 kOhm and 15 taps of about 0.23 pF each) and not the 0.1 ns of the mid tap's own
impedance. The LATB fall comes about 3 ns after the step, so 3 mV to 5 mV were left.

A larger tap MIM lowers the first kick but slows the mode in proportion, so it leaves more error at LATB
fall. A lower ladder resistance shortens the time constant without raising the kick, and the
ladder_resistance row (2 kOhm to 4 kOhm) left room below 2.98 kOhm at tt.

Attempts
--------

Each attempt changed ``design/gen_ladder.py`` in a scratch copy of the project, rebuilt the schematic
netlist of the ladder there, and ran ``signoff sim signoff/goda.toml ladder --corner CORNER --schematic``
in that copy, on the testbench and blocks of that time.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Corner
     - ladder_kohm
     - step_error_mv
   * - ladder before the fix, 16 segments of 4 um by 2.6 um
     - ss
     - 3.235
     - 4.78
   * - 1: segments of 4.6 um by 2.3 um, tap MIMs unchanged
     - ss
     - 2.519
     - 2.32
   * - 1
     - tt
     - 2.318
     - 1.96
   * - 1
     - ff
     - 2.122
     - 1.29
   * - 2: segments of 4 um by 2.6 um, tap MIMs of 14 um by 14 um (about 0.29 pF)
     - ss
     - 3.235
     - 8.00

The second attempt checked the other lever and confirmed that a larger tap capacitance leaves more error
at LATB fall. The first attempt met the row at the three corners on the schematic, with the resistance
inside its row at ff (bcs, 105 C).

Fix
---

The first attempt is adopted in the schematic generator and in the layout script. The 18 segments are
drawn 4.6 um wide and 2.3 um long at a pitch of 4.2 um, with the tap MIMs of 10 um by 10 um, the dummies,
the straps and the tap routes as before. The segment keeps its area (10.6 um2 against 10.4 um2). The
reference current at tt rises from 0.30 mA to 0.39 mA (0.9 V over each ladder_kohm), about 0.09 mW more
from VREFP. After ``make netlist layout pex``, the merged extracted ladder and slices give:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - step_error_mv, extracted (row at most 2.8 mV)
     - 1.69
     - 1.95
     - 1.14
     - ``signoff sim signoff/goda.toml ladder --corner tt,ss -j 2``, and ``--corner ff``
   * - step_error_mv, schematic
     - 2.21
     - 2.59
     - 1.53
     - ``signoff sim signoff/goda.toml ladder --corner tt --schematic``, and ``--corner ss,ff -j 2``
   * - recovery_lsb, extracted (row at most 0.05 LSB)
     - 0.0092
     - 0.0090
     - 0.0094
     - the extracted runs above
   * - ladder_kohm, extracted (row 2 kOhm to 4 kOhm)
     - 2.318
     - 2.519
     - 2.122
     - ``signoff run signoff/ladder.toml``, which passes DRC and LVS
   * - dnl and inl, extracted, nominal devices (LSB)
     - 1.0e-6 and 3.9e-6
     -
     -
     - ``signoff sim signoff/goda.toml transfer_dc --corner tt``
   * - yield, extracted, two mismatch samples
     -
     - 100 % and 100 %
     -
     - ``signoff sim -j 2 signoff/goda.toml yield --corner ss --samples 2``
   * - fitted segment sigma, extracted, -40 C and 105 C
     -
     - 0.46 % to 0.49 % and 0.46 % to 0.50 %
     -
     - the same yield run

The worst tap is T8 at every corner. The schematic of the adopted ladder stays below the row at every
corner on the present testbench. Its figures are higher than those of the first attempt, which ran before
the testbench and the clock generator, bias and preamplifier took their present form.

The same yield command on the ladder before the fix, in a copy of the project, fitted a segment sigma of
0.47 % to 0.48 %, so the matching is unchanged within the spread of two samples. Each ladder run on the
extraction took 108 s of ngspice user CPU time at tt, 106 s at ss and 119 s at ff (``/usr/bin/time``
around ``ngspice -b run.sp`` in a copy of each run folder).
