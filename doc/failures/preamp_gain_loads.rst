Preamplifier gain, first attempt: longer loads
==============================================

The first preamplifier (pair 40u/0.4u, rppd loads 29u/1u) gave a gain of 2.9 at tt against a budget of 4 to
8 at ss, -40 C, at least 4 at ss, 105 C and at least 3 at ff, 105 C. The pair runs in moderate inversion at
35 uA (gm/Id about 11 at 27 C), and the gain is gm/Id times the drop across one load, which the output
common mode limit of 0.35 V at ss, 105 C caps near 0.33 V. The loads were lengthened to 32u/1u, which puts
that limit to use and raises the gain to 3.2 at tt, 3.8 at ss, -40 C, 3.1 at ss, 105 C and 2.6 at ff, 105 C
(preamp testbench through ``signoff sim signoff/goda.toml preamp`` at each corner, schematic). The loads of
32u/1u were kept, and the gain budget stayed unmet at every column.
