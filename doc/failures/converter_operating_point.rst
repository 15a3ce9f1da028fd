Converter operating point and run time
======================================

The first whole-converter run at tt spent 6.7 minutes in gmin stepping, source stepping and the transient
operating point, and then stopped with every node at NaN. Each block alone found its operating point at
once. In the hold state VH sees only the hold capacitor, the off switch and 15 gates, and the precharged
bit lines and the latch nodes are held by capacitors too, so the whole circuit has nodes with no DC path.

Ramping every supply from zero in the first nanosecond gave an operating point at once, but VB then sat at
VDDH. The 1 pF that decouples VB to VDDH carried VB up with the supply, and the 10 uA bias current needs
about 500 ns to pull the 5 pF of VB and the 15 tail gates down by a volt, so no preamplifier drew current
and every code read 0. A real supply ramps over microseconds, where the bias follows.

The converter benches now keep their supplies constant and set ``rshunt=1e12``, one teraohm from every
node to ground. Gmin stepping then converges in seconds. The leak moves VH by about 4 uV over a 2.5 ns
hold, far below any figure of interest.

The same run was also slowed by ``.tran 2p``, since ngspice takes the print step as its largest time step.
With a 50 ps print step the run is limited by its edges alone, and 62 conversions take 10 minutes of CPU
at tt (``signoff sim signoff/goda.toml converter --corner tt``).

All figures in this note are from the schematic.
