RCLK late after the hold instant
================================

The first readback of TRKH was a plain inverter on VDD with hv gates (hv NMOS 1u, hv PMOS 3u), followed by two lv inverters. The clock_gen bench at ss gave RCLK 0.66 ns after the fall of TRKH against the 0.2 ns to 0.3 ns window. The hv PMOS sees at most VDD of gate drive, which at 1.08 V and -40 C is only a few hundred millivolts above its threshold, and it only starts to conduct once TRKH is below about 0.33 V. An 8u hv PMOS with a low-threshold lv inverter after it brought this to 0.42 ns.

A 0.3u/0.13u lv PMOS with its gate on VSS was added to the readback node. It lifts the node as soon as the hv NMOS turns off, and the hv NMOS, with the full TRKH swing on its gate, holds the node below 0.2 V while tracking. RCLK now follows the hold instant by 0.27 ns at ss, 0.17 ns at tt and 0.13 ns at ff. The cost is a static current while tracking of about 60 uA at tt. A 0.2u long PMOS saves a third of it but puts RCLK at 0.30 ns at ss.

All figures in this note are from the schematic.
