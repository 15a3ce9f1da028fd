Ladder layout
=============

The ladder is drawn by ``layout/draw_ladder.py`` with the PDK's PCells and explicit coordinates, and
``make layout`` writes it to ``build/layout/ladder.gds`` with the top cell ``ladder``. The cell is
719 um wide and 58 um tall, and lies below the row of slices with one tap under each slice.

Floorplan
---------

The 16 rppd segments (4 um wide, 2.6 um long, b = 0, as in the schematic) and a dummy of the same size
at each end lie in one row 80 um long at the bottom of the cell. Each segment is turned so that its
current runs along the row, and neighbours face each other with their contact heads. A Metal1 strap of
1.64 um by 3.96 um joins each pair of heads and forms a junction: VREFN at the left end, the taps T1 to
T15, and VREFP at the right end. Each end dummy is shorted to its reference by a Metal1 loop below the
row. A ring of substrate ties (ptap1, 1 um wide) surrounds the row 2 um to 3 um away and ties the rppd body to
VSS.

The references leave their end junctions on Metal2 (2 um wide) to the bottom edge. Each tap rises on
Metal2 (1 um wide) from the centre of its strap to a horizontal track, runs to its slice and rises to
the top edge. The outer taps take the lower tracks, so that no route crosses another. The MIM of each
tap (cap_cmim, 10 um by 10 um) is placed beside the tap line just below the top edge, where the slice
input is. Its top plate reaches the tap through a via stack to TopMetal1, and its bottom plate
(Metal5) sits on a Metal3 VSS rail that runs under all 15 MIMs and joins the substrate ring at both
ends of the row.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place (um, cell coordinates)
   * - T1 to T15
     - Metal2, 1 um wide
     - top edge (y = 52), x = k PITCH + TAP_OFFSET
   * - VREFN
     - Metal2, 2 um wide
     - bottom edge (y = -6), x = 364
   * - VREFP
     - Metal2, 2 um wide
     - bottom edge (y = -6), x = 436
   * - VSS
     - Metal3 rail, 2 um wide
     - y = 37 to 39, x = 47 to 766

``PITCH`` (50 um) and ``TAP_OFFSET`` (0 um) are module constants of the script, to be set from the
slice. The row is centred so that the junction of T8 lies exactly under tap 8.

Matching
--------

All 18 segments share one row, one orientation and one pitch (4.5 um), so a gradient along the row
changes neighbouring segments alike. The dummies give R1 and R16 the same neighbours as the inner
segments. Every segment is joined to the next by the same strap, and every tap and both references
leave their strap at its centre through the same via array, so each segment carries the same contact
and strap resistance in the current path.

The tap routes carry no DC current, so their unequal lengths do not move the tap voltages. They add
wiring capacitance to the MIM of each tap, and the routes are mirror images about tap 8, so T(k) and
T(16 - k) see the same load. The extraction gives 7.8 fF to VSS on T8, rising to 32.4 fF on T1 and
T15, and at most 3.9 fF between neighbouring taps, beside the 150 fF of each MIM.

Checks and figures
------------------

Every figure below comes from the extracted layout, except the rule script figures, which are
measured on the GDS itself.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - DRC errors (PDK deck), LVS
     - 0, match
     - ``signoff run signoff/ladder.toml`` (SIGNOFF PASS)
   * - Drawn area (ladder.area_um2)
     - 41702 um2
     - same run
   * - Ladder resistance (ladder_dc.ladder_kohm)
     - 2.976 kOhm at tt, 3.235 kOhm at ss, 2.724 kOhm at ff
     - same run, at each corner
   * - Worst LU.b tie distance (lub_um)
     - 0 um (no N+ area in the cell)
     - ``python3 tools/layout_rules.py build/layout/ladder.gds``
   * - Worst wide-line spacing margin (spacing_margin_um)
     - 1.28 um, M1.e between the VREFP dummy loop and the substrate ring
     - same command
   * - Tap recovery 0.3 ns after a kick on T8 (ladder.recovery_lsb)
     - 0.0102 LSB
     - ``signoff sim signoff/goda.toml ladder --corner tt``
   * - dnl and inl, no mismatch (transfer_dc)
     - 1.1e-6 LSB and 4.0e-6 LSB
     - ``signoff sim signoff/goda.toml transfer_dc --corner tt`` (schematic slices)

The schematic with its former 10 fF estimate per tap gave a recovery of 0.0105 LSB in the same
ladder testbench at tt. Note that the PDK's DRC deck checks the wide-line spacing rules with
shielding, so it reports nothing between two separate lines, and only the rule script measures them.

Planted fault
-------------

The planted fault ``ladder_segment`` lengthens R9, between T8 and T9, to 3.9 um in the schematic
generator, in its generated schematic and in the layout script alike. Its build remakes the netlists
and the GDS, and sign-off extracts the patched GDS itself, where LVS still matches. In a patched copy,
``signoff sim signoff/goda.toml transfer_dc --corner tt`` gives a dnl of 0.407 LSB (extracted ladder,
schematic slices), against the 0.35 LSB row.
