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

A later EVAL rise leaves less time from the last move of B to the next RCLK, and a later EVAL fall starts the
precharge later. The converter testbench reads every code right at ss and ff, with these margins of B at the
register (``signoff sim signoff/goda.toml converter --corner ss``, and ``--corner ff``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold of B after RCLK
     - Setup of B before RCLK
   * - ss
     - 1.46 ns
     - 0.99 ns
   * - ff
     - 0.64 ns
     - 1.59 ns

With the 0.4u channels the sign-off run of the first cut gave 1.33 ns of hold at ss and 0.72 ns at ff. At ss
the first move of B after RCLK is still the precharge. At ff, EVAL now falls after the new word lines arrive,
so the bit lines of the new code discharge before the precharge and B moves 0.64 ns after RCLK (0.58 ns at
ff, -40 C, in the crossings). The register has captured B long before, the b_hold row asks 0.1 ns, and the
precharge follows 0.87 ns after RCLK. At 250 MS/s the setup of B at ss is 0.49 ns
(``signoff sim signoff/goda.toml converter_fast --corner ss``), against the 0.61 ns that the design review
measured with the 0.4u channels.

A chain that slows only the rising edge of EVAL was also tried, with 0.6u channels on the three devices of
its rising path and 0.4u on the others. It gave 0.377 ns at ff, -40 C, but the longer gates also load the
falling path, so the EVAL fall at ff still moved from 0.434 ns to 0.494 ns after LATB, close to where the
new word lines arrive, and it was not kept.
