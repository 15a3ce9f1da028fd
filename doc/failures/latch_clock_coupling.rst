Slice offset from the latch clock beside one latch node
=======================================================

The first drawn slice ran the LATB track of the StrongARM channel on Metal2 directly beside the lp track, with the ln track one pitch further away. The extraction gave lp 1.62 fF to LATB against 0.60 fF for ln, so the falling clock pulled lp further below ground than ln at the start of every decision. On nominal devices the extracted slice had a systematic offset of -9.4 mV at tt and -17.1 mV at ff, against 1.6 mV for the schematic at ff (slice_offset, run through a configuration that adds that testbench to ``signoff/slice.toml``). At ff it decided wrongly at 10 mV after a full-scale sample of the opposite sign (``signoff sim signoff/slice.toml slice_cell --corner ff``).

A second LATB track now runs on the far side of the pair, so lp and ln each lie beside one LATB track over the same length, and the reset gates drop onto the nearer one. The RB and SB tracks moved beyond it, which also shields ln from the latch outputs. The offset on nominal devices fell to 0.15 mV at tt and 0.32 mV at ff, and slice_cell decides correctly at every corner.

All figures in this note are from the extracted layout unless marked as schematic.
