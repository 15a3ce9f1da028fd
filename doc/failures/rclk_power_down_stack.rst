RCLK delay with the power-down stack
====================================

RCLK has to be held low while the clocks are stopped, although TRKH is low and the readback inverter then
drives RCLK high. The first stage after the readback became a NAND of ``holding`` and ``run_rclk``, with an
8u NMOS on ``run_rclk`` at the foot of the 2u NMOS M10 and a 0.5u PMOS beside M11. That series device slows
the fall of ``rclk_drive``, which is the rising edge of RCLK, and rclk_delay at ss rose from 0.290 ns to
0.297 ns against its 0.3 ns limit.

A 16u foot device, a 0.3u PMOS and a readback pull-up M9 of 0.32u instead of 0.3u brought it to 0.287 ns.
The wider M9 draws about 5 uA more at tt while tracking. The stack also moved the EVAL rise 16 ps later,
because EVAL is held low by a second NAND in the eval_delay3 stage, and an NMOS of 0.55u in place of 0.5u
took it back.

.. list-table::
   :header-rows: 1

   * - Version
     - rclk_ns at ss
     - eval_rise_gap_ns at ss
     - eval_fall_gap_ns at ss
   * - before the power-down
     - 0.2905
     - 0.6246
     - 0.7651
   * - 8u foot, 0.5u PMOS, M9 0.3u, M28 0.5u
     - 0.2966
     - 0.6406
     - 0.7715
   * - 16u foot, 0.3u PMOS, M9 0.32u, M28 0.55u
     - 0.2874
     - 0.6240
     - 0.7763

Each row is from the clock_gen testbench at ss on the schematic of that version (``signoff sim
signoff/goda.toml clock_gen --corner ss``). The sizes in between were tried in the same deck with the netlist
edited by hand.
