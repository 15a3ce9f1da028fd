Held value moved by a VDDH step
===============================

The track_hold testbench steps VDDH by 50 mV in the hold phase, up in one conversion and back down three
conversions later, and compares the held value 2.3 ns after the hold instant with a conversion of the same
input without a step. The project row ``hold_supply_step`` allows 6.4 mV, the part of the 16.9 mV edge
margin that the edge budget (GODA architecture, Budgets) leaves after its 10.5 mV sum.
``signoff sim signoff/goda.toml track_hold --corner ss`` gave 17.2 mV, and the same testbench at ff,
-40 C (``--corner ff --at temp=-40``) gave 17.5 mV, so about a third of a VDDH step reaches the sample.

The wells of the preamplifier input pairs are tied to VDDH, which keeps the tail node light and the
settling error at 1.1 mV. The input device of every slice whose tap lies below the held level is off, and
its gate then couples VH to its well, so about 0.25 pF of the 0.75 pF hold node follows VDDH. In a
scratch copy whose preamplifier netlist ties the pair wells to the common source again, the same
testbench at ss gave 1.84 mV under the step, but 6.49 mV of settling error and a 1.81 mV pedestal, as
recorded when the wells were first moved.

The design is not changed yet. The row stays missed until the pair wells sit on a node that does not
follow VDDH and does not load the tail node, for example a well supply of their own decoupled to VSS. A
larger hold capacitor would lower the share of the wells, but it breaks the hold node budget of 0.6 pF to
0.75 pF.

All figures in this note are from the schematic front end.
