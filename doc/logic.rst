Output logic
============

goda_logic (``rtl/goda_logic.sv``) registers the code B of the ROM on the rising edge of RCLK and raises
VALID at the second capture after RST_N rises. RST_N is an asynchronous, active-low reset that clears D
and VALID at once. Because RCLK captures the code of the previous sample, the first capture after reset
already holds a complete conversion, and VALID marks the conversions from the next capture on.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - RCLK
     - in
     - register clock from clock_gen, 0.2 ns to 0.3 ns after the hold instant at ss
   * - RST_N
     - in
     - asynchronous reset, active low
   * - B[3:0]
     - in
     - code from the ROM bit lines
   * - D[3:0]
     - out
     - registered code, straight binary
   * - VALID
     - out
     - high from the second capture after RST_N rises

.. list-table::
   :header-rows: 1

   * - Register
     - Reset
     - Next value at RCLK
   * - D[3:0]
     - 0
     - B
   * - started
     - 0
     - 1
   * - VALID
     - 0
     - started

Synthesis
---------

``make netlist`` synthesises the RTL with Yosys (read_slang) onto the PDK's standard cells, mapped with
the typical Liberty (1.2 V, 25 C). The result is six ``sg13g2_dfrbpq_1`` flip-flops and one
``sg13g2_tiehi`` (301 um2). ``rtl/gen_spice.py`` writes the gate netlist as ``build/netlist/goda_logic.spice``,
a ``.subckt goda_logic`` whose instances list their nets in the port order of each cell's subcircuit in
the PDK's SPICE. Yosys also writes the gate-level Verilog (``build/netlist/goda_logic.v``) for the reset
test.

The top level ``design/goda.spice`` and the clock_gen testbench instantiate goda_logic. It is listed
as a cell in ``benches/benches.toml``, so sign-off reads its netlist and takes the kit cells under it
from the PDK. Every transistor run of the converter therefore simulates the synthesised cells (the run
folder's ``netlists`` holds ``goda_logic.schematic.spice`` and the kit's ``sg13g2_dfrbpq_1``). This netlist
has no clock tree and no port buffers, which the flow adds.

Timing of B
-----------

B is launched by the ROM, so its timing at the register is measured in the converter testbench from RCLK
at the goda_logic pin. The earliest move of B after RCLK is the hold margin (project row ``b_hold``), and
the latest move before RCLK gives the setup margin (rows ``b_setup`` at 200 MS/s and ``b_setup_fast`` at
250 MS/s). The flow's constraints take their input delays from these runs.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - B hold after RCLK
     - B setup before RCLK
     - Wrong codes
   * - ``signoff sim signoff/goda.toml converter --corner tt``
     - tt
     - 1.109 ns
     - 1.341 ns
     - 0 of 62
   * - ``signoff sim signoff/goda.toml converter_fast --corner ss``
     - ss, 250 MS/s
     - 1.549 ns
     - 0.396 ns
     - 0 of 17
   * - ``signoff sim benches/crossings.toml converter --corner ff_cold``
     - ff, -40 C, 1.32 V, 3.6 V
     - 0.740 ns
     - 1.737 ns
     - 0 of 62

Every figure in this table is from the extracted ladder and slices with the other blocks as schematics,
and goda_logic as its synthesised kit cells.

Verification
------------

The ``logic`` testbench (``tools/logic.py``) runs three Icarus simulations and fails when any of them
cannot be compiled or run, or does not print its figures.

The reset test (``benches/logic_reset.sv``) drives goda_logic from power-up, with every register
unknown, through an asserted reset with no clock, six clocks in reset with B first unknown and then
known, a release between edges, 20 captures, a second reset asserted and released between edges, and 20
more captures. It counts every bit of D and VALID that is X or Z at 52 points, after each clock and right
after each change of RST_N. It runs on the RTL and on the gate-level netlist with the PDK's Verilog cell
models, whose timing checks Icarus skips. ``unknown_outputs`` is the sum of both runs (row
``logic_reset``).

The self-checking testbench (``benches/logic_bench.sv``) drives the real-number model ``goda_model``,
which holds the RTL of goda_logic, with its ideal parameters. The input takes the mid levels of all 16
codes, rising and then with full-scale steps, then 0.25 LSB on each side of every transition after a far
level on the other side, and one level beyond each reference. A 200 MHz clock is applied. At every DCLK
rise it checks, 1 ns later, that D holds the code of the sample taken one hold instant before, and that
VALID is low at the first capture after reset and high from the second. D and VALID must be cleared
while RST_N is low, and may move only within 1 ns after DCLK rises or 0.3 ns before. A second reset
is asserted in mid-run. It prints ``failures`` (row ``logic_bench``) beside ``checks`` (232).

The planted fault ``tests/faults/valid_early.patch`` sets VALID at the first capture after reset. The
self-checking testbench then reports two failures, one after each reset.

Flow
----

``flow/run.sh`` runs the stock ORFS flow for ihp-sg13g2 from the RTL, with ``flow/config.mk`` and
``flow/constraint.sdc``, in ``build/flow``, and prints the routed violations and the worst setup and hold
slack from the flow's own metrics. These are the worst over both corners of the run: the slow library
(1.08 V, 125 C) and the fast one (1.32 V, -40 C), each with a 5 % derate, early and late. RCLK runs
at 250 MHz. The minimum input delay of B is the hold margin of the converter at ff, -40 C, 1.32 V and
3.6 V, and the maximum is the 4 ns period less the setup margin of converter_fast at ss. RST_N is a
false path, because its release bears no relation to RCLK, and a release next to an edge can only delay
VALID by one capture. D and VALID are constrained to settle within the period, for the next DCLK rise.

The die is 100 um by 100 um with a 60 um core, because the platform's power grid needs a core at least
54 um wide (see ``doc/failures/flow_core_size.rst``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - route_violations
     - 0
     - 0
   * - setup_slack_ns (slow, B to D)
     - 0.339 ns
     - at least 0
   * - hold_slack_ns (fast, started to VALID)
     - 0.118 ns
     - at least 0
   * - clock insertion delay
     - 0.10 ns fast, 0.25 ns slow
     -

These are from ``signoff sim signoff/goda.toml flow``, which took 73 s of wall time on one core.
