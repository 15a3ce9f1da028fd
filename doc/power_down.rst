Power-down and start-up
=======================

The PD pin (VDD domain, active high) stops the converter's clocks and turns off the preamplifier tails.
clock_gen synchronises PD to CLK with kit flip-flops and gates CLK in its first stages, ahead of the level
shifter, so the internal clocks stop and restart only at a CLK rise, the start of a track phase. The
synchronised signal PDS turns off the bias and clears VALID in goda_logic. After RST_N rises, and after
the clocks restart, goda_logic holds VALID low for ``SETTLE_CONVERSIONS`` captures, so that VALID rises
only once VB has recovered. IBIAS must be applied no later than RST_N rises.

With PD high the blocks hold these states:

.. list-table::
   :header-rows: 1

   * - Block
     - With PD high
   * - clock_gen
     - TRK and TRKH low (switch open), RCLK and DCLK low, LATB high, EVAL low
   * - bias
     - VB at VDDH and its sink off, so the tails carry no current. The IBIAS diode keeps its current
   * - slices
     - preamplifier outputs at VSS through their loads, StrongARMs reset, SR latches holding
   * - coder
     - ROM precharged, footer off
   * - goda_logic
     - VALID low, and the start-up count held at zero
   * - ladder
     - unchanged, so it draws about 0.3 mW from the references

With PD low every block works as before. The whole converter at ss, -40 C reads all 62 codes of its
testbench right, with 1.58 ns of hold and 0.88 ns of setup of B at the register (``signoff sim
signoff/goda.toml converter --corner ss``, extracted ladder and slices). The ports of the two changed cells
are:

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
   * - clock_gen
     - CLK PD TRKH TRK TRKB RCLK LATB EVAL DCLK PDS VDD VSS
   * - bias
     - IBIAS VB PD VDD VDDH VSS (PD takes PDS)

Clock generator
---------------

The two first stages of clock_gen, which drive TRKB and, through one more inverter, TRK, are NAND gates of
CLK and the clock enable ``en``. ``en`` comes from a latch that is transparent while CLK is low, so it can
change only while both NAND outputs are held high by CLK, and a stop or a restart always takes effect at
the next CLK rise. The TRKH-to-RCLK path gains no stage.

The synchroniser is built from kit cells:

.. list-table::
   :header-rows: 1

   * - Cell
     - Kit cell
     - Input
     - Output
   * - xsync1
     - sg13g2_dfrbp_1 on CLK
     - PD
     - pd_meta
   * - xsync2
     - sg13g2_dfrbp_1 on CLK
     - pd_meta
     - PDS, pds_n
   * - xenable
     - sg13g2_dllrq_1, transparent while CLK is low
     - pds_n
     - en
   * - xstop
     - sg13g2_dfrbp_1 on CLK
     - PDS
     - stopped, stopped_n
   * - xrelease
     - sg13g2_dllrq_1, transparent while CLK is low
     - stopped
     - stopped_held
   * - xrun
     - sg13g2_nor2_1
     - stopped, stopped_held
     - run_rclk

In the stopped state the readback of TRKH would drive RCLK high and LATB low, as in every hold phase, so
RCLK and EVAL are forced. ``run_rclk`` drives an NMOS at the foot of the first RCLK stage and a PMOS beside
it, which hold RCLK low, and with it DCLK low and LATB high. ``stopped_n`` does the same in the third EVAL
delay stage and holds EVAL low. The sequence is:

.. list-table::
   :header-rows: 1

   * - Edge
     - Stop
     - Restart
   * - CLK rise k
     - xsync1 takes PD
     - xsync1 takes PD low
   * - CLK rise k+1
     - PDS rises
     - PDS falls
   * - CLK fall after k+1
     - en falls. The RCLK rise of this hold phase is the last capture, and it sees PDS high
     - en rises
   * - CLK rise k+2
     - no track phase. stopped rises, RCLK falls, LATB rises, EVAL is held low
     - the track phase starts. stopped falls and releases EVAL, which rises at once, since LATB is high
   * - CLK fall after k+2
     - stopped_held rises
     - stopped_held falls and releases RCLK before the readback sees the hold instant. The RCLK rise that
       follows is the first capture, and it sees PDS low

Each force is released at an instant that gives no short pulse. Releasing RCLK at the restarting CLK rise,
while TRKH is still low, would give an RCLK pulse before the track phase. Releasing EVAL at the first hold
instant after the restart would give a short EVAL pulse, because LATB falls soon after and EVAL falls 0.3 ns
behind it. At the restarting edge EVAL instead rises about 1.4 ns earlier than in other periods, while the
SR latches still hold the last code, and its first pulse is the longest of the run.

PDS changes a clock-to-output delay after a CLK rise, about 2 ns away from every RCLK rise, so goda_logic
always captures a steady PDS. From PD falling to the first capture the synchroniser takes at most 3.5
periods (one until xsync1 takes PD, one to PDS, one until the clock restarts and half a period to the hold
instant), and RCLK and VALID follow within 1 ns. At 200 MS/s that is 18.5 ns, the bound of the
pd_wake_latency row.

The series devices cost the RCLK rise a few picoseconds (failure note "RCLK delay with the power-down
stack"), which wider foot devices and a readback pull-up of 0.32u instead of 0.3u made up. The clock_gen
rows, before the power-down and with it, with PD tied low through a source:

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - With power-down
     - Row
   * - rclk_ns
     - ss
     - 0.2905 ns
     - 0.2813 ns
     - 0.2 ns to 0.3 ns
   * - latb_gap_ns
     - tt, ss, ff
     - 0.2156, 0.3415, 0.1564 ns
     - 0.2097, 0.3315, 0.1528 ns
     - at least 0.1 ns
   * - eval_rise_gap_ns
     - tt, ss, ff
     - 0.5180, 0.6246, 0.4815 ns
     - 0.5173, 0.6240, 0.4805 ns
     - at least 0.3 ns
   * - eval_rise_gap_ns
     - ff, -40 C
     - 0.3470 ns
     - 0.3468 ns
     - at least 0.3 ns
   * - eval_fall_gap_ns
     - tt, ss, ff
     - 0.6305, 0.7651, 0.5740 ns
     - 0.6394, 0.7763, 0.5820 ns
     - at least 0.3 ns

These are from ``signoff sim signoff/goda.toml clock_gen --corner tt,ss,ff`` and ``--corner ff --at
temp=-40``, on the schematic, and the Before column from the same runs of the design without
power-down. The RCLK rise also gained from the smaller output logic, whose count now needs seven bits
instead of ten.

Bias
----

The IBIAS diode M1 now drives only gates. Its current is copied by M2 into an NMOS mirror, which sinks
four times the IBIAS current (40 uA) from VB, and VB has a diode of its own, M5 (40u/2u), four times the
IBIAS diode. Each 70u/2u tail is 1.75 times M5, so the tail current is that of the former bias, and the 1 pF
MIM to VDDH still holds VB against the tail kickback. With four times the current VB slews and settles four
times faster than on the 10 uA that once pulled it down. M2 is 2 % narrower than M1, because M2 and the
NMOS sink sit at higher drain voltages than the diodes that they copy. VB at tt is 0.3 mV from that of the
former bias, and the preamplifier common mode is within 0.8 % of its former value at every corner and
temperature of the preamp testbench.

For PD, an lv inverter and an hv cross-coupled level shifter turn PDS into a VDDH-level signal, which
switches on a PMOS from VDDH to VB and an NMOS that pulls the mirror gate to VSS. The IBIAS diode keeps its
current in power-down, so the IBIAS pin voltage does not move and the mirror restarts at once.

The bias draws 59.8 uA from VDDH at tt against 10 uA before, 0.16 mW more (operating point of the bias
alone at tt, schematic). With IBIAS applied and PD high it draws 19.9 uA, which goes to the IBIAS diode and
the grounded mirror.

VB recovery and the start-up count
----------------------------------

The recovery testbench (``benches/recovery.sp``) holds the bias and the 15 slices, which sign-off replaces
by their extraction, with their inputs balanced at 0.55 V and LATB held high. IBIAS rises from 0 to 10 uA
in 10 ns, with VB starting at VDDH, and 3 us later PD is high for 0.5 us with IBIAS applied. The recovery is
the time after the IBIAS step, or after PD falls, until the preamplifier common mode of slices 1, 8 and 15
stays within 1 % of its value just before the power-down. ``tools/recovery.py`` measures it and runs
``benches/settle_count.sv`` in Icarus on the RTL, which counts the captures of goda_logic at 250 MS/s from
RST_N rising, from PDS falling, and from a reset pulse inside the count, until VALID is high.

.. list-table::
   :header-rows: 1

   * - Corner
     - After the IBIAS step
     - After PD falls
     - Count margin at 250 MS/s
   * - tt
     - 0.346 us
     - 0.334 us
     - 0.074 us
   * - ss, -40 C
     - 0.335 us
     - 0.323 us
     - 0.085 us
   * - ss, 105 C
     - 0.386 us
     - 0.374 us
     - 0.034 us
   * - ff
     - 0.362 us
     - 0.350 us
     - 0.058 us

The figures are from ``signoff sim signoff/goda.toml recovery`` at each corner (``--corner ss --at temp=105``
for the hot row), with the schematic bias and the extracted slices. The former bias, which had no PD
input, took 1.64 us after the IBIAS step at ss, -40 C in the same testbench. VB now recovers slowest
hot, where the larger overdrive of the VB diode lengthens its settling, and the plan's slowest corner,
ss at -40 C, is the fastest of the four. The settle_count rows therefore run at the three corners and at
ss, 105 C.

``SETTLE_CONVERSIONS`` is 106. The first capture may follow the event at once, so 105 captures of 4 ns
(0.42 us) must cover the recovery. They are sized from the 0.335 us at ss, -40 C with a margin of 25 %. The
recovery at ss grows by 15 % from -40 C to 105 C, which the sizing corner does not see, and the remaining
10 % covers what the testbench leaves out, such as slower IBIAS edges and the mismatch of the mirror that
sets the 40 uA. The count margin is the time of 105 captures less the longer of the two recoveries. Icarus
gives 106 captures from RST_N rising, from PDS falling and after a reset pulse inside the count alike.

The wake-up, from PD falling until VALID rises at 200 MS/s, is 3.5 periods of the synchroniser, 105 more
captures and 1 ns, 0.54 us against the 2 us budget of the wake_up row. The start-up with IBIAS applied as
RST_N rises takes 105 periods after the first capture, 0.53 us at 200 MS/s.

Power-down testbenches
----------------------

``benches/pd_toggle.sp`` is the clock_gen testbench with its real loads (15 StrongARM latches, the ROM,
goda_logic and 50 fF on DCLK) and PD moving. Its first edges come 1.125 periods apart, so they fall on eight
phases of CLK, and each pulse of PD stops the clocks for a period or two. Then PD is high for five periods
and falls 0.25 ns after a CLK rise, which the synchroniser takes one period late. ``tools/pd_toggle.py``
measures the shortest RCLK high, LATB low and EVAL high pulse over the run against the last one before PD
first moves, the clock_gen outputs in the middle of the long stop, the latency from the last PD fall to the
first RCLK rise and the shortest time between a PDS edge and an RCLK rise.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Row
   * - shortest over nominal RCLK high
     - 0.9997
     - 0.9990
     - 0.9999
     - at least 0.8
   * - shortest over nominal LATB low
     - 0.9997
     - 0.9990
     - 0.9996
     - at least 0.8
   * - shortest over nominal EVAL high
     - 0.9986
     - 0.9955
     - 0.9998
     - at least 0.8
   * - outputs in the wrong state while stopped
     - 0
     - 0
     - 0
     - 0
   * - PD falling to the first RCLK rise
     - 17.83 ns
     - 18.10 ns
     - 17.72 ns
     - at most 18.5 ns
   * - PDS edge to RCLK rise, shortest
     - 2.16 ns
     - 2.01 ns
     - 2.21 ns
     - at least 0.5 ns

The nominal widths are 2.55 ns to 2.60 ns. A pulse at 80 % of its nominal width still holds the 1.0 ns
decision of the latches and the 1.0 ns discharge of the ROM at 250 MS/s. The figures are from ``signoff sim
signoff/goda.toml pd_toggle --corner tt,ss,ff``, on the schematic.

``benches/standby.sp`` runs the whole converter from ``design/goda.spice`` with a rig of its own: six
conversions, PD high with CLK running, IBIAS and both references ramped to zero from 60 ns to 70 ns, and CLK
held low after 20 periods. The standby current is the mean of the VDD and VDDH currents from 200 ns to 300
ns, and the current with CLK running is the mean from 80 ns to 100 ns, with PD high.

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK stopped
     - CLK running, PD high
     - Row
   * - tt
     - 0.158 uA
     - 14.9 uA
     - at most 1 uA
   * - ff, 105 C
     - 2.42 uA
     - 19.4 uA
     - at most 20 uA

The figures are from ``signoff sim signoff/goda.toml standby --corner tt`` and ``--corner ff``, with the
extracted ladder and slices.

Start-up run
------------

``make startup`` runs ``benches/startup.sp`` through ``benches/startup.toml`` at ss, -40 C: the whole
converter, with the extracted ladder and slices, from IBIAS switched on as RST_N rises until about 20
conversions after VALID rises, 126 conversions in all. The input visits the 16 mid-code levels in full-scale
steps, one level a conversion. ``tools/startup.py`` prints when VALID rises after RST_N and how long after
a DCLK rise, the captures until then, and the wrong codes among the conversions read once VALID is high,
with the time of the first of them. The startup_codes row asks for none. CI never runs it, and its figures
go to ``build/startup/sim.log``.

``make startup`` in a scratch copy with ``SETTLE_CONVERSIONS`` at 8 and the stop time cut to 28 periods
took 219 s of CPU at ss. VALID rose 38 ns after RST_N, long before VB had recovered, and 7 of the 21 codes
read after it were wrong, so the run and its row work.

The full run, ``make startup`` on the design with ``SETTLE_CONVERSIONS`` at 106 (ss, -40 C, merged
extracted ladder and slices, schematic front end, bias, clock_gen and output logic), took 13 minutes of
wall time on one ngspice thread. VALID rose 0.528 us after RST_N, at the 106th capture and 0.20 ns after
its DCLK rise, and all 21 codes read once VALID was high were right (``wrong_after_valid = 0``).

Planted faults
--------------

``pd_unsynchronised`` feeds PD straight to the clock enable and to the forces of RCLK and EVAL. The
shortest LATB low pulse then falls to 0.18, 0.22 and 0.17 of its nominal width at tt, ss and ff, and the
pd_latb_runt row fails (``signoff sim signoff/goda.toml pd_toggle --corner tt,ss,ff`` on the patched copy,
schematic). The RCLK and EVAL pulses fall as far.

``settle_cold`` sizes the count from the recovery at ss, -40 C alone, without the margin, to 85 captures.
At ss, 105 C the count margin is then -0.050 us and the settle_count_hot row fails (``signoff sim
signoff/goda.toml recovery --corner ss --at temp=105`` on the patched copy). A count sized at tt with the
same 25 % margin gives 110 captures, more than the count sized at ss, -40 C, and passes at every corner,
since VB recovers a little slower at tt than at ss, -40 C.

CPU time
--------

.. list-table::
   :header-rows: 1

   * - Testbench
     - Corner
     - User CPU
   * - recovery
     - ss
     - 45 s
   * - pd_toggle
     - ss
     - 117 s
   * - standby
     - tt
     - 220 s
   * - clock_gen
     - ss
     - 52 s
