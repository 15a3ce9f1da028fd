No operating point for track_hold at ff, -40 C
==============================================

At the fast cold crossing (ff, -40 C, 1.32 V and 3.6 V, bcs passives) the track_hold testbench found no
operating point. ngspice reported a singular matrix at vb, dynamic and true gmin stepping and source
stepping failed, and the transient operating point stopped with a timestep too small, so no hold figure
could be judged there. The testbench starts in the hold state, where the hold node sees only the MIM
capacitor, the off switch and the 15 preamplifier gates, and has no DC path. At ss the first iteration
stops on the same singular matrix, and dynamic gmin stepping then happens to find the solution.

The testbench now sets ``rshunt=1e12``, as the converter testbenches do, which puts 1 Tohm from every node to
ground. The operating point then converges at once. At ss the figures did not move (settling 1.02 mV,
pedestal 1.33 mV), and at the cold crossing the settling error is 0.58 mV and the pedestal 3.90 mV. Both
are from ``signoff sim signoff/goda.toml track_hold`` on the schematic, at ss and at ff with
``--at temp=-40``. The project row ``hold_settling_fast_cold`` keeps the crossing.
