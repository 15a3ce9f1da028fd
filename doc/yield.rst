Yield
=====

The yield of GODA is the share of 1000 model instances whose largest abs(DNL) is at most 0.5 LSB, at ss
(1.08 V, 3.0 V, wcs passives), at -40 C and at 105 C, whichever is lower. The instances carry the slice
offsets and the ladder mismatch that one mismatch sample of the drawn cells gives, so a circuit fault in
the ladder or the slice moves the yield.

Testbench
---------

``benches/yield.py`` is the command testbench of the row. Each sign-off sample (two at ss) is one run with
its own seed, and makes one ngspice deck from the sample's header and netlist, so the kit draws the
mismatch of every device in it once. The ladder and the slices are the merged extracted netlists of
GODA layout notes, Merged netlist, in which each drawn PCell instance draws its mismatch once.

.. list-table::
   :header-rows: 1

   * - Part
     - Circuit
     - Result
   * - slices
     - 30 extracted slices behind 350 ohm and 0.6 pF, each on a 0.55 V tap through 580 ohm (the ladder at tap 8), two bias cells
       of 15 slices each
     - the offset of each slice, by a bisection of all 30 hold nodes at once
   * - ladders
     - 30 extracted ladders between VREFP and VREFN
     - the 15 tap voltages of each, from the operating point

The deck measures the same circuit at the corner's temperature (-40 C) and then at 105 C, which it sets
with ``option temp`` between the analyses, so both temperatures see the same mismatch draws. At -40 C
the bisection takes nine transients of 2.1 ns in a 48 mV window (0.09 mV). At 105 C each window starts
at the offset found at -40 C and spans 8 mV in seven transients (0.06 mV). Between the two temperatures
an offset moved by 0.65 mV rms and at most 1.9 mV over the 90 slices of the 30 slice_offset samples at
ss, and by at most 2.2 mV in the 60 slices of the two yield samples below. An offset that ends at the
edge of either window fails the run.

Each segment's error is its voltage over the mean segment of its own ladder, less one. At each temperature
the fit gives the mean and sigma of the 30 offsets, and the mean error of each of the 16 segment positions
with one sigma pooled about those means. A generator seeded by SIGNOFF_SEED then draws 1000 instances of
15 offsets and 16 segments from each fit, and ``model/goda_transitions.sv`` gives the static transitions of
each instance in the model. Pedestal and aperture delay keep the model's ideal values there, because they
shift every transition alike to first order. The DNL of every instance comes from ``tools/adc.py``, where
a missing code counts as DNL -1 and so as a failure.

The testbench prints the fitted sigmas and the largest abs(DNL) at each temperature (``offset_sigma_cold_mv``,
``offset_sigma_hot_mv`` and the like), then ``yield_pct`` of the worse temperature, the one with the lower
yield and, of equal yields, the larger abs(DNL), with that temperature's fitted sigmas, largest mean segment
error and largest abs(DNL) beside it, so two samples that both reach 100 % still differ.

Results
-------

The yield testbench in the sign-off run of ``bash .ci/run`` (fresh clone, ss, two samples), merged extracted
ladder (4.6 um by 2.3 um segments) and slices (36u/0.5u input pair), schematic bias with its power-down
switches:

.. list-table::
   :header-rows: 1

   * - Figure
     - -40 C, two samples
     - 105 C, two samples
   * - offset sigma (mV)
     - 2.71 and 2.70
     - 3.31 and 3.17
   * - segment sigma (%)
     - 0.49 and 0.46
     - 0.50 and 0.46
   * - largest abs(DNL) of 1000 instances (LSB)
     - 0.27 and 0.30
     - 0.33 and 0.35
   * - yield (%)
     - 100 and 100
     - 100 and 100

Before the bias gained its power-down switches and its own VB mirror, the same command on the former
ladder gave offset sigmas of 2.26 and 1.89 mV at -40 C and 2.63 and 2.29 mV at 105 C. The bias devices
stand ahead of the slices in the deck, so every slice now takes other draws. The difference was not
examined further. The offset row, whose 30 samples each run a deck of their own, gave 2.53 mV and 2.96 mV
on the present design against 2.73 mV and 3.16 mV before.

The row reports 105 C in both samples, where the larger offsets give the larger abs(DNL). A sample takes
120 s of ngspice CPU for both temperatures (``/usr/bin/time`` around ``ngspice -b yield.sp`` in its run
folder), against 139 s for one temperature on Magic's netlist with every finger a device, within the
4 min budget of the plan. Each set of 1000 model instances takes 2.5 s of CPU in Icarus.

With the planted ladder fault (segment 9 drawn 1.5 times long, in a patched copy built by ``make netlist
layout pex``), the same command on the ladder of 4.6 um by 2.3 um segments gives a mean error of 41.3 % on
that segment, a largest abs(DNL) of 0.67 to 0.68 LSB and a yield of 88.4 % in both samples, so the row fails.
