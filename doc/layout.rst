Layout
======

The core is drawn by KLayout scripts from the PDK's PCells (library SG13_dev) at explicit coordinates,
one file a cell (``layout/ladder.py``, ``layout/slice.py``, ``layout/bias.py``, ``layout/front_end.py``,
``layout/coder_strip.py``, ``layout/rom.py``) on the shapes and devices of ``layout/geometry.py``.
``layout/draw.py`` runs them in one KLayout session. ``make layout`` writes seven cells into
``build/layout``: the ladder, the slice, ``slice_pair`` (two slices side by side at the slice pitch), the
bias, the front end, the coder strip and the ROM. ``make pex`` extracts the capacitance of every cell but
``slice_pair`` with ``signoff extract`` into ``build/extracted`` and writes the same netlists with the
fingers of each drawn PCell instance merged into ``build/merged`` (Merged netlist, below). Every testbench
that includes the ladder, ``design/slice.spice``, the bias, ``design/front_end.spice`` or
``design/coder.spice`` simulates the merged netlists, because ``benches/benches.toml`` lists these
cells with their layout, ``parasitics = "c"`` and the ``extracted`` key. ``make pex`` must therefore run
before any simulation or sign-off of the drawn
cells. The preamplifier, StrongARM and SR latch stay listed as schematic cells for their own
testbenches, and the sample-and-hold and level shifter for the track_hold testbench, which judges the
hold rows on the schematic front end. These testbenches carry the estimated wire loads that the leaf
schematics held before. ``slice_pair`` is not simulated in the converter. It serves DRC, LVS, the rule
script and the planted layout fault.

The ladder lies below the row of slices, with one tap under the centre of each slice (x = 20 um in
the slice), so 15 slices and the ladder span 600 um.

Ladder
------

The 16 rppd segments (4.6 um wide, 2.3 um long, b = 0, as in the schematic) and a dummy of the same size
at each end lie in one row 74.6 um long at the bottom of the cell. Each segment is turned so that its
current runs along the row, and neighbours face each other with their contact heads. A Metal1 strap of
1.64 um by 4.56 um joins each pair of heads and forms a junction: VREFN at the left end, the taps T1 to
T15, and VREFP at the right end. Each end dummy is shorted to its reference by a Metal1 loop below the
row. A ring of substrate ties (ptap1, 1 um wide) surrounds the row 2 um to 3 um away and ties the rppd
body to VSS.

The references leave their end junctions on Metal2 (2 um wide) to the bottom edge. Each tap rises on
Metal2 (1 um wide) from the centre of its strap to a horizontal track, runs to its slice and rises to
the top edge. The outer taps take the lower tracks, so that no route crosses another. The MIM of each
tap (cap_cmim, 10 um by 10 um) is placed beside the tap line just below the top edge, where the slice
input is. Its top plate reaches the tap through a via stack to TopMetal1, and its bottom plate
(Metal5) sits on a Metal3 VSS rail that runs under all 15 MIMs and joins the substrate ring at both
ends of the row. The tap fan-out and the MIMs set the size of the cell, 579 um by 58 um (33582 um2).

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place (um, cell coordinates)
   * - T1 to T15
     - Metal2, 1 um wide
     - top edge (y = 52), x = 20 + 40 (k - 1)
   * - VREFN
     - Metal2, 2 um wide
     - bottom edge (y = -6), x = 266.4
   * - VREFP
     - Metal2, 2 um wide
     - bottom edge (y = -6), x = 333.6
   * - VSS
     - Metal3 rail, 2 um wide
     - y = 37 to 39, x = 17 to 596

All 18 segments share one row, one orientation and one pitch (4.2 um), so a gradient along the row
changes neighbouring segments alike. The dummies give R1 and R16 the same neighbours as the inner
segments. Every segment is joined to the next by the same strap, and every tap and both references
leave their strap at its centre through the same via array, so each segment carries the same contact
and strap resistance in the current path. The row is centred so that the junction of T8 lies under
tap 8.

The PCell gives each segment 145 ohm at typical sheet resistance, contacts included. The segment is short
and wide because the slowest mode of the loaded ladder sets the tap error after a full-scale step
(failure note "Tap error after a full-scale step"). Its area of 10.6 um2 sets the segment mismatch, which
the yield testbench fits at 0.46 % to 0.50 % over its two samples at ss (``signoff sim -j 2
signoff/goda.toml yield --corner ss --samples 2``). The extracted figures are from the merged extracted
ladder, which the ladder testbench simulates with the merged extracted slices and the schematics of the
other blocks.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Extracted
     - Schematic
     - Run
   * - resistance between VREFP and VREFN (ladder_dc.ladder_kohm)
     - tt, ss, ff
     - 2.318, 2.519, 2.122 kOhm
     -
     - ``signoff run signoff/ladder.toml``
   * - tap error at LATB fall after a full-scale step (ladder.step_error_mv)
     - tt, ss, ff
     - 1.69, 1.95, 1.14 mV
     - 2.21, 2.59, 1.53 mV
     - ``signoff sim signoff/goda.toml ladder --corner C`` at each corner, with ``--schematic``
   * - tap recovery 0.3 ns after a kick on T8 (ladder.recovery_lsb)
     - tt, ss, ff
     - 0.0092, 0.0090, 0.0094 LSB
     - 0.0095, 0.0093, 0.0098 LSB
     - the same runs

The ladder_resistance row allows 2 kOhm to 4 kOhm, so the ff corner (bcs resistors, 105 C) has 6 % margin
at the lower edge. Note that the extraction holds capacitance only, so the resistance is that of the
PCells.

The tap routes carry no DC current, so their unequal lengths do not move the tap voltages. They add
wiring capacitance to the MIM of each tap, and the routes are mirror images about tap 8, so T(k) and
T(16 - k) see the same load. The extraction of ``make pex`` gives 7.9 fF to VSS on T8, rising to 27.4 fF on
T1 and T15, and at most 3.1 fF between neighbouring taps, beside the 150 fF of each MIM.

Slice
-----

The slice is 40 um wide (``PITCH``) and 51.65 um high, so 15 slices span 600 um. The preamplifier
sits at the bottom edge, where the ladder taps arrive, and the latches at the top edge, towards the
coder. The regions, from the bottom edge up, are:

.. list-table::
   :header-rows: 1

   * - Height (um)
     - Contents
   * - 0.1 to 8.02
     - tail well on VDDH under ThickGateOx: ntap row, tail M3 (14 fingers of 5 um by 2 um) with its
       gate bar
   * - 8.27 to 9.85
     - well filter rppd (0.5 um by 2 times 29 um) laid along x over the substrate, heads at the left
   * - 10.1 to 19.3
     - pair well on the well net under ThickGateOx (x = 8.36 to 31.64): input pair row (fingers of
       4.5 um by 0.5 um), ntap row
   * - 20.2 to 31.2
     - ptap strip, then the five rppd of the loads (32 um by 1 um) laid along x
   * - 33.6 to 36.5
     - StrongARM input pair in its own NWell on the latch tail, with its ntap
   * - 40.1 to 43.0
     - NWell on VDD: tail switch, cross-coupled PMOS, output inverter PMOS, SR latch PMOS
   * - 43.0 to 47.3
     - Metal2 routing channel of the latch
   * - 47.65 to 50.65
     - NMOS row of the StrongARM and SR latch, VSS rail on Metal1 with the ptap strip under it

The StrongARM is mirror-symmetric about x = 29.5 um and the SR latch stands to its left. The MIM of the
well filter (36 um by 18.5 um) lies over the latch rows, from y = 32.5 um to 51 um, with its Metal5
plate on VSS. The shared lines run on Metal4 across the whole pitch, so neighbouring slices join by
abutment. Vertical runs are on Metal3. The second VSS line is strapped to the first on Metal3 at
x = 1 um.

The Metal4 line at y = 18.3 um to 19.2 um carries the well net. It lies 1.15 um above the VH line and
not beside it (failure note "Hold node above its budget with the drawn slices"), and it stops 1 um short
of each cell edge, because every slice has a well net of its own. It is joined to the ntap row of the
pair well, to the well head of the rppd by a Metal3 riser at x = 4.72 um and to the MIM's top plate by a
TopMetal1 strap at x = 3.18 um. The VDDH head of the rppd drops on Metal2 at x = 4.72 um to the lower
ntap row. The MIM's Metal5 plate reaches the upper VSS line through Via4 on a tab at each cell edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Position in the slice (um)
   * - TAP
     - Metal3, 0.4 wide
     - x = 20.0 at the bottom edge
   * - C
     - Metal3, 0.3 wide
     - x = 16.945 at the top edge
   * - CB
     - Metal3, 0.3 wide
     - x = 22.255 at the top edge
   * - VDDH
     - Metal4
     - y = 0.8 to 1.8
   * - VB
     - Metal4
     - y = 8.1 to 8.7
   * - VH
     - Metal4
     - y = 16.45 to 17.15
   * - VSS
     - Metal4
     - y = 26.0 to 27.0 and 49.75 to 50.75
   * - VDD
     - Metal4
     - y = 39.7 to 41.5
   * - LATB
     - Metal4
     - y = 43.5 to 46.05
   * - outn, outp
     - Metal3
     - x = 34.8 and 35.6, labelled at y = 20.0 for probing

Matching
~~~~~~~~

Each input device (36 um by 0.5 um, ng=8) is split into two halves of four fingers, placed as
dummy, M1, M2, M2, M1, dummy in one row centred on the slice, so both devices share one centroid.
The dummies are single 4.5 um fingers of the same length with gate, source, drain and well on the
well net, and LVS drops them. The length of 0.5 um was chosen against the kit's per-device length
error, within the hold node budget (failure note "Slice offset on the merged netlist"). The drains of each device collect on one Metal2 track that runs the whole row. The pair wells are fed
from VDDH through the rppd and held to VSS by the MIM, so that they follow neither a VDDH step nor the
tail node (failure notes "Held value moved by a VDDH step" and "Preamplifier pair wells on the common
source").

The loads are laid out as dummy, R1, dummy, R2, dummy, with every resistor in the same direction
and its VSS end on the left. Both ends of each dummy resistor are on VSS.

The StrongARM nodes lp and ln each run beside one LATB track over the same length, because a clock
track beside only one of them gave the slice a systematic offset of several millivolts (failure note
"Slice offset from the latch clock beside one latch node").

Wells and substrate ties
~~~~~~~~~~~~~~~~~~~~~~~~

The tail well on VDDH and the pair well lie 2.08 um apart, and the pair well, the NWell on the latch
tail and the NWell on VDD are apart by 14.3 um and 3.6 um, all beyond the 1.8 um that the kit asks
between wells on different nets (NW.b1). The pair wells of neighbouring slices are 16.7 um apart. The
pair well is tied only through the rppd, at about 33 kOhm, and its ntap row lies within 7 um of every
P+ area in it. The only N+ diffusion outside a well is in the NMOS row of the latch, and the ptap strip
under its VSS rail lies within 2.2 um of all of it. The ptap strip under the loads ties the substrate
under the resistors. The kit's latch-up rules (LU.a to LU.d1, among them LU.b, every part of an N+ area
within 20 um of a substrate tie) report no error on either cell.

Two-slice cell
--------------

``slice_pair`` holds two slice instances at x = 0 and x = 40 um (80 um by 51.65 um). The Metal4
lines join at the shared edge, and each slice keeps its own TAP, C and CB. It is the cell for DRC, LVS
and the latch-up check, and ``design/slice_pair.spice`` includes the hand-written slice, which
includes the leaf netlists, so no device of a leaf is written twice.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Position (um)
   * - TAP1, TAP2
     - Metal3
     - x = 20.0 and 60.0 at the bottom edge
   * - C1, CB1, C2, CB2
     - Metal3
     - x = 16.945, 22.255, 56.945 and 62.255 at the top edge
   * - VH, VB, LATB, VDDH, VDD, VSS
     - Metal4
     - as in the slice, across both slices

Bias
----

The bias is 102.1 um wide and 32.1 um high, 3279 um2 (cell coordinates x = -12.0 to 90.1 um, y = -7.5 to
24.6 um).
The hv devices stand in two rows under one ThickGateOx region, and the VB filter MIM (cap_cmim, 26 um
by 26 um, about 1 pF) fills the right end. The lv inverter that drives the PD level shifter stands at the
left end, 5.5 um from the thick oxide, and every port but VB leaves at the left edge.

.. list-table::
   :header-rows: 1

   * - Region (um)
     - Contents
   * - y = -7.5 to 5.6
     - NWell on VDDH: ntap row under the VDDH rail, six Metal2 drain tracks, and the hv PMOS row with its
       diffusion from y = 0: dummy, M1 (IBIAS diode), M2, dummy, M5 (VB diode), M6, M14, M10, M11
   * - y = 6.2 to 11.0
     - channel of seven Metal2 gate tracks, which both rows reach on Metal1
   * - y = 11.6 to 20.9
     - hv NMOS row with its gates facing down: dummy, M3, M4, dummy, M7, M12, M13, then four Metal2 drain
       tracks and the ptap row under the VSS rail
   * - x = -11.0 to -5.2
     - lv inverter: M8 in its own NWell on VDD with an ntap, M9 beside its own ptap
   * - x = 54.5 to 60.5
     - six Metal3 columns that join the tracks of one net across the rows
   * - x = 63.5 to 90.1
     - VB filter MIM with its bottom plate (Metal5) on VB and its top plate (TopMetal1) taken down to the
       VDDH rail through a via stack below it

The mirror pairs stand side by side in one orientation. M1 (10 um by 2 um, two fingers) and M2 (9.8 um by
2 um, two fingers) share one row with a one-finger dummy of the same length outside each, and M3 (4 um by
4 um) and M4 (16 um by 4 um, four fingers) likewise. The dummies have gate, source and drain on their rail
(VDDH or VSS), and LVS drops them. The drawn instances keep the ng of the schematic, so the junction areas of
the schematic and the extraction agree.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Position (um)
   * - IBIAS
     - Metal2 track
     - left edge, y = 6.2
   * - PD
     - Metal2 track
     - left edge, y = 10.2
   * - VDD
     - Metal1
     - left edge, y = 0.5
   * - VDDH
     - Metal1 rail
     - left edge, y = -6.3
   * - VSS
     - Metal1 rail
     - left edge, y = 20.4
   * - VB
     - Metal5, bottom plate of the MIM
     - right edge, y = 11.0

The row of ``signoff/bias.toml`` holds one 70u/2u replica tail on VB, drain at 1.5 V, to 70 uA within 10 %
at IBIAS 10 uA. Its testbench (``benches/bias_cell.sp``) also prints the current of the bias itself with
PD low, and the current with PD high less the pin's own current.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - replica tail current (tail_ua), row 63 uA to 77 uA
     - 70.00 uA
     - 69.53 uA
     - 70.44 uA
   * - VB (vb_v)
     - 2.280 V
     - 1.897 V
     - 2.678 V
   * - bias current from VDDH with PD low, tail excluded (bias_ua)
     - 59.7 uA
     - 59.5 uA
     - 59.9 uA
   * - current with PD high, pin current excluded (pd_ua)
     - 0.33 nA
     - 0.30 nA
     - 0.89 nA

These are from ``signoff run signoff/bias.toml`` on the merged extraction, which holds 132.8 fF of
wiring capacitance (``bias.wiring_fF``). The largest wiring loads are 16.2 fF from VB to VDDH, 14.3 fF from
VB to VSS and 17.1 fF from the mirror gate to VSS, beside the 1 pF of the MIM. The schematic carried an
estimated 30 fF on VB, which the drawn cell no longer has.

Front end
---------

The front end holds the sample-and-hold and the level shifter in one cell of 60.08 um by 33.46 um
(2010 um2), drawn by ``layout/front_end.py`` and described above the two leaf schematics by
``design/front_end.spice``. Every device in it is an hv device, so the whole interior lies under one
ThickGateOx shape, and a ring of substrate ties (ptap1, 1 um wide, on VSS) encloses it at the cell edge.
The regions, from the bottom edge up, are:

.. list-table::
   :header-rows: 1

   * - Height (um)
     - Contents
   * - 0 to 1.0
     - guard ring
   * - 1.85 to 2.35
     - VIN line on Metal3 from the left edge to the sample-and-hold
   * - 2.9 to 3.7
     - VSS rail on Metal1 over a ptap strip, joined to the ring at both ends
   * - 4.6 to 10.6
     - NMOS row: the ten level-shifter NMOS, then the sample-and-hold, then the hold MIM
   * - 12.4 to 19.6
     - channel of ten Metal3 tracks at a 0.8 um pitch, one a net
   * - 22.4 to 28.4
     - PMOS row in one NWell on VDDH
   * - 29.6 to 30.6
     - VDDH rail on Metal1 over the ntap row
   * - 32.4 to 33.4
     - guard ring

Each transistor is its own PCell instance, with its poly gate bar on the channel side run out to a
contact left of the device. NMOS terminals rise to their tracks on Metal2 and PMOS terminals drop to
theirs on Metal4, so the two rows never share a via layer in the channel. Sources on VSS and VDDH reach
their rails on Metal1 on the far side of each row.

The switch (two fingers of 6 um, VH on the middle strip) stands between its two dummies, the VIN dummy
on its left and the VH dummy on its right. Both dummies lie 1.8 um from the switch diffusion and are
centred on the switch's centre line, so each sees the same neighbours and gate routing. VIN collects the
outer strips on a Metal2 bar near the bottom of the fingers, and VH the inner ones on Metal4 near their
top. The hold MIM (cap_cmim, 9.8 um square) has its top plate on VH through a via stack and a
TopMetal1 strap beside it, and its Metal5 plate on VSS, tied down to the guard ring. VH leaves at the
right edge on Metal4, at the height where the MIM joins it, and no clock track runs beside it. The
extraction gives VH 6.8 fF of wiring, 5.5 fF of it to VSS, 0.25 fF to TRKH and 0.24 fF to TRKHB.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place (um)
   * - VIN
     - Metal3
     - left edge, y = 2.1
   * - VH
     - Metal4, 0.6 wide
     - right edge, y = 9.6
   * - TRK, TRKB, TRKH, TRKHB
     - Metal3 tracks
     - left edge, y = 12.4, 13.2, 14.0 and 14.8
   * - VDDH
     - Metal3
     - left edge, y = 30.1
   * - VSS
     - Metal1 of the guard ring
     - left edge

The level shifter has no device on VDD, so the front end has no VDD port. The VH line of the slice lies
at y = 16.8 um, so the macro must join the two with a short jog on Metal4.

Coder strip
-----------

The coder strip holds the 15 boundary gates, gate k under slice k at the slice pitch, and the 15 word
lines from the gates to the ROM at the left end of the row. It is drawn by ``layout/coder_strip.py`` and
described by the hand-written ``design/coder_strip.spice`` above the boundary_gate leaf.
``design/coder.spice`` holds the strip and the ROM, so the word lines keep their names (``xcoder.wl1`` to
``xcoder.wl15``). C and CB enter at the top edge of the strip where they leave the slice (x = 16.945 um
and 22.255 um in each pitch), so the slice row, mirrored about the x axis, abuts the strip from above
with the ladder beyond it. The ROM is placed left of x = 0, where the word lines leave.

The strip is 16 um high over its 600 um of gates. The regions, from the bottom edge up, are:

.. list-table::
   :header-rows: 1

   * - Height (um)
     - Contents
   * - 0.3 to 1.3
     - ptap strip under the VSS rail on Metal1
   * - 2.0 to 3.0
     - NMOS row: the three 0.9 um devices of the NAND3 stack (A, B, CN from left to right) and the inverter
       NMOS
   * - 3.25 to 4.55
     - gate columns on Metal1, each joining an NMOS and a PMOS gate, with the input vias at y = 3.9
   * - 4.8 to 5.8
     - PMOS row in one NWell on VDD: the three 0.8 um pull-ups and the inverter PMOS
   * - 6.6 to 7.6
     - ntap strip under the VDD rail on Metal1
   * - 8.6 and 9.4
     - Metal2 tracks of CB and C between neighbouring gates
   * - 1.1 to 15.1
     - the 15 word lines on Metal4 at a 1 um pitch over the gates, WL1 on top

Gate k takes C(k) on input B straight down on Metal3, C(k-1) on input A from the C track and CB(k+1) on
input CN from the CB track. Each C runs right on its track from the place where it enters to input A of
the next gate, and each CB left to input CN of the gate before, so every track segment spans less than
one pitch and none overlaps the next. Input A of gate 1 and input CN of gate 15 are taken from the VDD
rail. CB1 has no load, so it is no port of the strip. The ntap strip runs the full pitch, because the
buried layer that the PDK draws around it may leave no gap between two gates (NBL.b).

The output of gate k rises on Metal3 at x = 20.86 um in its pitch to track k and runs left on Metal4. Track
k lies 1 um below track k - 1, and every line of a gate further left has ended before gate k, so no riser
crosses a line. Left of x = 0 each line except WL8 jogs on Metal3 from the 1 um pitch of the tracks to the
1.8 um pitch of the ROM rows, the outer lines first (WL1 and WL15 at x = -1.0 um, WL7 and WL9 at
x = -5.8 um), and leaves at the left edge (x = -7.4 um).

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place (um)
   * - C1 to C15
     - Metal3, 0.3 wide
     - top edge (y = 16), x = 16.945 + 40 (k - 1)
   * - CB2 to CB15
     - Metal3, 0.3 wide
     - top edge (y = 16), x = 22.255 + 40 (k - 1)
   * - WL1 to WL15
     - Metal4, 0.3 wide
     - left edge (x = -7.4), y = 8.1 + 1.8 (8 - k)
   * - VDD
     - Metal1 rail
     - left edge, y = 7.1
   * - VSS
     - Metal1 rail
     - left edge, y = 0.8

Every gate has the same inverter (2u/2u, two fingers of 1 um), sized for WL14 and WL15, the longest lines,
because all 15 gates are one leaf. A shorter line therefore switches sooner. The inverter keeps the 1:1
ratio of the schematic, whose low threshold lets the old row fall before the new one rises. The word lines
lie 0.7 um apart on Metal4, well above the substrate, so most of their capacitance is to the neighbouring
lines, which move the other way when the code steps by one. The extraction of ``make pex`` gives each line
(merged netlist, wiring capacitors only, the run of the line including its jog at the left end):

.. list-table::
   :header-rows: 1

   * - Line
     - Length (um)
     - Wiring (fF)
     - Of it to other word lines (fF)
   * - WL1
     - 34
     - 5.8
     - 2.7
   * - WL2
     - 73
     - 11.3
     - 7.6
   * - WL3
     - 112
     - 17.2
     - 13.2
   * - WL4
     - 152
     - 23.1
     - 18.8
   * - WL5
     - 191
     - 29.2
     - 24.4
   * - WL6
     - 230
     - 35.7
     - 30.0
   * - WL7
     - 269
     - 43.0
     - 35.6
   * - WL8
     - 308
     - 48.4
     - 41.2
   * - WL9
     - 349
     - 54.5
     - 46.9
   * - WL10
     - 390
     - 60.3
     - 52.6
   * - WL11
     - 431
     - 66.2
     - 58.3
   * - WL12
     - 472
     - 72.2
     - 64.1
   * - WL13
     - 512
     - 77.0
     - 69.9
   * - WL14
     - 553
     - 82.4
     - 75.2
   * - WL15
     - 594
     - 63.4
     - 39.0

WL15 lies on the bottom track with one neighbour, so it carries less than WL14. The riser of each line
adds 0.4 um to 12.6 um on Metal3. Each C and CB carries about 8 fF of wiring (C8 8.0 fF, CB9 8.1 fF) and
the nwl node of a gate 2.75 fF. The whole strip holds 618 fF of wiring (``coder_strip.wiring_fF``).

The row of ``signoff/coder_strip.toml`` takes the strip alone from code 14 to 15 and back
(``benches/coder_strip_cell.sp``), C15 and CB15 driven through 1 kOhm like an SR latch output, with the ROM
cells of rows 14 and 15 on their lines. It holds the fall of WL14 or WL15 at the left edge, after the
input at VDD/2, to 0.3 ns, the time within which the schematic asks a row to drop after a late CB at ss.
The rise is slower by design and is printed beside it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - word line fall, WL14 or WL15 (wl_fall_ns), row at most 0.3 ns
     - 0.187 ns
     - 0.283 ns
     - 0.137 ns
   * - word line rise, WL14 or WL15 (wl_rise_ns)
     - 0.355 ns
     - 0.543 ns
     - 0.254 ns

These are from ``signoff run signoff/coder_strip.toml``, which simulates Magic's netlist of the strip.

ROM
---

The ROM is drawn by ``layout/rom.py`` in one cell of 30.5 um by 41 um (1250 um2, cell coordinates x = -4.0
to 26.5 um). Rows run along x, one bit line a column, and the word lines enter at the right edge at the
1.8 um pitch at which the strip delivers them. B0 to B3 and EVAL leave at the left edge, towards goda_logic
and clock_gen. Row k stores k, so it has a cell on bit line j where bit j of k is set, 32 cells in all.

.. list-table::
   :header-rows: 1

   * - Height (um)
     - Contents
   * - 0.0 to 1.0
     - ptap strip under the lower VSS rail
   * - 2.0 to 3.0
     - footer (4 um, four fingers), its gate run out to the left
   * - 3.5 to 30.25
     - array: rows 15 (bottom) to 1 (top) at a 1.8 um pitch, each a Metal1 foot rail under its cells (0.5 um
       NMOS) and its word line on Metal1 over them; bit lines on Metal2 at x = 0.15 + 6.5 j
   * - 30.8 to 31.8
     - ptap strip under the upper VSS rail
   * - 32.4 to 32.9
     - output inverter NMOS of each bit line
   * - 33.3 to 34.7
     - gate contacts, the EVAL line on Metal3 at y = 34.0
   * - 35.1 to 36.1
     - PMOS row in one NWell on VDD: precharge, keeper and inverter PMOS of each bit line
   * - 36.8 to 37.8
     - ntap strip under the VDD rail
   * - 38.6 to 40.4
     - the output tracks B0 to B3 on Metal3, B0 lowest

The foot rails join at x = -1.0 um on a Metal1 spine that runs down to the footer. Each foot rail ends at
the last cell of its row, and each word line begins at the first, because the word line of a row runs
beside the foot rail of the row above. This took the foot node from 71.5 fF to 48.0 fF of wiring. EVAL
reaches the precharge gates along its Metal3 line and the footer through a Metal3 spine at x = -2.2 um.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place (um)
   * - WL1 to WL15
     - Metal4
     - right edge (x = 26.5), y = 4.9 + 1.8 (15 - k)
   * - EVAL
     - Metal3
     - left edge, y = 34.0
   * - B0 to B3
     - Metal3
     - left edge, y = 38.6, 39.2, 39.8 and 40.4
   * - VDD
     - Metal1 rail
     - left edge, y = 37.3
   * - VSS
     - Metal1 rail
     - left edge, y = 0.5

The 0.15 um keeper is placed by its measured contact heads (strips at 0.15 um and 1.09 um from its
origin), since the PDK draws wider heads on so narrow a device than the shared Device helper assumes. The
extraction gives 110 fF of wiring in all (``rom.wiring_fF``): 6.2 fF to 6.4 fF on each bit line, 3.4 fF to
7.7 fF on each output, 7.6 fF on EVAL and 48 fF on the foot node. The schematic carried estimated loads
of 15 fF a bit line, 10 fF an output, 10 fF on EVAL and 20 fF on the foot node, which the drawn leaf no
longer has.

The rows of ``signoff/rom.toml`` read rows 15, 5 and 10 and then no row, one evaluation window each, with
the ROM alone (``benches/rom_cell.sp``), the word lines driven through 1 kOhm.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - EVAL rise to B at VDD/2, slowest bit (discharge_ns), row at most 1.0 ns
     - 0.189 ns
     - 0.311 ns
     - 0.138 ns
   * - wrong bits (wrong_bits), row 0
     - 0
     - 0
     - 0

These are from ``signoff run signoff/rom.toml`` on Magic's netlist.

A footer for each bit line was tried on the schematic ROM with its estimated loads, in a scratch copy whose
generator took the footer as a variable, with ``signoff sim signoff/goda.toml coder --corner ss --at
temp=105`` and the testbench as it was before the neighbour codes. The slowest discharge was 0.491 ns with
one 4 um footer, 0.436 ns with four of 2 um, 0.435 ns with one of 8 um and 0.408 ns with four of 4 um. Split
footers gain nothing at the same total width, and a wider footer adds its gate to EVAL, which clock_gen
drives, so the ROM keeps one footer of 4 um. The clock_gen testbench loads EVAL with the ROM and now
simulates its merged extraction: eval_rise_gap at ff, -40 C moved from 0.347 ns on the schematic ROM to
0.343 ns (``signoff sim signoff/goda.toml clock_gen --corner ff --at temp=-40``, against the 0.3 ns row).

Coder on the drawn cells
~~~~~~~~~~~~~~~~~~~~~~~~

The coder testbench (``benches/coder.sp``, written by ``benches/gen_coder.py``) simulates the merged
extractions of the strip and the ROM. Beside the 16 clean codes, the single bubbles and the late C8
decision it reads codes 5, 10, 11 and 13, whose ones and zeros alternate, each entered from the code below
and from the code above, so that the word line on the next track falls as its own rises.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, 105 C
   * - wrong codes (coder_codes)
     - 0
     - 0
     - 0
     - 0
   * - vectors with more than one row (coder_rows)
     - 0
     - 0
     - 0
     - 0
   * - B other than 7 or 8 after the late C8 (coder_late_c8)
     - 0
     - 0
     - 0
     - 0
   * - slowest discharge (coder_discharge), row at most 1.0 ns
     - 0.192 ns
     - 0.441 ns
     - 0.137 ns
     - 0.435 ns

These are from ``signoff sim signoff/goda.toml coder --corner tt,ss,ff`` and ``signoff sim
signoff/goda.toml coder --corner ss --at temp=105``. The slowest discharge at every corner is that of the
late C8 vector, where WL8 still rises as EVAL rises. The other vectors discharge within 0.30 ns at ss.
Before the foot rails were shortened the same runs gave 0.210, 0.469, 0.145 and 0.464 ns, and the
schematic with its estimated loads 0.500 ns at ss (the testbench before the neighbour codes were added).

The model's block runs and whole-converter transients list the strip and the ROM as drawn cells, and
``signoff sim signoff/goda.toml model --corner tt`` on them gave a model agreement of 0.021 LSB (row at
most 0.15 LSB) in 617 s of CPU.

One run of the coder testbench took 19.8 s of ngspice CPU at ss on the merged strip and ROM (47 vectors),
against 12.7 s on the schematic with its estimated loads and the 31 vectors before. One converter run at ss
took 375.5 s with the merged strip and ROM and 390.1 s with the schematic boundary gates and ROM, the other
cells extracted in both. Each figure is that of the ngspice process, sampled by ``tools/cputime.py`` in the
folder that ``signoff sim`` wrote.

Merged netlist
--------------

The kit draws the length and width errors of a MOS device once for each device instance, unscaled by
its area, while Magic lists every finger as a device of its own. ``layout/merge_fingers.py`` therefore
merges the parallel fingers of each drawn PCell instance back into one device, with w summed, ng set to
the number of fingers, l kept, and the junction areas and perimeters of each side summed. Every other
line of the extraction is kept, its wiring capacitors among them. Each device of Magic's ``.ext`` file
(``build/signoff/CELL.extract.CELL/cells/CELL/flat.ext``) is placed in the PCell instance of the GDS
whose gate (GatPoly), resistor body (PolyRes) or MIM plate holds its coordinates, each kind by its own
layer only, because the MIM of the slice lies over latch transistors. It is matched to its line in
Magic's netlist by kind, nodes and size. Resistors and MIM capacitors follow the same rule. Magic gives a
bent resistor one length across its bends, and sign-off b bends of l, so the bent rppd of the slice
(l = 29 um, b = 1) is compared by its length of 2 l plus 2 w and ps across the bend (59.18 um).
The script fails on a device that lies in no instance or in two, on fingers of one instance that are
not parallel, on a device that it cannot match, and on a missing or unreadable input.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices extracted
     - Devices merged
   * - slice
     - 65
     - 37 (two per input device, one tail, one of each other drawn instance)
   * - ladder
     - 33
     - 33, since every segment and MIM is one instance
   * - bias
     - 31
     - 19, one for each drawn instance, the four dummies among them
   * - front_end
     - 25
     - 22 (the switch and the two 10 um input devices of the level shifter have two fingers)
   * - coder_strip
     - 150
     - 120 (the inverter PMOS and NMOS of each gate have two fingers)
   * - rom
     - 52
     - 49 (the footer has four fingers)

Sign-off takes the merged netlists only if they match the schematic and hold at least half of the
wiring capacitance that Magic finds, which they do in full. The merged netlist changes the mismatch
draws, not the circuit. On the adopted slice the offset sigma over the 30 samples of slice_offset at ss
is:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Mid tap, -40 C and 105 C
     - Tap 1
     - Tap 15
   * - merged, each drawn instance one device
     - 2.48, 3.00 mV
     - 2.48, 2.80 mV
     - 2.82, 3.40 mV
   * - Magic's, each finger one device
     - 3.01, 3.31 mV
     - 1.92, 2.16 mV
     - 2.32, 2.57 mV

Both rows are from ``signoff sim -j 1 signoff/goda.toml slice_offset --corner ss --samples 30``, the
second on a copy of the configuration without the ``extracted`` key. At taps 1 and 15 the per-finger
figures are lower, because eight fingers average eight length draws where the drawn layout has two PCell
instances. At the mid tap one per-finger sample lies at -9.1 mV at -40 C (sample 30) and raises its
sigma above the merged one. The rows of the specification and of the plan judge the merged figures.

Hold node
---------

``benches/hold_node.sp`` measures the small-signal capacitance of VH at 10 MHz with the drawn front end
in hold and the 15 drawn slices on the drawn ladder, at five levels of VH from 0.1 V to 1.0 V. Its
configuration ``benches/hold_node.toml`` lists the three corners and lies outside ``signoff/``, so CI
does not run it. The hold node must stay within 0.6 pF to 0.75 pF, for the track time constant and the
pedestal. The hold MIM was trimmed for the drawn wiring. With the 8.8 um MIM of the schematic the drawn
front end gave 0.587 pF to 0.706 pF, because its 6.8 fF of VH wiring replaces the 30 fF wire estimate of
the schematic. With the 9.8 um MIM the hold node spans:

.. list-table::
   :header-rows: 1

   * - Corner
     - Least
     - Greatest
   * - tt
     - 0.614 pF
     - 0.716 pF
   * - ss
     - 0.627 pF
     - 0.730 pF
   * - ff
     - 0.603 pF
     - 0.708 pF

These are from ``signoff sim -j 2 benches/hold_node.toml hold_node --corner tt,ss,ff`` (merged extracted
front end, bias, slices and ladder). At each corner the capacitance is
highest with VH between 0.55 V and 0.775 V, about 0.1 pF above its value at 0.1 V, because the load
of each pair on VH changes with its state. The least value, at ff and 0.1 V, lies 3 fF above the
0.6 pF floor. The extracted VH wiring is 10.85 fF in each slice, of which 5.92 fF lie on the well net,
which the MIM holds at AC ground, and none on VDDH.

Results
-------

``signoff run signoff/ladder.toml``, ``signoff run signoff/slice.toml``, ``signoff run
signoff/slice_pair.toml``, ``signoff run signoff/bias.toml``, ``signoff run signoff/front_end.toml``,
``signoff run signoff/coder_strip.toml`` and ``signoff run signoff/rom.toml`` each end in SIGNOFF PASS, with
no DRC violation in the kit's KLayout decks and an LVS match from Magic and netgen. The drawn areas are
33582 um2 for the ladder, 2066 um2 for the slice, 4132 um2 for the two-slice cell, 3279 um2 for the bias,
2010 um2 for the front end, 15559 um2 for the coder strip and 1250 um2 for the ROM, so the ladder, 15
slices, the bias, the front end, the strip and the ROM take about 86700 um2 before the clock and the
output logic are placed. The figure of the strip is its bounding box, which the word lines widen to
25.5 um at the left end. Its gates and lines take 600 um by 16 um, and the fan-out 7.4 um by 25.5 um
beside the ROM. Every simulated figure below is from the extracted layout,
merged as above, with the schematic figure of the same testbench beside it where one was recorded. The
runs of ``signoff/slice.toml``, ``signoff/slice_pair.toml``, ``signoff/bias.toml`` and
``signoff/front_end.toml`` simulate Magic's netlist, since those configurations have no ``extracted``
key. The resistance, step error and kick recovery of the ladder are given under Ladder, and the figures
of the bias under Bias.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Extracted
     - Schematic
     - Run
   * - decision at 10 mV after a full-scale sample, slice alone
     - tt, ss, ff
     - 0.58, 1.00, 0.40 ns
     -
     - ``signoff run signoff/slice.toml``
   * - decisions of two slices on taps 7 and 8
     - tt, ss, ff
     - 0.50, 0.87, 0.35 ns, no error
     -
     - ``signoff run signoff/slice_pair.toml``
   * - decision_time at 2 mV
     - tt, ss, ff
     - 0.68, 1.26, 0.48 ns
     - 0.50, 0.94, 0.35 ns
     - ``signoff sim signoff/goda.toml slice_decision --corner tt,ss,ff``, with ``--schematic``
   * - slice offset sigma at the mid tap, 30 samples
     - ss, -40 C and 105 C
     - 2.48, 3.00 mV
     - 2.97, 3.53 mV
     - ``signoff sim -j 1 signoff/goda.toml slice_offset --corner ss --samples 30``, with
       ``--schematic``
   * - slice offset sigma at taps 1 and 15
     - ss, -40 C and 105 C
     - 2.48, 2.80 mV and 2.82, 3.40 mV
     - 3.51, 3.97 mV and 2.52, 3.11 mV
     - the same runs
   * - hold node over VH and the corners
     - tt, ss, ff
     - 0.603 to 0.730 pF
     -
     - ``signoff sim benches/hold_node.toml hold_node --corner tt,ss,ff``
   * - shifter delay, front end alone
     - tt, ss, ff
     - 0.265, 0.354, 0.231 ns
     -
     - ``signoff run signoff/front_end.toml``
   * - shifter delay and skew
     - tt, ss, ff
     - 0.265, 0.355, 0.232 ns and 23.5, 16.5, 18.1 ps
     - 0.222, 0.300, 0.194 ns and 28.1, 31.6, 21.0 ps
     - ``signoff sim signoff/goda.toml level_shifter --corner tt,ss,ff``, with ``--schematic``
   * - shifter delay at 105 C, VDDH 3.0 V and 3.6 V
     - ss
     - 0.439, 0.456 ns
     - 0.371, 0.393 ns
     - the same runs
   * - rclk_delay, RCLK after TRKH falls
     - ss
     - 0.290 ns
     -
     - ``signoff sim signoff/goda.toml clock_gen --corner tt,ss,ff``
   * - pd_wake_latency
     - ss
     - 18.03 ns
     -
     - ``signoff sim signoff/goda.toml pd_toggle --corner tt,ss,ff``
   * - settling, pedestal and VDDH step of the held value
     - ss
     - 0.64, 3.21, 2.50 mV
     - 1.06, 0.25, 2.17 mV
     - ``signoff sim signoff/goda.toml track_hold_drawn --corner ss``, and ``track_hold`` for the schematic
   * - the same at ff, -40 C
     - ff, -40 C
     - 0.35, 6.50, 3.16 mV
     - 0.51, 1.51, 2.73 mV
     - the same with ``--corner ff --at temp=-40``
   * - settling and pedestal at 250 MS/s (4 ns period)
     - ss
     - 1.01, 2.77 mV
     - 1.67, 0.35 mV
     - scratch copies of both testbenches with a 4 ns clock, the held value read 1.8 ns after each hold instant
   * - converter, 62 conversions
     - ss
     - no wrong code, b_setup margin 0.887 ns
     -
     - ``signoff sim signoff/goda.toml converter --corner ss``
   * - converter, 62 conversions, with the extracted coder strip and ROM
     - ss
     - no wrong code, b_hold margin 1.482 ns, b_setup margin 1.033 ns
     - no wrong code, 1.643 ns and 0.825 ns
     - ``signoff sim signoff/goda.toml converter --corner ss``, the schematic figures from the same command
       with the schematic boundary gates and ROM, the other cells extracted
   * - converter_fast at 250 MS/s, 17 mid-code levels, with the extracted coder strip and ROM
     - ss, 105 C
     - no wrong code, b_setup margin 0.302 ns
     - no code registered
     - ``signoff sim signoff/goda.toml converter_fast --corner ss --at temp=105``, the schematic figure
       from the failure note "Wrong codes at 250 MS/s and ss, 105 C"
   * - dnl and inl, nominal devices, extracted ladder and slices
     - tt
     - 1.0e-6 and 3.9e-6 LSB
     - 1.0e-6 and 3.9e-6 LSB
     - ``signoff sim signoff/goda.toml transfer_dc --corner tt``

The leaf schematics carry no wire loads, so the decisions on the schematic are faster than on the
extraction, whose latch nodes and outputs carry their drawn wiring. The schematic has one device a side,
which draws the length error once, and the merged extraction two instances a side. Their offset sigmas
differ by up to 1.2 mV, the schematic higher at the mid tap and tap 1 and lower at tap 15. The schematic
gives 3.53 mV at the mid tap at 105 C, above the 3.5 mV of the slice_sigma row, which judges the merged
extraction.

The hold rows of the specification stay judged by ``benches/track_hold.sp`` on the schematic front end,
driven through 50 ohm into 15 schematic preamplifiers, with the wire loads of 10 fF on TRKH and TRKHB
and 30 fF on VH in the deck. ``benches/track_hold_drawn.sp`` runs the same stimulus on the extracted
front end and 15 extracted slices, whose latches load LATB, for the project rows hold_settling_drawn,
hold_pedestal_drawn and hold_supply_step_drawn. On the drawn core the held value lies 3 mV to 6 mV below
the input, within the 10 mV row, while the schematic keeps within 1.6 mV. The same testbench at ss with
the schematic front end in place of its extraction (ngspice run by hand in a copy of the run folder)
gave a pedestal of 1.13 mV, so about 2 mV of it comes from the drawn front end. Its TRKH and TRKHB carry
about 16 fF of wiring each against the 10 fF of the estimate, but the share of each cause was not
separated. At ff, -40 C the drawn
pedestal is above the 5 mV that the edge budget of the plan allows for it. The VH dummy was trimmed on
the schematic (failure note "Hold pedestal with half-width dummies"), so a trim for the drawn core
would move the schematic rows. The VDDH step row is met on both front ends, with the filtered pair wells
of the slice (failure note "Held value moved by a VDDH step").

The shifter skew on the extracted front end set three device sizes (failure note "Level shifter delay
at ss, 105 C", section Drawn front end). rclk_delay keeps 10 ps below its 0.3 ns ceiling at ss, since
the extracted wiring of TRKH slows the end of its fall, which the hv-gate inverter of clock_gen reads.

slice_offset holds three slices on one bias, at taps 1, 8 and 15, each behind the resistance of the
ladder at its tap and bisected in the same transients. It prints offset_mv for the mid tap, which the
offset row reads, and offset_tap1_mv and offset_tap15_mv for the ends, which the rows offset_tap1 and
offset_tap15 hold to the same 5 mV. A run at ss takes 5.0 s of ngspice CPU at -40 C and 4.3 s at
105 C on the merged slices, the mean of the 30 samples, against 4.2 s and 3.9 s before the well filter
was drawn.

transfer_dc instantiates the 15 slices with LATB held high and probes ``xsK.outp`` and ``xsK.outn``.
One ngspice run of it at tt takes 35.5 s of CPU time on the merged slices, against 27.6 s before the
well filter was drawn, within the 1 min budget of the plan. The slice_cell and slice_pair_cell
testbenches take 2.8 s and 4.2 s at tt on Magic's netlist (``signoff sim signoff/slice.toml slice_cell
--corner tt`` and the same for slice_pair). Each CPU time is that of the ngspice process of one run,
sampled by ``tools/cputime.py`` in the folder that ``signoff sim`` wrote.

Rule script
-----------

``layout/layout_rules.py`` measures two rules of the kit on the drawn GDS, in addition to the kit's DRC
deck: LU.b (every part of an N+ area outside an NWell lies within 20 um of a substrate tie) and the
wide-line spacing rules (0.22 um beside Metal1 wider than 0.3 um and 0.24 um beside Metal2 to Metal5
wider than 0.39 um over a parallel run above 1 um, 0.6 um where width and run both pass 10 um, and
5 um on TopMetal2 wider than 5 um over a run above 50 um). It prints the worst tie distance and the
worst spacing margin with the place of each. Note that the kit's DRC deck checks the wide-line rules
with shielding, so it reports nothing between two separate lines, and only the rule script measures
them. The layout_rules testbench runs the script on the ladder, the two-slice cell, the bias, the front
end, the coder strip and the ROM, and the project rows latchup_ties (at most 20 um) and wide_spacing (at least 0 um) judge its
figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Place
   * - worst N+ to tie distance (lub_um)
     - 14.3 um
     - middle of the ROM array (row 8, between bit lines 1 and 2), whose ties lie under the footer and
       over row 1; 7.9 um at the lower edge of the hv NMOS row of the bias, 6.9 um at the top of the NMOS
       row of the front end, 2.2 um in slice_pair, 1.7 um in the coder strip, and the ladder has no N+
       area
   * - worst wide-line margin (spacing_margin_um)
     - 0.01 um
     - Mn.e on Metal2 in the latch channel of slice_pair; 0.05 um in the bias (M1.e beside the VSS line of
       the PD inverter), 0.36 um in the ROM and 0.91 um in the coder strip (M1.e beside a rail), 1.61 um
       (M1.e) in the front end

Both figures are from ``signoff sim signoff/goda.toml layout_rules`` on the GDS that ``make layout``
wrote, and the figures of single cells from ``python3 layout/layout_rules.py`` on the GDS of that cell in
``build/layout``.

Planted faults
--------------

``substrate_ties`` leaves out the ptap strip under the VSS rail of the latch, a slip that keeps the
Metal1 rail and so still matches in LVS. Both slices of the pair lose the strip, because they are one
cell, and the nearest remaining ties are the strip under the loads. On the patched GDS the rule script
gives a worst tie distance of 28.15 um (``signoff sim signoff/goda.toml layout_rules`` in a patched copy
built with ``make layout``, which reads the bias, the front end, the coder strip and the ROM as well), so
row latchup_ties fails.

``ladder_segment`` lengthens R9, between T8 and T9, to 3.45 um (1.5 times the 2.3 um of the others) in
the schematic generator, in its generated schematic and in the layout script alike. Its build (``make
netlist layout pex``) remakes the netlists, the GDS and the merged netlists, so the testbenches simulate
the patched ladder, and LVS still matches (``signoff run signoff/ladder.toml``). In a patched copy built
that way, ``signoff sim signoff/goda.toml transfer_dc --corner tt`` gave a dnl of 0.403 LSB against the
0.35 LSB row, and ``signoff sim -j 2 signoff/goda.toml yield --corner ss --samples 2`` gave a mean error
of 41.3 % on that segment, a largest absolute DNL of 0.67 LSB to 0.68 LSB and a yield of 88.4 % in both
samples, so the dnl and yield rows fail (merged extracted ladder and slices).

``dummy_drive`` connects the gates of both sample-and-hold dummies to TRKH in place of TRKHB, in the
schematic and in the layout script alike, so LVS still matches and the dummies add their channel charge
at the hold instant instead of taking it back. Its build (``make netlist layout pex``) remakes the
schematic netlist and the merged extraction of the front end. In a patched copy built that way, the
merged netlist differs from the clean one in the gates of the two dummies (X4 and X12) and in the wiring
capacitance that their gate routes move from TRKHB to TRKH (TRKH to VSS rises from 4.18 fF to 6.16 fF,
TRKHB to VSS falls from 4.84 fF to 2.68 fF), found by diffing the two files
``build/merged/front_end.spice``, and ``signoff run signoff/front_end.toml --only lvs`` passed. There
``signoff sim signoff/goda.toml track_hold --corner ss`` gave a pedestal of 85.0 mV against the 10 mV row,
so hold_pedestal fails (schematic front end).

``coder_gate8`` ties input A of boundary gate 8 to VDD in place of C7, in ``design/coder_strip.spice``
and in the layout script alike, where the gate takes its A from the VDD rail as gate 1 does. A bubble at
C7 then selects rows 6 and 8 together. Its build (``make netlist layout pex``) remakes the GDS and the
merged extraction of the strip. In a patched copy built that way, the merged netlist
``build/merged/coder_strip.spice`` differs from the clean one in the gates of the two A devices of gate 8
(X14 and X58 on VDD in place of C7) and in the wiring capacitance of C7, whose track now ends short of the
drop into gate 8, which belongs to VDD (C7 to C8 falls from 0.22 fF to 0.013 fF), found by diffing the two
files, and ``signoff run
signoff/coder_strip.toml --only lvs,drc`` passed. There ``signoff sim signoff/goda.toml coder --corner
tt,ss,ff`` gave one wrong code and one vector with two rows at every corner, so coder_codes fails
(merged extracted strip and ROM).
