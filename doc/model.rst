Real-number model
=================

``model/goda_model.sv`` is an event-driven model of the whole converter in SystemVerilog with real
numbers. It runs in Icarus Verilog (``iverilog -g2012``) and takes the output logic ``rtl/goda_logic.sv``
as it is. Its parameters are measured by block runs at one corner, so the model stands for the
transistors of that corner.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - VIN
     - input real
     - the source voltage behind the 50 ohm input resistance, in V
   * - CLK
     - input logic
     - conversion clock, high tracks
   * - RST_N
     - input logic
     - resets the output logic, active low
   * - PD
     - input logic
     - power-down, active high
   * - D[3:0]
     - output logic
     - code, from goda_logic
   * - VALID
     - output logic
     - from goda_logic
   * - DCLK
     - output logic
     - data clock

The parameter SYNC_PERIODS (default 2) is the latency of the power-down synchroniser in CLK periods, and
stands for the flip-flops of clock_gen until that design is fixed.

Equations
---------

The hold instant is the fall of TRKH, a delay :math:`t_h` after CLK falls. The held value is the input
an aperture delay :math:`t_a` before that instant, plus a pedestal that depends on the input:

.. math::

   V_H = V_{IN}(t) + p(V_{IN}(t)), \qquad t = t_{CLK\downarrow} + t_h - t_a

The pedestal :math:`p` is interpolated linearly between measured points and held flat beyond them.
Slice :math:`k` turns at :math:`T_k + O_k`, its tap voltage plus its input-referred offset. When LATB
falls, each slice takes the overdrive :math:`v = V_H - T_k - O_k` and decides after

.. math::

   \tau(v) = \tau_i + \frac{\tau_{i+1} - \tau_i}{\ln v_{i+1} - \ln v_i} (\ln |v| - \ln v_i)

between the measured points :math:`(v_i, \tau_i)` around :math:`|v|`, extended along the lowest pair
below the smallest overdrive and held flat above the largest. This is the logarithmic law of a
regenerative latch, so the delay grows without bound as the overdrive vanishes. C(k) takes the decision
only if LATB is still low when it lands. Otherwise the SR latch keeps its previous output.

Word line :math:`k` is C(k-1) C(k) CB(k+1), with C(0) high and C(16) low, as in the boundary gates. While
EVAL is high every selected row discharges its bit lines, so B is the bitwise OR of the selected row
numbers, and a discharged bit line stays low until EVAL falls and precharges it (B returns to 0). A
bubble next to the transition therefore selects one row, and a bubble farther away merges two rows as
the transistors do.

RCLK, LATB, EVAL and DCLK follow TRKH as in clock_gen. Each edge is a measured delay after the TRKH edge
that starts it: the hold edge for the rise of RCLK and DCLK and the fall of LATB and EVAL, the track edge
for the others. goda_logic registers B on RCLK.

Power-down
----------

PD is sampled at every CLK rise by a chain of SYNC_PERIODS flip-flops, whose last stage is PDS, so PDS
follows PD at the SYNC_PERIODS-th CLK rise that sees the new level. The clocks of each period follow the
PDS of the period before: at a CLK rise that finds PDS high the track phase does not start, and at the
first CLK rise that finds it low again it starts as usual. The clocks therefore stop and restart only at
the start of a track phase, the last capture before a stop sees PDS high and the first capture after a
restart sees it low. A stop ends the last hold phase as a track edge would (RCLK and DCLK fall, LATB
rises), but TRKH stays low and EVAL stays low, so the ROM precharges and B reads 0. While stopped, TRKH
is low, LATB high, EVAL low, and RCLK and DCLK low, and the held value and the SR latches keep their last
state. After a restart the ROM first evaluates the decisions of the last sample before the stop, which
the first capture registers while VALID is low.

Parameter file
--------------

The model reads its parameters at time 0 from the plain text file named by ``+params=FILE``. Without the
plusarg it is ideal: the taps lie at VREFN + k LSB with VREFN 0.1 V and VREFP 1.0 V, the offsets,
pedestal and aperture delay are zero, and the delays are those of the block runs at tt. The file holds
one entry a line, a name and its values in V and s. A line that starts with ``#`` is a comment, and
``end`` closes a parameter set. Entries left out keep their ideal value. An unknown name, a missing
value, an index out of range, unsorted table points or VREFP below VREFN stop the simulation with
``$fatal``.

.. list-table::
   :header-rows: 1

   * - Entry
     - Values
     - Block run
   * - ``vrefn``, ``vrefp``
     - reference voltages
     - the corner
   * - ``tap K V``
     - tap K (1 to 15) at DC
     - extracted ladder, operating point
   * - ``offset K V``
     - threshold of slice K less its tap
     - 15 extracted slices on the extracted ladder, bisection of each hold node
   * - ``decision V S``
     - decision time S at overdrive V, rising overdrives, one line each
     - the same slices, LATB fall to C at VDD/2, worst of both signs
   * - ``pedestal V P``
     - pedestal P at input V, rising inputs, one line each
     - front end, held input still
   * - ``aperture S``
     - aperture delay
     - front end, held input on a ramp
   * - ``hold_delay``, ``track_delay``
     - CLK fall to TRKH fall, CLK rise to TRKH rise
     - front end
   * - ``rclk_rise``, ``latb_fall``, ``eval_fall``, ``dclk_rise``
     - delay after TRKH falls
     - front end
   * - ``rclk_fall``, ``latb_rise``, ``eval_rise``, ``dclk_fall``
     - delay after TRKH rises
     - front end

Block runs
----------

``model/model_params.py`` writes and runs the decks in the sign-off run folder, with the header and the
netlist of the corner, so the ladder, the slices and the front end are extracted.

The slices run all 15 on the taps of the ladder, each with a hold node of its own. The switch is open
while a latch decides, so each node floats on the rest of the hold node and is set through 1 Mohm. The
kickback of LATB then moves the node by the slice's own kick over the whole hold node, and the tap sees
its own ladder impedance. On the shared hold node of the converter the kicks of the other 14 slices
cancel, which the agreement below shows. The rest of the hold node comes from the netlist of the corner.
A run with the front end (switch open) and the 15 slices on one VH, as in goda, probes VH with an AC
current at 20 MHz while VH sits at each tap in turn, and a second set of slices, each alone on its own
node, gives the input of the slice at that tap. The difference (650 fF to 720 fF at tt, from 690 fF to
760 fF on VH and 40 fF at one slice) is placed on each slice's node as a plain capacitor, because the
measured value already holds the capacitor corner. Eight bisection steps in a 40 mV window around each
tap give the thresholds to 0.16 mV. The decision run gives each slice one overdrive (2 mV to 100 mV, each
of both signs, the two signs on slices mirrored about mid-scale) after about a full-scale sample of the
opposite sign, which is stepped onto the node through the rest of the hold node. The block runs fail when
a slice turns more than 20 mV from its tap, when a slice decides wrong or not at all, or when a clock
phase does not follow its TRKH edge once in every period.

The front-end run holds the front end, clock_gen, bias, the ladder and 15 preamplifiers, with CLK
and VIN each through 50 ohm. Six register clock pins load RCLK, and 150 fF and 15 fF stand for the latch
and ROM clock gates on LATB and EVAL. Ten inputs from 0.1 V to 1.0 V held still give the pedestal, and
three levels passed at 70 mV/ns both ways (the steepest slope of a full-scale sine at fs/8) give the
aperture delay:

.. math::

   t_a = \frac{V_{IN}(t_{TRKH\downarrow}) + p - V_H}{dV_{IN}/dt}

The parameter file takes the mean of the six, and the model bench prints their spread.

Mismatch draws
--------------

Under a mismatch sample ngspice draws the kit's mismatch of each device as it expands the netlist, one
instance after another, from the seed of the sample. Two decks of the same seed therefore give a device
the same draw only if the same devices come before it in the same order. goda instantiates the front
end, clock_gen, bias, the ladder and then the 15 slices, so the ladder run and the slice runs place idle
copies of the front end and clock_gen (every input tied) ahead of the bias, the ladder and the slices,
and the front-end run keeps the order of goda up to the ladder. The first offset
step prints the threshold shift (``delvto``) of the input device of slices 1, 8 and 15 and of the bias
diode, and every converter run prints the same devices under ``xgoda`` and the 15 taps at its operating
point. The model testbenches fail unless the threshold shifts agree to the printed digits and the taps
agree within 20 uV. A deck with one resistor placed ahead of two preamplifier pairs gave every pair
another draw under the same seed, which is the trap that this order avoids.

Static transitions
------------------

``model/goda_transitions.sv`` runs the model on a file of parameter sets (``+sets=FILE``, sets closed by
``end``) and writes the 15 transitions of each set to a CSV file (``+out=FILE``, columns instance and t1
to t15, in V). The static code can only change where the held value crosses a threshold, so the model's
own conversion is read just above each of those 15 inputs, and transition k is the lowest input from
which the code reaches k. A missing code gives two equal transitions. 1000 sets take about 6 s.

Testbenches
-----------

``model`` (tt) runs the block runs, the model's static transitions and the whole converter on
transistors, and prints ``transition_error_lsb``, the largest difference between the two, and
``ideal_error_lsb``, the largest difference between an ideal converter (taps at VREFN + k LSB, no offset)
and the transistors, with the figures of the datasheet (``aperture_ps``, ``aperture_spread_ps``,
``pedestal_mv``, ``offset_mv``, ``decision_ns`` at 2 mV, ``hold_delay_ns``, ``tap_error_mv``), the hold
node (``hold_node_ff`` on VH, ``hold_rest_min_ff`` and ``hold_rest_max_ff`` on each slice), the checks of
the mismatch draws (``draw_difference_v``, ``tap_difference_v``, ``delvto_slice8_v``) and ``cpu_s``.
The converter finds all 15 transitions at once by bisection. Each step is one transient of a warm-up conversion at mid code 0 and
one conversion in each bracket, rising from transition 1 to 15, and the code is read from B before the
next hold instant. The converter returns the right code 0.3 LSB either side of every transition at every
corner (row edge_codes), so each bracket starts 0.3 LSB either side of the ideal transition, and four
steps leave it 0.0375 LSB wide. A transition whose steps all fall on one side fails the testbench. It
writes ``params.txt``, ``decision.csv`` (overdrive_mv, decision_ns) and ``transitions.csv`` (k, model_v,
transistor_v, ideal_v) in its run folder.

``model_mismatch`` (tt) runs the same command under the kit's mismatch sections on two samples of fixed
seeds (row ``model_agreement_mismatch``) and prints ``seed`` as well. Sign-off takes no row of fewer than
two samples, and runs the two in parallel.

``model_sine`` (every corner) runs the block runs, then the model converts a full-scale sine of 511
cycles in 4096 samples at 200 MS/s (24.95 MHz), writes ``sine_codes.csv`` (sample, code) and prints
``sndr_db`` from ``tools/sndr.py``. ``make model CORNER=ss`` runs it at one corner and copies the
parameters, the model's transitions, the decision table and the codes into ``build/model``.

Agreement
---------

The agreement row compares the model's static transitions with those of the whole converter at tt
(``signoff sim signoff/goda.toml model --corner tt``). Both sets come from the same run, the model's from
its parameter file and the converter's from the extracted ladder and slices with the schematic front end.
The transistor transitions lie within the 1.05 mV of bisection resolution of their ideal places at every
k. Each attempt below is one run of that command unless stated.

.. list-table::
   :header-rows: 1

   * - Hold node of each slice in the block runs
     - Slice offsets
     - transition_error_lsb
     - Mean model less transistor
   * - its share of the hold capacitance, 18 fF
     - -3.2 mV to -3.7 mV
     - 0.065 LSB (transition 2)
     - -0.047 LSB
   * - the hold node less its own preamplifier input, 670 fF, against the transistor transitions of the
       first run (the bisection alone rerun in its folder)
     - -0.55 mV to -0.86 mV
     - 0.029 LSB
     - 0.0006 LSB
   * - the same, the whole testbench
     - -0.55 mV to -0.86 mV
     - 0.029 LSB (transition 15)
     - 0.0006 LSB

With its share alone the node moves about 15 times as far as with the whole node, as if all 15 slices
kicked the shared node alike. The transistors instead turn within 1 mV of where each slice sees only its own kick on
the whole node, so the kicks of the slices on either side of the input cancel on the shared node. The
670 fF of these attempts was fitted, and the block runs now take the rest of the hold node from the
netlist at each tap (650 fF to 720 fF at tt).

Without mismatch the transistor transitions lie so close to their ideal places that an ideal converter
agrees with them about as well as the model, so the row alone says little about the model. The model is
therefore also compared with the transistors on mismatch samples, where every slice has an offset of its
own and the block runs and the converter draw the same devices alike (Mismatch draws). Each figure below
is one run, with the ideal converter's figure beside the model's.

.. list-table::
   :header-rows: 1

   * - Run
     - transition_error_lsb
     - ideal_error_lsb
     - mean model less transistor
     - draw_difference_v, tap_difference_v
     - cpu_s
   * - ``model``, no mismatch
     - 0.033 LSB (transition 14)
     - 0.019 LSB (transition 10)
     - 0.003 LSB
     - 0, 0.29 uV
     - 780
   * - ``model_mismatch``, sample 1 (seed 1, slice 8 input device shifted by +1.106 mV)
     - 0.034 LSB (transition 15)
     - 0.094 LSB (transition 8)
     - 0.011 LSB
     - 0, 0.50 uV
     - 780
   * - ``model_mismatch``, sample 2 (seed 2, slice 8 input device shifted by -1.053 mV)
     - 0.033 LSB (transition 15)
     - 0.094 LSB (transition 11)
     - 0.015 LSB
     - 0, 0.37 uV
     - 765

The first row is from ``signoff sim signoff/goda.toml model --corner tt`` and the mismatch samples are
from ``signoff sim signoff/goda.toml model_mismatch --corner tt -j 2``, which ran both in parallel in
13.2 minutes of wall time (25.7 minutes of CPU in all). The transistor transitions are known to
0.019 LSB, half the last bisection bracket, so the ideal figure takes values on that grid. The ladder run of the
first sample in the order that it had before the idle front end was added gave taps up to 0.47 mV away
from those of the converter, against 0.5 uV in the order of goda.

The table was run before the bias gained its power-down switches and its own VB mirror. On the present
design, the sign-off run of ``bash .ci/run`` in a fresh clone gave 0.033 LSB for the model against 0.019 LSB
for an ideal converter without mismatch, and 0.031 and 0.024 LSB for the model against 0.131 and 0.094 LSB
for an ideal converter on samples 1 and 2, in 598 s, 593 s and 570 s of CPU. The samples draw other values
than in the table, because the bias now holds more devices ahead of the ladder and the slices.

Results
-------

All figures are from the model with parameters of block runs on the extracted ladder and slices and the
schematic front end, recorded before the front end was drawn. No mismatch is drawn, so the offsets are
systematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - transition_error_lsb (row model_agreement, at most 0.15 LSB)
     - 0.033
     -
     -
   * - ideal_error_lsb
     - 0.019
     -
     -
   * - sndr_db (stretch row sndr, at least 25 dB), 24.95 MHz
     - 25.62
     - 25.64
     - 25.63
   * - aperture_ps, mean of six ramps
     - 174.7
     - 178.3
     - 178.2
   * - aperture_spread_ps
     - 96.7
     - 98.8
     - 93.6
   * - pedestal_mv, worst
     - -1.77
     - -3.17
     - -2.03
   * - offset_mv, worst slice
     - -0.86
     - -0.39
     - -1.33
   * - decision_ns at 2 mV
     - 0.616
     - 1.139
     - 0.425
   * - hold_delay_ns, CLK fall to TRKH fall
     - 0.386
     - 0.556
     - 0.324
   * - hold_node_ff, VH at the 15 taps, mean
     - 738
     - 766
     - 720
   * - cpu_s of model_sine
     - 126
     - 96
     - 110

The first two rows are from ``signoff sim signoff/goda.toml model --corner tt``, which took 780 s of CPU
time (134 s of block runs, of which 40 s measure the hold node, and 160 s to 176 s for each of the four
converter transients, against the 15 minute budget of the plan). Every other figure is from ``signoff
sim signoff/goda.toml model_sine --corner CORNER``, against its 3 minute budget. The model testbench
prints the same block-run figures at tt. An ideal 4-bit quantiser gives 25.59 dB on the same record, from
``goda_sine`` without a parameter file. 1000 parameter sets of ``goda_transitions`` take 5.6 s.
