No operating point for clock_gen at ss after the synchroniser was added
=======================================================================

Once the power-down synchroniser (three ``sg13g2_dfrbp_1`` flip-flops and two ``sg13g2_dllrq_1`` latches)
was placed in clock_gen, the clock_gen testbench found no operating point at ss, -40 C. Dynamic and true
gmin stepping and source stepping failed, and the transient operating point stopped with a timestep too
small, leaving every node at NaN. At tt the same testbench converged. The storage nodes of the kit cells
are held only by their own feedback loops while CLK is low at time zero, and at ss the Newton iteration did
not settle on either state.

The testbench now sets ``rshunt=1e12``, as the converter and track_hold testbenches do. Gmin stepping then
converges at every corner, with the synchroniser cleared (PDS low, the clock enable high), so the clocks run
from the first CLK rise. The pd_toggle testbench and the recovery testbench, in which the bias nodes float
while IBIAS is zero, set it too. The figures are from ``signoff sim signoff/goda.toml clock_gen --corner ss``
on the schematic.
