Preamplifier gain, third attempt: a larger tail
===============================================

The tail current was raised, the pair widened and the loads shortened so that the output common mode stays just under its ceiling. The tail is the bias mirror leg inside each preamplifier, so its width sets the ratio to the bias diode of that time (10u/2u on the 10 uA drawn from IBIAS). The sizings were tried in copies of the preamp and bias schematics, and the product schematics are unchanged.

======  ===============  ================  =========  ============
Sizing  Tail             Pair, each side   Loads      Mirror ratio
======  ===============  ================  =========  ============
drawn   70u/2u, ng=14    40u/0.4u, ng=8    32u/1u     7
1       100u/2u, ng=20   80u/0.4u, ng=16   23u/1u     10
2       140u/2u, ng=28   120u/0.4u, ng=24  16.5u/1u   14
3       140u/2u, ng=28   160u/0.4u, ng=32  16.5u/1u   14
4       140u/2u, ng=28   160u/0.4u, ng=16  16.5u/1u   14
======  ===============  ================  =========  ============

Each sizing was simulated with the preamp testbench through ``signoff sim`` on a configuration that holds the three locked corners and lists the resized schematics, with ``--corner ss``, ``--corner ss --at temp=105``, ``--corner ff`` and ``--corner tt``. Three prints were added to the deck: the tail current (the VDDH current less the 10 uA of the bias diode), the power that the tail draws from VDDH, and the small-signal capacitance into one input at 10 MHz with the pair balanced at the mid tap. The drawn sizing, run the same way, repeats the figures of the first attempt.

======  ==========  =====  ===========  ==========  ========  ========  ===========
Sizing  Corner      Gain   Common mode  Overdriven  Time      Tail      VDDH power
                                        output      constant  current   of one tail
======  ==========  =====  ===========  ==========  ========  ========  ===========
drawn   ss, -40 C   3.69   0.316 V      0.633 V     204 ps    70.0 uA   210 uW
drawn   ss, 105 C   3.09   0.324 V      0.649 V     212 ps    70.1 uA   210 uW
drawn   ff, 105 C   2.64   0.266 V      0.533 V     166 ps    70.3 uA   253 uW
1       ss, -40 C   4.29   0.326 V      0.652 V     217 ps    100.1 uA  300 uW
1       ss, 105 C   3.55   0.334 V      0.668 V     225 ps    100.1 uA  300 uW
1       ff, 105 C   3.03   0.274 V      0.549 V     176 ps    100.4 uA  362 uW
2       ss, -40 C   4.44   0.329 V      0.658 V     211 ps    140.1 uA  420 uW
2       ss, 105 C   3.66   0.337 V      0.674 V     217 ps    140.2 uA  421 uW
2       ff, 105 C   3.13   0.277 V      0.554 V     170 ps    140.6 uA  506 uW
3       ss, -40 C   4.90   0.329 V      0.658 V     264 ps    140.1 uA  420 uW
3       ss, 105 C   3.996  0.337 V      0.674 V     272 ps    140.2 uA  421 uW
3       ff, 105 C   3.41   0.277 V      0.554 V     213 ps    140.6 uA  506 uW
4       ss, -40 C   4.86   0.329 V      0.658 V     261 ps    140.1 uA  420 uW
4       ss, 105 C   3.98   0.337 V      0.674 V     270 ps    140.2 uA  421 uW
4       ff, 105 C   3.40   0.277 V      0.554 V     212 ps    140.6 uA  506 uW
======  ==========  =====  ===========  ==========  ========  ========  ===========

No sizing meets every column of the budget. Sizing 1 is the one that GODA architecture, Budgets names. It meets the gain at ss, -40 C and at ff, the common mode, the overdriven output and the time constant, but its gain at ss, 105 C is 3.55 against at least 4. The common-mode ceiling holds the drop across each load near 0.34 V at ss, 105 C, so the gain there rises only with gm/Id, that is as the current per unit width of the pair falls. The ratio of gain to common mode is 9.5 for the drawn pair at 0.875 uA/um, 10.6 for sizing 1 at 0.625 uA/um and 10.9 for sizing 2 at 0.58 uA/um, and gain 4 under a 0.35 V common mode needs at least 11.4. Sizing 3 lowers the density to 0.44 uA/um and reaches 3.996, still short, while its time constant grows to 264 ps at ss, -40 C and 272 ps at ss, 105 C against 250 ps. At a fixed common mode the load resistance falls as the tail current rises, so the product of the pair's drain capacitance and the load is set by the same current density that the gain needs, and a larger tail shrinks only the share of the latch input and the wiring. Halving the number of pair fingers (sizing 4) moves the gain and the time constant by about 1 %. Gain 4 at ss, 105 C and a time constant of at most 250 ps are therefore not reached together by this preamplifier at any tail current.

Adopting even sizing 1 would cost the following:

- Power. The 15 tails draw 1.49 mW more from VDDH at tt (3.3 V) and 1.63 mW more at ff (3.6 V), and sizings 2 to 4 draw 3.47 mW and 3.80 mW more. Added to the estimate of about 5 mW at typical in GODA architecture, Budgets, both stay under the 10 mW limit. The bias line of GODA architecture, Blocks names a 70 uA tail, which would change too.
- Gate load on VH. The input capacitance is 47 fF to 50 fF per slice for the drawn pair, 95 fF to 103 fF for sizing 1, 143 fF to 155 fF for sizing 2 and 192 fF to 210 fF for sizing 3, over the three budget corners. Scaled by these ratios from the 0.43 pF of the 15 drawn pairs, sizing 1 puts about 0.87 pF of gates on VH. The hold node (0.69 pF to 0.71 pF now, with a 0.2 pF MIM, as the sample_hold schematic states) would then exceed its 0.75 pF ceiling even with the MIM removed, the track time constant with 350 ohm of source and switch would grow from 0.26 ns to about 0.33 ns, and the switch dummies, trimmed for the present input, would need a new trim. Sizings 2 and 3 put about 1.3 pF and 1.8 pF on VH.
- Slice area. The preamplifier well is 36 um wide in the 40 um pitch, and the 14 tail fingers of 5 um take 33.6 um of it. The 20 fingers of sizing 1 need 10 um fingers or a second row, about 5 um more height. The pair row of sizing 1 (two devices of 16 fingers and two dummies) takes about 34 um and still fits, while sizings 2 to 4 need a second common-centroid row. The shorter loads keep their five rows and so save no height. With 5 um more height the slice grows from 2066 um2 to about 2270 um2 and the two-slice cell to about 4530 um2, over its 4300 um2 area row. These areas are estimated from the coordinates in the layout script and were not drawn. The slice would then be redrawn, extracted and checked again.

All figures in this note are from the schematic.
