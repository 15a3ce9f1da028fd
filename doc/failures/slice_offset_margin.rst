Slice offset on the merged netlist
==================================

Once the extraction of the slice was merged so that each drawn PCell instance draws its mismatch once
(GODA layout notes, Merged netlist), the slice with the 40u/0.4u input pair gave an offset sigma of
3.63 mV at ss, -40 C and 3.73 mV at ss, 105 C at the mid tap over 30 samples, above the 3.5 mV slice
budget (row slice_sigma). The kit draws a 3 nm length error once for each device instance, and at
0.4 um this length term is most of the slice offset. Each device of the pair is drawn as two PCell
halves of four fingers, so the merged netlist has two length draws a side.

The pair was lengthened. Its gate load is bounded by the hold node, which must stay within 0.6 pF to
0.75 pF over the input range and the three corners (hold_node testbench, GODA layout notes, Hold node).
The load on VH changes with the state of each pair across the input range, so a larger gate area
widens the range of the hold node as well as raising it, and a smaller hold MIM only moves it down.

Screening
---------

The candidates were first compared on the schematic, in a configuration that lists the slice with each
pair device written as two halves of four fingers, as the merged layout has them
(``signoff sim CONFIG slice_offset --schematic --corner ss --samples 60``, and the preamp testbench at
ss, ss at 105 C and ff). Every candidate ran on the same 60 seeds, so their differences are paired.

========  =========  ================  =====================  ============
Pair      W L (um2)  Offset sigma,     Gain, ss -40 C,        Time constant,
                     mid tap (mV),     ss 105 C, ff           ss -40 C (ps)
                     -40 C and 105 C
========  =========  ================  =====================  ============
40u/0.4u  16         3.58, 3.77        3.69, 3.09, 2.64       203
36u/0.5u  18         2.60, 2.91        3.31, 2.72, 2.32       199
40u/0.6u  24         2.13, 2.50        3.24, 2.62, 2.23       212
32u/0.6u  19.2       2.32, 2.73        2.96, 2.40, 2.05       191
48u/0.6u  28.8       1.98, 2.34        3.48, 2.80, 2.39       232
40u/0.8u  32         1.85, 2.34        2.89, 2.30, 1.96       214
========  =========  ================  =====================  ============

At 40 um the offset falls by 40 % from 0.4 um to 0.6 um, more than the 1/L of the length term alone
would give, which points to a threshold that still changes steeply with length at 0.4 um. At a fixed
width the gain falls with the length, since the pair moves towards strong inversion at the same 35 uA.

Attempts
--------

Each attempt was drawn, extracted and merged (``make netlist layout pex``), passed
``signoff run signoff/slice.toml`` and ``signoff run signoff/slice_pair.toml`` and the layout_rules rows,
and was run with ``signoff sim -j 2 signoff/goda.toml slice_offset --corner ss`` (30 samples),
``preamp --corner tt,ss,ff`` with its temperature rows, ``slice_decision --corner ss`` and
``signoff sim benches/hold_node.toml hold_node --corner tt,ss,ff``. Offsets and decision times are
from the merged extracted slice, the preamplifier figures from the schematic, the hold node from the
schematic sample-and-hold with 15 merged extracted slices.

.. list-table::
   :header-rows: 1

   * - Figure
     - 40u/0.4u, as drawn before
     - 1: 40u/0.6u
     - 2: 36u/0.5u
     - 3: 36u/0.5u, VDDH line moved, 8.8 um MIM
   * - offset sigma, mid tap, -40 C and 105 C (mV)
     - 3.63, 3.73
     - 2.15, 2.76
     - 2.73, 3.16
     - 2.73, 3.16
   * - offset sigma, tap 1 (mV)
     - 3.22, 3.29
     - 2.11, 2.58
     - 2.71, 3.05
     - 2.71, 3.05
   * - offset sigma, tap 15 (mV)
     - 3.07, 3.05
     - 2.04, 2.64
     - 2.51, 2.94
     - 2.50, 2.94
   * - gain, ss -40 C, ss 105 C, ff 105 C
     - 3.69, 3.09, 2.64
     - 3.24, 2.62, 2.23
     - 3.31, 2.72, 2.32
     - 3.31, 2.72, 2.32
   * - common mode, ss 105 C and ff 105 C (V)
     - 0.324, 0.266
     - 0.324, 0.266
     - 0.324, 0.266
     - 0.324, 0.266
   * - time constant, ss -40 C and 105 C (ps)
     - 203, 211
     - 213, 220
     - 200, 207
     - 200, 207
   * - hold node over the range and corners (pF)
     - 0.656 to 0.784
     - 0.859 to 1.033
     - 0.724 to 0.866
     - 0.611 to 0.737
   * - decision_time at 2 mV, ss (ns)
     - 1.215
     - 1.239
     - 1.236
     - 1.236

Attempt 1 meets the slice budget with the most margin, but its hold node spans 0.17 pF, more than the
0.15 pF of the budget, so no hold MIM can place it inside. Attempt 2 keeps the gate area within an
eighth of the old one, and its hold node spans 0.14 pF. In attempt 3 the upper VDDH line of the slice
moved 0.7 um away from VH and the hold MIM was trimmed from 11.5 um to 8.8 um square (failure note
"Hold node above its budget with the drawn slices"). Its offsets equal those of attempt 2 within
0.01 mV, since the mismatch draws are the same.

Attempt 3 is drawn. It meets slice_sigma with about 10 % of margin at 105 C, and every offset row
holds 5 mV with at least 36 % of margin. The cost is preamplifier gain, 10 % to 12 % lower at the three budget
corners, where the budget was already missed (failure note "Preamplifier gain below budget"). With the
smaller MIM, track_hold at ss gives 1.25 mV of settling error and 1.13 mV of pedestal
(``signoff sim signoff/goda.toml track_hold --corner ss``, schematic), against 1.03 mV and 1.33 mV
before.
