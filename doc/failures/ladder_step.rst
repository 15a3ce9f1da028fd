Tap error after a full-scale step
=================================

The ladder testbench runs the whole converter, with its clock and input through 50 ohm, steps VIN from
VREFN to VREFP and back, and reads each tap at the LATB fall of the step conversion against the same tap
one steady conversion later. The kick test of the ladder_recovery row runs beside it on a second ladder,
whose taps drive 15 preamplifiers with a bias of their own. The tap share of the edge budget (GODA architecture, Budgets) is 2.8 mV, and the project row ``ladder_step`` holds it.
``signoff sim signoff/goda.toml ladder --corner ss`` gave 3.24 mV at T8 on the extracted ladder and slices,
and 4.78 mV with ``--schematic``. On the extraction tt gave 2.86 mV and ff 2.13 mV.

A full-scale step turns the input pair of every preamplifier over at once, so the gate charge of all 15
tap-side devices moves into the taps in the same direction. T8 rose by 26 mV within 0.5 ns of the step at
ss and then fell with a time constant of about 1.1 ns, which is the slowest mode of the loaded ladder
(about R C / pi^2 for 3.2 kOhm and 15 taps of about 0.23 pF each) and not the 0.1 ns of the mid tap's own
impedance. The LATB fall comes about 3 ns after the step, so 3 mV to 5 mV are left.

A larger tap MIM lowers the first kick but slows the mode in proportion, so it leaves more error at LATB
fall. A lower ladder resistance shortens the time constant without raising the kick, and the ladder_resistance row (2 kOhm to 4 kOhm)
leaves room below the present 2.98 kOhm at tt.

Attempts
--------

Each attempt changes ``design/gen_ladder.py`` in a scratch copy of the project, rebuilds the schematic
netlist of the ladder there, and runs ``signoff sim signoff/goda.toml ladder --corner CORNER --schematic``
in that copy.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Corner
     - ladder_kohm
     - step_error_mv
   * - present ladder, 16 segments of 4 um by 2.6 um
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
   * - 2: present segments, tap MIMs of 14 um by 14 um (about 0.29 pF)
     - ss
     - 3.235
     - 8.00

The second attempt checks the other lever and confirms that a larger tap capacitance leaves more error at
LATB fall. The first attempt meets the row at the three corners on the schematic, with the resistance
inside its row at ff (bcs, 105 C). The segment keeps its area (10.6 um2 against
10.4 um2), so the ladder mismatch of the yield row should stay about as it is, and the reference current rises from
0.30 mA to 0.39 mA at tt (about 0.08 mW more from VREFP).

The row is judged on the extracted ladder, which ``layout/draw.py`` draws. It stays missed until the drawn
segments follow the schematic (4.6 um wide and 2.3 um long, the tap MIMs of 10 um by 10 um unchanged) and
the ladder is extracted again.

All figures in this note are from the schematic unless named as extracted.
