No operating point with a floating hold node
============================================

The first clock generator deck loaded TRKH and TRKHB with sample_hold and left its hold node on the MIM capacitor alone. At tt and ss the operating point failed (gmin and source stepping, then the transient operating point, all stopped with a timestep too small), while the same deck ran at ff. In the hold state the node sees only capacitors and an off switch. Both switch terminals are now tied to one bench source in the clock_gen and level_shifter benches, which keeps the gate load of the switch and dummies exactly. The track_hold bench keeps a real hold node, since there the 15 preamplifier gates and the 50 ohm source define it.

All figures in this note are from the schematic.
