Slice decisions missed on a driven hold node
============================================

The first model_sine run at tt stopped in its decision run: slice 1 gave no decision at +2 mV. The
thresholds came from the bisection run, where each hold node floats on its 18 fF share of the hold
capacitance, but the decision run drove each hold node through 350 ohm. On a floating node the fall of
LATB kicks the hold node as well as the tap, and the slices turned 3.2 mV to 3.7 mV below their taps.
A driven node does not move, so its threshold lay about 3.4 mV higher and +2 mV over the floating
threshold was a wrong side. The decision run now sets each node through 1 Mohm like the bisection run,
and the full-scale sample before is a step through the share capacitance that returns exactly. Every
slice then decided, 0.57 ns at 2 mV. The share was later widened to the whole hold node (Real-number
model, Agreement), and the decision run keeps the same floating node as the bisection run.

The same runs took 11 s a bisection step. The KLU solver and a 50 ps output step brought that to 5.5 s,
and a 20 ps output step took the front-end run from 106 s to 61 s, with pedestals within 0.03 mV and the
aperture delay within 1 ps.

All figures in this note are from ``signoff sim signoff/goda.toml model_sine --corner tt``, on the
extracted ladder and slices and the schematic front end.
