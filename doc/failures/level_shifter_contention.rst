Level shifter too slow at 1.08 V with 3.6 V
===========================================

The first level shifter was a plain cross-coupled pair of hv PMOS loads (1u/0.4u) over hv NMOS pull-downs (6u), followed by two hv inverters on each side. Driving the switch and dummy gates at ss, -40 C, 1.08 V and 3.6 V, it took 0.77 ns to 0.81 ns from TRK to TRKH. The hv NMOS carries about 33 uA/um at 1.08 V of gate drive, while the hv PMOS carries about 220 uA/um at 3.6 V, so the falling side stalled near 3 V until the other side had risen. Wider pull-downs (12u to 20u) brought the hold edge to 0.37 ns to 0.44 ns, but the track edge stayed above 0.53 ns and the TRKH to TRKHB skew grew to 130 ps to 330 ps, because the rising side still depended on the same loads.

The loads were split into weak keepers (now 0.4u) and a strong assist stack on each side. The stack is gated by the opposite node and by the output of its own side, so it conducts only while its side is rising and never fights a pull-down. With 14u pull-downs and 5u stacks the delay is 0.48 ns and the skew 28 ps at ss, -40 C, 1.08 V and 3.6 V (level_shifter bench, run by hand with the ss models).

All figures in this note are from the schematic.
