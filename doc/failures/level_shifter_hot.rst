Level shifter delay at ss, 105 C
================================

The cross-coupled level shifter met its 0.5 ns delay budget at ss, -40 C (0.47 ns at 3.0 V, 0.48 ns at
3.6 V) but not in the hot slow crossing, where it took 0.552 ns at VDDH 3.0 V and 0.557 ns at 3.6 V. The
hv pull-downs lose more to mobility than they gain from the lower threshold when hot at 1.08 V of gate
drive. At ss, 105 C an hv NMOS carries about 22 uA/um at a gate drive of 1.08 V, while an hv PMOS with
3.0 V of drive carries about 150 uA/um. In that design the pull-downs discharge the two latch nodes,
which carry the keepers, the assist stacks and the first inverters, and two hv inverters follow on each
side. About 170 ps went to the pull-down and 380 ps to the inverters.

Attempts
--------

The first three attempts kept the topology and resized it: wider pull-downs, wider assist stacks and
resized inverters. The best set gained 40 ps over the first sizes at this crossing, since each gain in
drive also added load on the other side. This set is the former design in the tables below.

The fourth attempt changes the topology. Each input device pulls only a small mirror node, which a
diode-connected hv PMOS (1u) keeps within one threshold of VDDH. The mirror node drives three PMOS
gates with the full VDDH swing: the pull-up of one output, the pull-up of a drive node, and its own
diode. The drive node turns on the pull-down of the other output. Both outputs are therefore switched
from one mirror node, by devices with full gate drive, and no hv inverter stands between the inputs and
TRKH or TRKHB.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Function
   * - M1, M8
     - 10/0.45, ng=2
     - input pull-downs on TRK and TRKB
   * - M2, M9
     - 4/0.45
     - cutoffs, gated by TRKHB and TRKH
   * - M3, M10
     - 1/0.4
     - diodes of track_mirror and hold_mirror
   * - M4, M11
     - 6/0.4, 2.75/0.4
     - pull-ups of TRKH and TRKHB
   * - M5, M12
     - 2/0.4
     - pull-ups of track_drive and hold_drive
   * - M6, M13
     - 6/0.45
     - pull-downs of track_drive (TRKB) and hold_drive (TRK)
   * - M7, M14
     - 2/0.45, 5/0.45
     - pull-downs of TRKHB and TRKH
   * - M15, M16
     - 1/0.45
     - static pull-downs of TRKH (TRKB) and TRKHB (TRK)
   * - M17, M18
     - 0.4/0.4
     - keepers of TRKH and TRKHB

At the hold edge TRKB pulls hold_mirror down through M8 and M9. M11 then lifts TRKHB and M12 lifts
hold_drive, whose M14 pulls TRKH down. TRKH falling opens M9, so the mirror current stops and
hold_mirror returns to one threshold below VDDH. The track edge is the mirror image through M1, M2,
M4, M5 and M7. TRKHB rises and TRKH falls from the same node, so their skew follows the corners, and
M11 is sized so that it stays within 30 ps. While the clocks are stopped the drive nodes float, and M15,
M16 and the two keepers hold the outputs. No current flows in either held phase.

The sizes came from bounded sweeps, about 700 ngspice runs in all, of a scratch copy of the level_shifter
testbench at ss, 105 C with both supplies, ss, -40 C, tt and ff, with the delay as the aim and the skew
held within 35 ps. M13 and M14 were then widened from
4u and 3u, because the tail of the TRKH fall sets when the hv-gate inverter of clock_gen trips, and
rclk_delay reached 0.299 ns at ss with the narrower devices.

Results
-------

Delay is TRK to TRKH at VDDH/2, worst edge, and skew is TRKH fall to TRKHB rise. The corner figures are
from ``signoff sim signoff/goda.toml level_shifter --corner tt,ss,ff`` and the crossings from
``signoff sim benches/crossings.toml level_shifter -j 2``.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Former delay (ns)
     - Former skew (ps)
     - Fourth attempt delay (ns)
     - Fourth attempt skew (ps)
   * - tt
     - 0.345
     - 29.6
     - 0.236
     - 23.9
   * - ss
     - 0.466
     - 12.0
     - 0.318
     - 12.2
   * - ff
     - 0.305
     - 32.4
     - 0.206
     - 24.0
   * - ss, 105 C
     - 0.552
     - 26.0
     - 0.393
     - 18.8
   * - ss, 105 C, VDDH 3.6 V
     - 0.557
     - 18.0
     - 0.413
     - 28.5
   * - ss, -40 C, VDDH 3.6 V
     - 0.481
     - 28.4
     - 0.351
     - 23.9
   * - ff, 105 C, 1.08 V and 3.0 V
     - 0.390
     - 32.8
     - 0.273
     - 28.1
   * - ff, -40 C
     - 0.235
     - 24.5
     - 0.155
     - 19.1
   * - ss with bcs passives
     - 0.463
     - 13.4
     - 0.314
     - 14.0
   * - ff with wcs passives
     - 0.307
     - 31.2
     - 0.208
     - 23.0

The rows that follow TRKH were run on both designs with the same commands.

.. list-table::
   :header-rows: 1

   * - Row
     - Run
     - Former
     - Fourth attempt
   * - rclk_delay (0.2 ns to 0.3 ns)
     - ``signoff sim signoff/goda.toml clock_gen --corner tt,ss,ff``, ss
     - 0.281 ns
     - 0.288 ns
   * - latb_after_rclk, eval_rise_gap, eval_fall_gap
     - the same run, worst corner
     - 0.153, 0.480, 0.582 ns
     - 0.153, 0.480, 0.582 ns
   * - rclk, LATB and EVAL gaps at ff, -40 C
     - ``signoff sim signoff/goda.toml clock_gen --corner ff --at temp=-40``
     - 0.121, 0.140, 0.347, 0.440 ns
     - 0.121, 0.140, 0.347, 0.440 ns
   * - hold_settling, hold_pedestal, hold_supply_step
     - ``signoff sim signoff/goda.toml track_hold --corner ss``
     - 0.86, 1.19, 20.7 mV
     - 0.95, 0.76, 20.7 mV
   * - the same at ff, -40 C
     - ``signoff sim signoff/goda.toml track_hold --corner ff --at temp=-40``
     - 0.38, 2.39, 20.6 mV
     - 0.36, 1.87, 20.6 mV
   * - pd_wake_latency (at most 18.5 ns), worst of tt, ss and ff
     - ``signoff sim signoff/goda.toml pd_toggle --corner tt,ss,ff``
     - 18.10 ns
     - 17.97 ns
   * - pd_latb_runt, pd_rclk_runt, pd_eval_runt, worst
     - the same run
     - 0.999, 0.999, 0.996
     - 0.990, 0.990, 0.996

Every other pd_toggle row holds on both designs. The fourth attempt meets the delay rows at every corner
and crossing with at least 87 ps of margin, keeps the skew within 29 ps and leaves the other rows where
they were, so it replaces the former design.

Drawn front end
---------------

On the extracted front end, with the sizes above, TRKHB rose up to 52 ps before TRKH fell (tt, 105 C),
against the 50 ps row, because TRKH and TRKHB each carry about 16 fF of wiring and 4.7 fF between them.
The TRKHB rise waits for M7 to turn off, which M6 does with 1.08 V of gate drive, so the skew moves
from about -45 ps at VDDH 3.3 V to +27 ps at ss with 3.6 V. In a scratch copy of the testbench on the
extracted netlist with edited widths, M6 was widened from 4u to 6u, M7 narrowed from 3u to 2u and M11
from 4u to 2.75u, which centres the skew. The device table gives these sizes.

.. list-table::
   :header-rows: 1

   * - Run
     - Delay (ns)
     - Skew (ps)
   * - ``signoff sim signoff/goda.toml level_shifter --corner tt,ss,ff``, extracted, tt, ss, ff
     - 0.265, 0.355, 0.232
     - 23.5, 16.5, 18.1
   * - the same run, ss, 105 C at VDDH 3.0 V and 3.6 V
     - 0.439, 0.456
     - 28.3, 19.8
   * - ``signoff sim benches/crossings.toml level_shifter``, extracted, worst of the seven crossings
     - 0.456 (ss, 105 C, 3.6 V)
     - 28.3 (ss, 105 C)
   * - ``signoff sim signoff/goda.toml level_shifter --corner tt,ss,ff --schematic``, tt, ss, ff
     - 0.194 to 0.300
     - at most 31.6

The Results figures are from the schematic with the former sizes of M6, M7 and M11 and the estimated
wire loads of 10 fF on TRKH and TRKHB. The schematic rows in this section have no wire loads.
