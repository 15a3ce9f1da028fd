Held value moved by a VDDH step
===============================

The track_hold testbench steps VDDH by 50 mV in the hold phase, up in one conversion and back down three
conversions later, and compares the held value 2.3 ns after the hold instant with a conversion of the
same input without a step. The project row ``hold_supply_step`` allows 6.4 mV, the part of the 16.9 mV
edge margin that the edge budget (GODA architecture, Budgets) leaves after its 10.5 mV sum. On the
present design ``signoff sim signoff/goda.toml track_hold --corner ss`` gives 20.9 mV, and the same
testbench at ff, -40 C (``--corner ff --at temp=-40``) gives 20.7 mV, so about 40 % of a VDDH step
reaches the sample. Both figures are from the schematic front end.

Coupling paths
--------------

The paths were separated in a scratch copy of the testbench that holds VIN at 0.55 V for 26 ns, steps
VDDH 1 ns into a hold phase and reads the held value 1.3 ns after the step, as the testbench does. Every
user of VDDH was given a source of its own, and one source was stepped at a time. With all sources
stepped the copy gives the same 20.9 mV as the testbench (ngspice at ss, schematic front end).

.. list-table::
   :header-rows: 1

   * - VDDH user stepped alone
     - Change of the held value (mV)
   * - wells of the 15 input pairs
     - 19.4
   * - source of the tail device M3
     - 5.5
   * - bias, whose VB follows VDDH through its 1 pF MIM
     - -4.8
   * - level shifter, through TRKHB on the gate of the VH dummy
     - 0.8
   * - all together
     - 20.9

The tail source and VB nearly cancel, because the bias MIM holds the gate-source voltage of every tail,
so the tail current does not change. The hold MIM lies between VH and VSS and adds no path. The pair
wells carry almost all of the error, in two halves of about equal weight. In slices 1 to 7 the tap lies
below the held level, the VH device is off, and its gate couples straight to the well. Stepping only
these wells moved the held value by 9.0 mV. In slices 9 to 15 the VH device conducts, the well lifts the
tail node through the body effect, and VH follows the tail through the gate-source capacitance. These
wells gave 9.1 mV, and slice 8 gave 1.3 mV (same copy, ss, each figure less the 1.5 mV that the other
users give).

A small-signal run of the same circuit at 10 MHz, with VH held by a source, puts 0.30 pF of the 0.80 pF
hold node on the pair wells at 0.55 V. The share of the hold node that follows VDDH is 49 % at 0.1 V,
40 % at 0.55 V and 44 % at 1.0 V (ngspice at ss, schematic), so the level of the testbench is not the
worst one.

The drawn slices add a path of their own. With the 15 merged extracted slices in place of the schematic
preamplifiers, a scratch copy of the testbench gives 24.6 mV at ss. Each drawn slice holds 6.57 fF of
wiring capacitance between VH and VDDH, where the VH wiring runs over the preamplifier NWell and below
the upper tie row and the upper VDDH line. In the short copy with the extracted slices, wells on a supply
that does not step still leave 8.6 mV, and only with that wiring capacitance also moved to VSS does the
error fall to 1.9 mV (ngspice at ss, extracted slices edited by hand). A fix of the wells alone can
therefore meet the row on the schematic but not on the drawn core.

Attempts
--------

Each attempt was made in a copy of the project whose preamplifier schematic carries the change. Its
figures come from ``signoff sim signoff/goda.toml track_hold --corner ss`` and from the same command with
``--corner ff --at temp=-40``, on the schematic front end.

.. list-table::
   :header-rows: 1

   * - Design
     - Settling at ss (mV)
     - Pedestal at ss (mV)
     - VDDH step at ss (mV)
     - Settling at ff, -40 C (mV)
     - VDDH step at ff, -40 C (mV)
   * - present, pair wells on VDDH
     - 1.28
     - 1.19
     - 20.9
     - 0.77
     - 20.7
   * - 1, pair wells on the common source
     - 8.92
     - 3.28
     - 2.19
     - 4.66
     - 2.32
   * - 2, pair wells through one rppd of 101 kOhm
     - 8.96
     - 9.27
     - 5.13
     - 11.5
     - 6.36
   * - 3, pair wells through a 33 kOhm rppd, with 1.1 pF to VSS
     - 1.44
     - 1.21
     - 2.26
     - 0.95
     - 2.78

The first attempt is the tie described in the failure note "Preamplifier pair wells on the common
source", repeated on the present design. It removes the step error but brings back the settling error,
because the well capacitance loads the tail node, which slews after a full-scale step.

In the second attempt the pair wells were fed from VDDH through an rppd of 0.5 um by 5 times 36 um
(101 kOhm at ss, 85 kOhm at ff). The MOS model does not hold the junction between the well and the
substrate, so it was added as a 28 fF ``cparasitic``, the value of the kit's ``ddnwpsub`` model for a
pair well of 24 um by 10 um at 3.0 V and -40 C (27 fF at 3.6 V and 105 C). The well then holds only that
junction and about 55 fF from the pair's own gates and junctions, which gives a time constant of about
9 ns. A full-scale step of VH kicks the well, which recovers while the next sample is held, so settling
and pedestal rise to about 9 mV at ss, and settling misses its 10 mV row at ff, -40 C with 11.5 mV. Other
resistor values only trade one error for the other. In the scratch copy of the testbench an ideal 30 kOhm
gave 10.5 mV under the step and 23.9 mV of settling at ss.

The third attempt keeps the rppd and adds a decoupling MIM, so the well is quiet against VH as well as
against VDDH. The rppd is 0.5 um by 2 times 29 um (32.6 kOhm at ss, 27.4 kOhm at ff) and the MIM
(cap_cmim) is 36 um by 18.5 um (1.10 pF at ss, 0.90 pF at ff), which gives a time constant of about 38 ns
at ss and 25 ns at ff. A full-scale step of VH now moves the well by at most 22 mV (slice 15, ss), and by
the time the held value is read the well has followed about 3 % of a VDDH step. The schematic of this
attempt is:

.. code-block:: spice

   XM1 OUTN INP tail well sg13_hv_pmos w=36u l=0.5u ng=8 m=1
   XM2 OUTP INN tail well sg13_hv_pmos w=36u l=0.5u ng=8 m=1
   XR3 VDDH well VSS rppd w=0.5e-6 l=29e-6 m=1 b=1
   XC1 well VSS cap_cmim w=36e-6 l=18.5e-6 m=1
   XC2 well VSS cparasitic C=28f

Other rows with the third attempt
---------------------------------

The preamplifier rows do not move, because the well sits at VDDH in DC and is held still by its MIM. The
slice rows were run on the merged extraction of the present slice with the well net, the rppd, the MIM
and the 28 fF junction added by hand, as the redrawn slice would hold them.

.. list-table::
   :header-rows: 1

   * - Row and run
     - Present design
     - Attempt 3
   * - preamplifier gain at ss, -40 C and ss, 105 C, ``preamp --corner tt,ss,ff``
     - 3.30 and 2.71
     - 3.30 and 2.71
   * - preamplifier common mode at ss, 105 C and at ff
     - 0.322 V and 0.267 V
     - 0.322 V and 0.267 V
   * - overdriven output at ss, 105 C
     - 0.644 V
     - 0.644 V
   * - time constant at ss and ss, 105 C
     - 200 ps and 207 ps
     - 200 ps and 207 ps
   * - decision_time at ss, ``slice_decision --corner tt,ss,ff``
     - 1.238 ns
     - 1.238 ns
   * - offset sigma at ss, -40 C and 105 C, ``slice_offset --corner ss --samples 30 -j 2``
     - 2.53 mV and 2.95 mV
     - 2.25 mV and 2.61 mV
   * - hold node over 0.1 V to 1.0 V at tt, ss and ff, ``hold_node``
     - 0.611 pF to 0.736 pF
     - 0.607 pF to 0.733 pF

The preamplifier figures are from the schematic and the slice figures from the merged extraction, each
run through ``signoff sim signoff/goda.toml`` (the hold node through ``signoff sim
benches/hold_node.toml``). The offset sigma differs only by sampling. The added devices shift the kit's
mismatch draws of the slices at taps 8 and 15, while the slice at tap 1 draws the same values and gives
the same offset in every sample within 0.2 mV. The hold_node testbench was run in a copy whose bias
instance has the PD and VDD pins of the present bias.

The DC level, start-up and latch-up were checked on one preamplifier with its bias, VIN at 1.0 V and the
tap at 0.944 V, with VDD and VDDH ramped from zero while IBIAS is applied (ngspice, schematic of attempt
3).

.. list-table::
   :header-rows: 1

   * - Corner and ramp
     - Largest lag of the well behind VDDH
     - Largest forward bias of the tail junction
     - Well below VDDH after 3 us
   * - ss, -40 C, 1 us
     - 0.12 V
     - 0.12 V
     - 45 nV
   * - ss, -40 C, 100 ns
     - 1.08 V
     - 0.22 V
     - 45 nV
   * - ff, 105 C, 1 us
     - 0.10 V
     - 0.10 V
     - 4.7 uV
   * - ff, 105 C, 100 ns
     - 0.96 V
     - 0.23 V
     - 4.7 uV

The forward bias of the tail junction stays far below the level at which it conducts. The pair well is
tied only through the rppd, so the redrawn slice must still pass the kit's latch-up rules. The nearest N+
area outside a well is the NMOS row of the latch, about 28 um above the preamplifier well.

Slice layout for the third attempt
----------------------------------

The drawn slice must follow the schematic before the third attempt can go in, because LVS compares the
two. It needs the following changes, none of which is small:

- The preamplifier NWell is split into a well for the tail on VDDH, with the lower tie row, and a well
  for the input pair and its dummies on the new net. The kit asks for 0.62 um of NWell around P+ active
  under ThickGateOx (NW.c1) and 1.8 um between wells on different nets (NW.b1), so the active areas of
  the tail and the pair must be at least 3.04 um apart, against 2.0 um now. The pair row or the tail
  must move apart by at least 1.04 um.
- The upper tie row and the dummies, whose terminals all go to that row, move to the well net.
- The upper Metal4 line (y = 18.3 um to 19.2 um) carries the well net. It must stop short of both cell
  edges so that neighbouring slices keep wells of their own, and the Metal3 strap at x = 1 um that joins
  it to the lower VDDH line is removed. Without this change the 6.57 fF between VH and VDDH stays
  on VDDH, and the short copy of the testbench with the extracted slices gives 9.2 mV. With all of it on
  the well net it gives 2.7 mV, and the full copy gives 0.85 mV of settling, 1.00 mV of pedestal and
  2.68 mV under the step (ngspice at ss, extracted slices edited by hand). The extraction of the
  redrawn slice must show how much of the 6.57 fF moves to the well net.
- The rppd of 0.5 um by 2 times 29 um needs a place of its own, for example a sixth row beside the
  loads over the same VSS substrate tie.
- The MIM of 36 um by 18.5 um is placed on Metal5 and TopMetal1 over the latch rows, away from the VH
  and VB lines, with its Metal5 plate on VSS.

The 28 fF junction stays a ``cparasitic`` in the schematic. In the LVS of the copy of attempt 2 only the
rppd and the well net were reported as differences, so LVS does not appear to count it. The hold node
budget, the slice offset, decision_time, DRC and LVS of the slice and the two-slice cell, and the
latch-up rules must be run again on the redrawn slice.

Drawn slice
-----------

The third attempt is adopted in the preamplifier schematic and in the drawn slice, with one change. The
28 fF junction is left out of the schematic, because sign-off's LVS refuses an ideal element in a drawn
cell (``signoff run signoff/slice.toml``: "the schematic holds ideal elements, which can't be drawn:
xpreamp/XC2"), and Magic does not extract the junction between a well and the substrate either. Its
effect is small. A scratch copy of the track_hold testbench whose 15 schematic preamplifiers carry the
28 fF gives 2.25 mV under the step at ss, against 2.27 mV without it (ngspice at ss, schematic front end).

The slice keeps its 40 um pitch, its 51.65 um height and every port place. The preamplifier NWell is
split into a tail well on VDDH (y = 0.1 um to 8.02 um) and a pair well on the well net (x = 8.36 um to
31.64 um, y = 10.1 um to 19.3 um), 2.08 um apart. The tail moved down by 0.6 um and the pair up by
0.72 um. The filter rppd runs along x over the substrate between the two wells instead of in a sixth row
beside the loads, which would have cost about 2 um of height. Its VDDH head drops on Metal2 to the lower
tie row, and its well head rises on Metal3 to the Metal4 line at y = 18.3 um to 19.2 um, which now
carries the well net, stops 1 um short of each cell edge and is no longer strapped to the lower VDDH
line. The MIM lies over the latch rows (y = 32.5 um to 51 um). Its Metal5 plate is on VSS through tabs
at both cell edges onto the upper VSS line, and its top plate reaches the well line through a TopMetal1
strap at x = 3.18 um, left of the outputs.

In the merged extraction (``make pex``) no capacitance is left between VH and VDDH, against 6.57 fF
before. VH holds 5.92 fF to the well net instead, and its wiring totals 10.85 fF a slice, against 10.9 fF.
The well net holds 9.21 fF of wiring to VSS, 3.04 fF to TAP, 1.83 fF to the tail node and 0.16 fF to
VDDH, beside its 1.1 pF MIM.

.. list-table::
   :header-rows: 1

   * - Run
     - Settling (mV)
     - Pedestal (mV)
     - VDDH step (mV)
   * - ``signoff sim signoff/goda.toml track_hold --corner ss``, schematic front end
     - 0.98
     - 1.21
     - 2.27
   * - the same with ``--corner ff --at temp=-40``
     - 0.53
     - 2.54
     - 2.80
   * - scratch copy with the 15 merged extracted slices, ss
     - 0.61
     - 1.01
     - 2.68

The scratch copy takes track_hold as it is, with the 15 preamplifiers, their 4 fF output loads and the
150 fF LATB load replaced by 15 slices through ``design/slice.spice``, so that the merged extraction is
simulated and LATB comes from clock_gen. The ROM's share of the LATB load is left out of it. The
configuration that ran it includes ``benches/benches.toml`` and names the scratch deck as a bench, and
it was run through ``signoff sim`` at ss.

The start-up of the well was checked on one merged extracted slice with the schematic bias, VH at
1.0 V, TAP at 0.944 V, LATB on VDD and both supplies ramped from zero while IBIAS is applied (scratch
deck through ``signoff sim``, 3 us transient).

.. list-table::
   :header-rows: 1

   * - Corner and ramp
     - Largest lag of the well behind VDDH
     - Largest forward bias of the tail junction
     - Well below VDDH after 3 us
   * - ss, -40 C, 1 us
     - 0.12 V
     - 0.15 V
     - 2.9 uV
   * - ss, -40 C, 100 ns
     - 1.06 V
     - 0.28 V
     - 2.9 uV
   * - ff, 105 C, 1 us
     - 0.10 V
     - 0.15 V
     - 7.6 uV
   * - ff, 105 C, 100 ns
     - 0.94 V
     - 0.25 V
     - 7.6 uV

The tail junction is biased forward by up to 0.28 V during a fast ramp, well below the level at which it
conducts. The kit's latch-up rules (LU.a to LU.d1) give no error on the slice and the two-slice cell.
The other slice rows of the drawn slice are given in the layout notes (Layout, sections Slice and
Results). The preamplifier rows are unchanged at tt, ss, ff and ss, 105 C (``signoff sim
signoff/goda.toml preamp --corner tt,ss,ff`` and ``--corner ss --at temp=105``, schematic).

Status
------

The third attempt is adopted. The row is met on the schematic front end with 2.27 mV at ss and 2.80 mV
at ff, -40 C, and the drawn slices give 2.68 mV at ss in the scratch copy above. The row is no longer
pending.

With the drawn front end and the mirror-driven level shifter, ``signoff sim -j 2 signoff/goda.toml
track_hold --corner ss,ff`` gives 2.17 mV at ss and 2.73 mV at ff, -40 C on the schematic front end and
preamplifiers, and the project row hold_supply_step_drawn, on the extracted front end and 15 extracted
slices, gives 2.50 mV at ss (``signoff sim signoff/goda.toml track_hold_drawn --corner ss``) and 3.16 mV at
ff, -40 C (``--corner ff --at temp=-40``).
