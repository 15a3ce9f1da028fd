Preamplifier gain below budget
==============================

The first preamplifier (pair 40u/0.4u, rppd loads 29u/1u) gave a gain of 2.9 at tt against a budget of 4 to 8 at ss, -40 C, at least 4 at ss, 105 C and at least 3 at ff, 105 C. The pair runs in moderate inversion at 35 uA (gm/Id about 11 at 27 C), and the gain is gm/Id times the drop across one load, which the output common mode limit of 0.35 V at ss, 105 C caps near 0.33 V. The loads were lengthened to 32u/1u, which puts that limit to use and raises the gain to 3.2 at tt, 3.8 at ss, -40 C, 3.1 at ss, 105 C and 2.6 at ff, 105 C (preamp bench through signoff sim at each corner). Widening the pair to 120u reached 4.3 at ss, 105 C, but the output time constant grew to 480 ps and the gate load on VH tripled, so the pair stays at 40u and the gain budget stays unmet. Only a larger tail current shortens the time constant at a fixed common mode, so the budget can be met with a tail near 100 uA and a pair near 80u.

All figures in this note are from the schematic.
