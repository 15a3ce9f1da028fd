Model codes one period late
===========================

With its ideal parameters the model gave every code one period late, and the logic testbench counted
107 failures in 232 checks. The aperture delay is zero there, so the strobe that samples VIN and the fall
of TRKH came at the same simulation time. The held value was set in a second process at the TRKH fall
from the sampled input, and Icarus ran it before the strobe, so it took the previous sample. The held
value is now set at the strobe itself, and the slices read it only once LATB falls. The logic testbench
then gives 0 failures in 232 checks, and the early-VALID fault gives 2 (``signoff sim signoff/goda.toml
logic``, model).
