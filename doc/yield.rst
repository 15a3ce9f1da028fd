Yield
=====

The yield of GODA is the share of 1000 model instances whose largest |DNL| is at most 0.5 LSB, at ss
(1.08 V, 3.0 V, -40 C, wcs passives). The instances carry the slice offsets and the ladder mismatch that
one mismatch sample of the drawn cells gives, so a circuit fault in the ladder or the slice moves the
yield.

Testbench
---------

``benches/yield.py`` is the command testbench of the row. Each sign-off sample (two at ss) is one run with
its own seed, and makes one ngspice deck from the sample's header and netlist, so the kit draws the
mismatch of every device in it once:

.. list-table::
   :header-rows: 1

   * - Part
     - Circuit
     - Result
   * - slices
     - 30 extracted slices behind 350 ohm and 0.6 pF, each on a 0.55 V tap through 750 ohm, two bias cells
       of 15 slices each
     - the offset of each slice, by a bisection of all 30 hold nodes at once, nine transients of 2.1 ns
       in a 48 mV window (0.09 mV)
   * - ladders
     - 30 extracted ladders between VREFP and VREFN
     - the 15 tap voltages of each, from the operating point

Each segment's error is its voltage over the mean segment of its own ladder, less one. The fit gives the
mean and sigma of the 30 offsets, and the mean error of each of the 16 segment positions with one sigma
pooled about those means. A generator seeded by SIGNOFF_SEED then draws 1000 instances of 15 offsets and
16 segments, and ``model/goda_transitions.sv`` gives the static transitions of each instance in the model.
Pedestal and aperture delay keep the model's ideal values there, because they shift every transition
alike to first order. The DNL of every instance comes from ``tools/adc.py``, where a missing code counts
as DNL -1 and so as a failure.

The testbench prints the fitted sigmas, the largest mean segment error and the largest |DNL| of the 1000
instances beside ``yield_pct``, so two samples that both reach 100 % still differ.

Results
-------

``signoff sim signoff/goda.toml yield --corner ss --samples 2 -j 2``, extracted ladder and slices, schematic
bias:

.. list-table::
   :header-rows: 1

   * - Figure
     - Two samples
   * - offset sigma (mV)
     - 2.39 and 2.77
   * - segment sigma (%)
     - 0.48 and 0.49
   * - largest |DNL| of 1000 instances (LSB)
     - 0.24 and 0.31
   * - yield (%)
     - 100 and 100

The run takes 2.4 min of one core for each sample, nearly all of it in the nine transients of the
30 slices.

With the planted ladder fault (segment 9 drawn 1.5 times long, in a patched copy built by ``make netlist
layout``), the same command gives a mean error of 41 % on that segment, a largest |DNL| of 0.60 to 0.63 LSB
and a yield of 92.2 % and 93.9 %, so the row fails.
