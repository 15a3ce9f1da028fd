Layout
======

The drawn cells are placed by one KLayout script, ``layout/draw.py``, from the PDK's PCells (library
SG13_dev) at explicit coordinates. ``make layout`` writes ``build/layout/slice.gds`` and
``build/layout/slice_pair.gds``, and ``make pex`` extracts their capacitance with ``signoff extract``
into ``build/extracted``. Every testbench that includes ``design/slice.spice`` simulates the
extracted slice for all 15 slices, because ``benches/benches.toml`` lists the slice with its layout
and ``parasitics = "c"``. The preamplifier, StrongARM and SR latch stay listed as schematic cells for
their own testbenches, which now carry the estimated wire loads that the leaf schematics held before.

Slice
-----

The slice is 40 um wide (``PITCH``) and 51.65 um high, so 15 slices span 600 um. The preamplifier
sits at the bottom edge, where the ladder taps arrive, and the latches at the top edge, towards the
coder. The regions, from the bottom edge up, are:

.. list-table::
   :header-rows: 1

   * - Height (um)
     - Contents
   * - 0.1 to 19.3
     - preamplifier in one NWell on VDDH under ThickGateOx: ntap row, tail M3 (14 fingers of
       5 um by 2 um), input pair row, ntap row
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

The StrongARM is mirror-symmetric about x = 29.5 um and the SR latch stands to its left. The shared
lines run on Metal4 across the whole pitch, so neighbouring slices join by abutment. Vertical runs
are on Metal3. The second VDDH and VSS lines are strapped to the first ones on Metal3 at x = 1 um.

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
     - y = 0.8 to 1.8 and 17.6 to 18.6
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

Each input device (40 um by 0.4 um, ng=8) is split into two halves of four fingers, placed as
dummy, M1, M2, M2, M1, dummy in one row centred on the slice, so both devices share one centroid.
The dummies are single 5 um fingers with gate, source, drain and well on VDDH, and LVS drops them.
The drains of each device collect on one Metal2 track that runs the whole row. The pair wells stay on
VDDH, as the failure note "Preamplifier pair wells on the common source" explains.

The loads are laid out as dummy, R1, dummy, R2, dummy, with every resistor in the same direction
and its VSS end on the left. Both ends of each dummy resistor are on VSS.

The StrongARM nodes lp and ln each run beside one LATB track over the same length, because a clock
track beside only one of them gave the slice a systematic offset of several millivolts (failure note
"Slice offset from the latch clock beside one latch node").

Wells and substrate ties
~~~~~~~~~~~~~~~~~~~~~~~~

The NWells on VDDH, on the latch tail and on VDD are apart by 14.3 um and 3.6 um, beyond the 1.8 um
that the kit asks between wells on different nets. The only N+ diffusion outside a well is in the NMOS
row of the latch, and the ptap strip under its VSS rail lies within 2.2 um of all of it. The ptap
strip under the loads ties the substrate under the resistors. The kit deck's LU.b rule (every part of
an N+ area within 20 um of a substrate tie) is clean on both cells.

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

Results
-------

``signoff run signoff/slice.toml`` and ``signoff run signoff/slice_pair.toml`` both end in SIGNOFF
PASS, with no DRC violation in the kit's KLayout decks and an LVS match from Magic and netgen. The
drawn areas are 2066 um2 for the slice and 4132 um2 for the two-slice cell. Every simulated figure
below is from the extracted layout, with the schematic figure of the same testbench beside it where one
was recorded.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Extracted
     - Schematic
     - Run
   * - decision at 10 mV after a full-scale sample, slice alone
     - tt, ss, ff
     - 0.56, 0.96, 0.39 ns
     -
     - ``signoff run signoff/slice.toml``
   * - decisions of two slices on taps 7 and 8
     - tt, ss, ff
     - 0.48, 0.83, 0.33 ns, no error
     -
     - ``signoff run signoff/slice_pair.toml``
   * - decision_time at 2 mV
     - tt
     - 0.66 ns
     - 0.56 ns
     - ``signoff sim signoff/goda.toml slice_decision --corner tt``
   * - decision_time at 2 mV
     - ss, ff
     - 1.23, 0.46 ns
     - 1.07, 0.39 ns
     - ``signoff sim signoff/goda.toml slice_decision --corner ss,ff``
   * - slice offset sigma, 30 samples
     - ss, -40 C and 105 C
     - 2.50, 2.69 mV
     - 3.89, 3.98 mV
     - ``signoff sim -j 2 signoff/goda.toml slice_offset --corner ss --samples 30``
   * - dnl and inl, nominal devices
     - tt
     - below 1e-5 LSB
     - below 1e-5 LSB
     - ``signoff sim signoff/goda.toml transfer_dc --corner tt``

The decisions are slower than on the schematic because the extracted wiring of the latch nodes and
outputs is larger than the estimated loads. The offset sigma is lower, mostly because the extraction
lists every finger as a device of its own. The PDK draws its width and length mismatch (2 nm to 4 nm) once
for each device, so the eight fingers of an input device average eight draws where the schematic
draws one. A schematic of the slice with both input pairs written out finger by finger gave 2.94 mV
in slice_offset over 30 samples at ss, -40 C, run through a configuration that lists it as the slice.

transfer_dc now instantiates the 15 slices with LATB held high and probes ``xsK.outp`` and
``xsK.outn``. One ngspice run of it at tt takes 115 s of CPU time on the extracted slices, against
50 s on the slice schematics and 16 s for the preamplifier and StrongARM alone, so it exceeds the 1 min
budget of the plan. The slice_cell and slice_pair_cell testbenches take 7.3 s and 10.2 s at tt. Each
CPU time is the user time of ngspice in the run folder that ``signoff sim`` wrote.
