EVAL early at ff, -40 C
=======================

Three inverters with long channels in clock_gen delay EVAL behind LATB, so that the ROM evaluates only after
the slowest SR latch and boundary gate are still. With 0.4u channels they met the 0.3 ns gap at the three
locked corners, but at the fast cold crossing (ff, -40 C, 1.32 V and 3.6 V, bcs passives) EVAL rose 0.277 ns
after LATB. Cold fast transistors at the high core supply give the shortest gate delay of all the crossings,
and the fast corner at 105 C hides it behind the mobility loss.

The clock_gen testbench also loaded LATB and EVAL with estimated capacitors (150 fF and 40 fF). It now drives
the next stages themselves: 15 StrongARM latches, whose inputs are held at 0.31 V and 0.29 V by bench
sources, and the ROM with every word line low, so that its precharge and footer gates load EVAL and its
outputs drive the register inputs. Only the wire estimates in the clock_gen and rom schematics remain as
cparasitic. With these loads the gap at the cold crossing fell to 0.270 ns.

The delay inverters now have 0.5u channels. RCLK and the LATB gap are unchanged, since they come before the
delay chain.

.. list-table::
   :header-rows: 1

   * - Corner
     - EVAL rise gap, 0.4u, estimated loads
     - EVAL rise gap, 0.4u, real loads
     - EVAL rise gap, 0.5u, real loads
     - EVAL fall gap, 0.5u, real loads
     - LATB gap after RCLK
   * - tt
     - 0.422 ns
     - 0.404 ns
     - 0.518 ns
     - 0.630 ns
     - 0.197 ns
   * - ss
     - 0.543 ns
     - 0.507 ns
     - 0.624 ns
     - 0.765 ns
     - 0.310 ns
   * - ff
     - 0.372 ns
     - 0.363 ns
     - 0.481 ns
     - 0.574 ns
     - 0.145 ns
   * - ff, -40 C
     - 0.277 ns
     - 0.270 ns
     - 0.347 ns
     - 0.434 ns
     - 0.132 ns

Every figure in the table is from the clock_gen testbench, run by ``signoff sim signoff/goda.toml clock_gen``
at the corner of its row (``--corner ff --at temp=-40`` for the last), on the schematic. The gap is timed from
LATB crossing VDD/2 to EVAL crossing VDD/2. The project row ``eval_rise_gap_cold`` keeps the cold crossing.

A later EVAL fall starts the precharge later, which lengthens the hold of B at the register, and a later EVAL
rise leaves less time from the last move of B to the next RCLK. The converter testbench at ss gives a hold
margin of 1.46 ns and a setup margin of 0.99 ns (``signoff sim signoff/goda.toml converter --corner ss``),
against 1.33 ns and 1.10 ns with the 0.4u channels, and every code right.
