Level shifter delay at ss, 105 C
================================

The level shifter meets its 0.5 ns delay budget at ss, -40 C (0.47 ns at 3.0 V, 0.48 ns at 3.6 V) but not in the hot slow crossing. The level_shifter bench at ss, 105 C, 1.08 V gives 0.55 ns at VDDH 3.0 V and 0.56 ns at 3.6 V, with the skew at 26 ps and 18 ps. The hv pull-downs lose more to mobility than they gain from the lower threshold when hot at 1.08 V of gate drive. Wider pull-downs, wider assist stacks and resized inverters were tried. The best set, which is the one drawn, gained only 40 ps over the first sizes at this crossing, since each gain in drive also added load on the other side. Both TRKH edges are late by about the same amount (0.55 ns rising, 0.55 ns falling), and clock_gen follows TRKH, so the track time is not shortened and only the latency grows. The miss is left as a listed budget miss.

All figures in this note are from the schematic.
