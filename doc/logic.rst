Output logic
============

goda_logic (``rtl/goda_logic.sv``) registers the code B of the ROM on every rising edge of RCLK and holds
VALID low until a start-up count of captures has passed. The count covers the recovery of VB, which slews
for about a microsecond after IBIAS is applied or the bias wakes up (GODA architecture, Start-up and
power-down). RST_N is an asynchronous, active-low reset that clears D, VALID and the count at once. PDS is
the power-down PD after the synchroniser of clock_gen, and a capture that sees it high clears VALID and
the count. VALID rises at the SETTLE_CONVERSIONS-th capture after RST_N rises or after the clocks restart,
counting only captures that see PDS low. Because RCLK captures the code of the previous sample, D holds a
complete conversion from the first capture after reset on, whatever VALID says.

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
   * - PDS
     - in
     - synchronised power-down, steady at every RCLK rise, high at the last capture before the clocks stop
       and low at the first after they restart
   * - B[3:0]
     - in
     - code from the ROM bit lines
   * - D[3:0]
     - out
     - registered code, straight binary
   * - VALID
     - out
     - high from the SETTLE_CONVERSIONS-th capture with PDS low after reset or restart

.. list-table::
   :header-rows: 1

   * - Register
     - Reset
     - Next value at RCLK, PDS low
     - Next value at RCLK, PDS high
   * - D[3:0]
     - 0
     - B
     - B
   * - count
     - 0
     - count + 1 while VALID is low
     - 0
   * - VALID
     - 0
     - count = SETTLE_CONVERSIONS - 1, then held
     - 0

SETTLE_CONVERSIONS is a parameter of the RTL, sized from the VB recovery at 250 MS/s and ss, -40 C. The
count is $clog2(SETTLE_CONVERSIONS) bits wide. Every testbench below takes the count from the RTL, so a
new value needs no change to them.

Synthesis
---------

``make netlist`` synthesises the RTL with Yosys (read_slang) onto the PDK's standard cells, mapped with
the typical Liberty (1.2 V, 25 C). With SETTLE_CONVERSIONS at 109 the result is 12 ``sg13g2_dfrbpq_1``
flip-flops (D, VALID and a 7-bit count) and 27 gates, 826 um2 in all (Yosys ``stat`` with the same Liberty
on ``build/netlist/goda_logic.v``). ``rtl/gen_spice.py`` writes the
gate netlist as ``build/netlist/goda_logic.spice``, a ``.subckt goda_logic`` with the ports RCLK RST_N PDS
B0 to B3 D0 to D3 VALID VDD VSS, whose instances list their nets in the port order of each cell's
subcircuit in the PDK's SPICE. Yosys also writes the gate-level Verilog (``build/netlist/goda_logic.v``)
for the reset test.

The top level ``design/goda.spice`` and the clock_gen testbench instantiate goda_logic. In the top level
PDS comes from the synchroniser in clock_gen. It is listed as a cell in ``benches/benches.toml``, so sign-off reads its
netlist and takes the kit cells under it from the PDK. Every transistor run of the converter therefore
simulates the synthesised cells. This netlist has no clock tree and no port buffers, which the flow adds.

Timing of B and PDS
-------------------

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

PDS leaves the synchroniser shortly after a CLK rise, while RCLK rises after the following CLK fall and
the hold delay. At 250 MS/s it therefore moves at least 1.1 ns after an RCLK rise (2.0 ns less the
0.556 ns hold delay of the model parameters at ss and the 0.3 ns upper bound of the rclk_delay row). The
next RCLK rise follows that CLK rise by at least 2.32 ns (the 0.324 ns hold delay at ff), and with up to
0.5 ns allowed for the synchroniser's flip-flop and its wiring PDS settles at least 1.8 ns before it. The
0.5 ns is an allowance, not a measurement, because the synchroniser is not simulated yet.

Verification
------------

The ``logic`` testbench (``rtl/logic.py``) first elaborates the RTL in Icarus to read SETTLE_CONVERSIONS,
then runs three Icarus simulations and fails when any of them cannot be compiled or run, or does not
print its figures. It prints ``failures``, the sum over all three (row ``logic_bench``), and
``unknown_outputs``, the sum of both reset runs (row ``logic_reset``), beside the figures of each run.

The reset test (``benches/logic_reset.sv``) drives goda_logic at 250 MHz from power-up, with every
register unknown, through an asserted reset with no clock, clocks in reset with B and PDS unknown, a
release between edges and a full count, a reset with clocks inside it, a short RST_N pulse inside the
count, a power-down with VALID high, a power-down inside the count seen by two captures, a reset asserted
and released while the clocks are stopped, and a release with PDS high. It counts every bit of D and
VALID that is X or Z after each capture, right after each change of RST_N or PDS and in each stopped
period, and checks at each of these points that D holds the B of the last capture and that VALID is high
exactly from the SETTLE_CONVERSIONS-th capture with PDS low. It runs on the RTL and on the gate-level
netlist with the PDK's Verilog cell models, whose timing checks Icarus skips, and takes the count from
the RTL through ``+settle=N``.

The self-checking testbench (``benches/logic_bench.sv``) drives the real-number model ``goda_model``,
which holds the RTL of goda_logic, with its ideal parameters and a 200 MHz clock. The input takes the
mid levels of all 16 codes, rising and then with full-scale steps, then 0.25 LSB on each side of every
transition after a far level on the other side, and one level beyond each reference, in turn for as many
conversions as the cases need. At every DCLK rise it checks, 1 ns later, that D holds the code of the
sample taken one hold instant before (from the second capture after a reset or restart) and that VALID
is high exactly from the SETTLE_CONVERSIONS-th capture that saw PDS low. D and VALID must be cleared
while RST_N is low, and may move only within 1 ns after DCLK rises or 0.3 ns before. The cases are a
reset with clocks inside it, a short RST_N pulse inside the count, PD raised 0.2 ns after a CLK rise with
VALID high, PD raised 0.1 ns before a CLK rise inside the count, a reset while the clocks are stopped,
and a 1 ns PD pulse across one CLK rise. The testbench follows the synchroniser from the model's
SYNC_PERIODS and checks in every hold phase that DCLK runs or stops as PDS of the period before says,
and that a stopped model holds TRKH low, LATB high, EVAL low and RCLK low.

.. list-table::
   :header-rows: 1

   * - Run
     - Checks
     - Failures
     - Unknown outputs
   * - reset test, RTL
     - 762
     - 0
     - 0
   * - reset test, gate netlist
     - 762
     - 0
     - 0
   * - self-checking testbench, model and RTL
     - 3113
     - 0
     -

These are from ``signoff sim signoff/goda.toml logic``, with SETTLE_CONVERSIONS at 109. VALID rose at
capture 109 after reset and after every restart
(``bench_valid_after_reset_captures`` and ``bench_valid_after_restart_captures``). The four simulations take about 1 s.

The planted fault ``tests/faults/valid_early.patch`` compares the count with SETTLE_CONVERSIONS - 2, so
VALID rises one capture early. With the patch applied in a copy of the project, ``signoff sim
signoff/goda.toml logic`` printed ``failures = 12`` with the count at 520: one at each of the six full counts of the
self-checking testbench, and six from the reset test on the RTL. The fault has no build step, so the gate
netlist keeps the unpatched count and its reset run passes.

Flow
----

``flow/run.sh`` runs the stock ORFS flow for ihp-sg13g2 from the RTL, with ``flow/config.mk`` and
``flow/constraint.sdc``, in ``build/flow``, and prints the routed violations and the worst setup and hold
slack from the flow's own metrics. These are the worst over both corners of the run: the slow library
(1.08 V, 125 C) and the fast one (1.32 V, -40 C), each with a 5 % derate, early and late. RCLK runs
at 250 MHz. The minimum input delay of B is the hold margin of the converter at ff, -40 C, 1.32 V and
3.6 V, and the maximum is the 4 ns period less the setup margin of converter_fast at ss. The input delays
of PDS are 1.1 ns and 2.2 ns, from the bounds above. RST_N is a false path, because its release bears no
relation to RCLK, and a release next to an edge can only delay VALID by one capture. D and VALID are
constrained to settle within the period, for the next DCLK rise.

The die is 100 um by 100 um with a 60 um core, because the platform's power grid needs a core at least
54 um wide (see ``doc/failures/flow_core_size.rst``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Before the count and PDS
     - Limit
   * - route_violations
     - 0
     - 0
     - 0
   * - setup_slack_ns
     - 0.383 ns
     - 0.339 ns
     - at least 0
   * - hold_slack_ns
     - 0.199 ns
     - 0.118 ns (started to VALID)
     - at least 0

These are from ``signoff sim signoff/goda.toml flow`` with SETTLE_CONVERSIONS at 109, whose flow took
68 s. With the count at 520, ``signoff sim signoff/goda.toml
flow`` gave 0.399 ns of setup slack on the path from B to D and 0.202 ns of hold slack from the count to
itself, both at the fast library, in 74 s of wall time and 63 s of CPU on one core.
