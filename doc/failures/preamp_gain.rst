Preamplifier gain below budget
==============================

The preamplifier gain budget of GODA architecture, Budgets (4 to 8 at ss, -40 C, at least 4 at ss, 105 C
and at least 3 at ff, 105 C) was missed by the first preamplifier, and three recorded attempts did not meet
it: longer loads (failure note "Preamplifier gain, first attempt: longer loads"), a wider pair ("Preamplifier
gain, second attempt: a wider pair") and a larger tail with wider pairs ("Preamplifier gain, third attempt:
a larger tail"). This note gives the bound that explains why, and the three project gain rows name the
three records as out of reach.

Bound
-----

The preamplifier is a resistively loaded pair, so its differential gain is gm RL, and the output common
mode is Id RL with Id half the tail current. The gain is therefore (gm/Id) times the common mode, and
the common-mode ceiling of 0.35 V at ss, 105 C caps it at 0.35 V times gm/Id. Gain 4 there needs gm/Id
of at least 11.4 per volt. The sizings of the third attempt give gm/Id (gain over common mode) of 9.5 at 0.875 uA/um,
10.6 at 0.625 uA/um, 10.9 at 0.58 uA/um and 11.9 at 0.44 uA/um at ss, 105 C, so gm/Id 11.4 needs a
current density of about 0.5 uA/um or less.

The output time constant is RL times the output capacitance, and RL is the common mode over Id. Fitted
to the drawn pair (204 ps to 212 ps at 35 uA a side, 40 um wide) and to sizing 3 (272 ps at 70 uA a
side, 160 um wide), the output capacitance is about 11.7 fF of latch input and wiring plus 0.28 fF for
every micrometre of pair width. With the width set by the density, W = Id / j, the time constant is

    tau = Vcm (Cfixed + cd Id / j) / Id = Vcm Cfixed / Id + Vcm cd / j

and its second term alone is 0.35 V times 0.28 fF/um over 0.5 uA/um, 196 ps, against the budget of
250 ps. The first term fits into the remaining 54 ps only for Id of at least 76 uA a side, a tail of
about 150 uA and a pair about 150 um wide. That pair puts about 3.8 times the gate load of the drawn
40 um pair on VH, about 1.6 pF for the 15 slices against a hold node of at most 0.75 pF, which also
holds the hold MIM and the wiring. The hold node budget allows at most about 0.55 pF of pair gates,
about 50 um a side at L 0.4 um. There the density is 0.7 uA/um and gm/Id about 10.3, so the gain
stays below 3.7 at ss, 105 C even with the common mode at its ceiling. The budget of 4 at
ss, 105 C is therefore out of reach at any tail current within the hold node and time-constant budgets.

The same holds at the other two columns. At ff, 105 C the bcs loads put the common mode at about 0.79
times its ss, 105 C value, at most 0.28 V, so gain 3 needs gm/Id of 10.8, which sizing 1 (80 um pair,
100 uA tail) just reaches with 0.87 pF of pair gates on VH. At ss, -40 C the budget of 4 to 8 was
reached only by sizings 1 to 4, each of which breaks the hold node budget. The three project gain rows
carry the three recorded attempts of this note as out of reach and stay on the pending list, printed
with their figures. All figures in this section are from the schematic runs of the three attempts and the fit to them.

The input pair is now 36u/0.5u, chosen for the offset margin of the drawn slice (failure note "Slice
offset on the merged netlist"). At the same current its longer channel lowers gm/Id, and the gain
falls to 3.31 at ss, -40 C, 2.72 at ss, 105 C and 2.32 at ff, 105 C (preamp testbench, ``signoff sim
signoff/goda.toml preamp`` at each column, schematic). The bound above is then further from the budget,
and the three rows stay out of reach.
