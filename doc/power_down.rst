Power-down and start-up
=======================

The PD pin (VDD domain, active high) stops the converter's clocks and turns off the preamplifier tails and
the bias mirror.
clock_gen synchronises PD to CLK with kit flip-flops and gates CLK in its first stages, ahead of the level
shifter, so the internal clocks stop and restart only at a CLK rise, the start of a track phase. The
synchronised signal PDS turns off the bias and clears VALID in goda_logic. After RST_N rises, and after
the clocks restart, goda_logic holds VALID low for ``SETTLE_CONVERSIONS`` captures, so that VALID rises
only once VB has recovered. IBIAS must be applied no later than RST_N rises. In standby it may stay
applied or be removed, but it must be back at its full value no later than PD falls (Power-down
testbenches).

With PD high the blocks hold these states:

.. list-table::
   :header-rows: 1

   * - Block
     - With PD high
   * - clock_gen
     - TRK and TRKH low (switch open), RCLK and DCLK low, LATB high, EVAL low
   * - bias
     - VB at VDDH, its sink off and the mirror branch open, so the tails carry no current. The IBIAS diode
       keeps the pin's own current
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
switches on a PMOS from VDDH to VB (M6), an NMOS that pulls the mirror gate to VSS (M7), and opens an hv
PMOS switch (M14, 2u/0.5u) between M2 and the NMOS mirror. The IBIAS diode keeps the pin's current in
power-down, so the IBIAS pin voltage does not move. With the switch open, M2 carries no current, and the
bias draws nothing from VDDH beyond the pin's own current (failure note "Standby current in the bias mirror
branch"). On waking, M2 charges the mirror gate through the closed switch before the sink starts, which
the recovery figures below include.

With PD low the bias draws 59.7 uA from VDDH at tt besides the tails, against 10 uA before the power-down
bias, 0.16 mW more. The replica tail of ``benches/bias_cell.sp`` carries 70.00 uA at tt, 69.53 uA at ss
and 70.44 uA at ff, and with PD high the bias draws 0.33 nA, 0.30 nA and 0.89 nA beyond the pin's current
(``signoff run signoff/bias.toml``, merged extracted bias). The drawn bias is described in the layout notes
(Layout, Bias). With the switch and the drawn bias the preamp testbench gives a gain of 3.30 at ss, -40 C,
2.71 at ss, 105 C and 2.32 at ff, against 3.31, 2.72 and 2.32 before, a common mode of 0.321 V at ss,
105 C and 0.267 V at ff, and time constants of 200 ps and 207 ps at ss, -40 C and 105 C (``signoff sim
signoff/goda.toml preamp --corner tt,ss,ff``, schematic preamplifier on the merged extracted bias).

VB recovery and the start-up count
----------------------------------

Two testbenches hold the bias and the 15 slices on the ladder, with VREFP and VREFN from the testbench,
and share their circuit and measurement in ``benches/recovery_rig.inc``. In both, LATB is clocked at
250 MHz through 50 ohm with 50 ps edges, low in the second half of each 4 ns period, and VH alternates
between 0.1 V and 1.0 V through 50 ohm, one level a period, moving 0.1 ns after LATB rises, so the tail
drains of all 15 preamplifiers move as they do while converting.

- ``benches/recovery.sp`` switches IBIAS from 0 to 10 uA in 10 ns at 10 ns, with VB starting at VDDH, and
  runs for 0.65 us with PD low.
- ``benches/wake.sp`` applies IBIAS from the start, so the operating point holds VB where it settles,
  clocks for 0.1 us, raises PD for 0.104 us with IBIAS applied and stops 0.556 us after PD falls. LATB is
  held high while PD is high, as clock_gen holds it.

The preamplifier common mode of slices 1, 8 and 15 is sampled 0.1 ns before each LATB fall, where the
latches take the preamplifier outputs and the kick of the last reset has died away. The samples with VH
high and those with VH low settle apart, because the common mode differs between the two levels. After the
IBIAS step each series settles against its last sample, and the recovery must end at least 0.1 us before
the run does. After PD falls each series settles against its last sample before PD rose. The recovery is
the time after the event until every series stays within 1 % of its final value, interpolated between
samples of the same series (8 ns apart). ``tools/recovery.py`` measures it and runs
``benches/settle_count.sv`` in Icarus on the RTL, which counts the captures of goda_logic at 250 MS/s from
RST_N rising, from PDS falling, and from a reset pulse inside the count, until VALID is high. Each testbench
holds the count against its own recovery.

.. list-table::
   :header-rows: 1

   * - Corner
     - After the IBIAS step
     - After PD falls
     - Count margin, IBIAS and PD
     - VB ripple
   * - tt
     - 0.353 us
     - 0.332 us
     - 0.075 us, 0.096 us
     - 6.9 mV
   * - ss, -40 C
     - 0.341 us
     - 0.324 us
     - 0.087 us, 0.104 us
     - 6.7 mV
   * - ss, 105 C
     - 0.395 us
     - 0.371 us
     - 0.033 us, 0.057 us
     - 6.6 mV
   * - ff
     - 0.371 us
     - 0.345 us
     - 0.057 us, 0.083 us
     - 7.3 mV

The figures are from ``signoff sim -j 4 signoff/goda.toml recovery --corner tt,ss,ff`` and the same for
``wake``, which also run ss at 105 C, on the merged extracted bias, slices and ladder, with
SETTLE_CONVERSIONS at 109. The VB ripple is the peak-to-peak VB over the last ten periods of the
recovery run. The IBIAS figures agree within 1 ns with those of the single testbench that ran both events
in one 1.3 us transient, and the PD figures lie 4 ns to 7 ns below its 0.338 us, 0.328 us, 0.378 us and
0.352 us, because that testbench settled VB for 0.64 us after its IBIAS step before PD rose, where the
wake testbench starts from the operating point and runs 0.1 us. The single testbench took about
7.5 minutes of CPU a corner and ran again in the settle faults, which made CI pass 30 minutes, so it was
split. The former testbench, with LATB held high and VH at 0.55 V, gave 0.335 us, 0.346 us, 0.386 us and
0.362 us at ss, -40 C, tt, ss, 105 C and ff on the schematic bias without the mirror switch.

``SETTLE_CONVERSIONS`` is 109. 107 captures of 4 ns (0.428 us) cover the recovery after the IBIAS step
at ss, -40 C (0.342 us in the single testbench) with a margin of 25 %, the rule by which the count has
always been sized. The recovery at ss grows by 16 % from -40 C to 105 C, which the sizing corner does
not see, and the rest of the margin covers what the testbench leaves out, such as slower IBIAS edges and
the mismatch of the mirror that sets the 40 uA. Icarus gives 109 captures from RST_N rising, from PDS
falling and after a reset pulse inside the count alike.

The wake-up, from PD falling until VALID rises at 200 MS/s, is 3.5 periods of the synchroniser, 108 more
captures and 1 ns, 0.559 us against the 2 us budget of the wake_up row.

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
conversions, PD high with CLK running, both references ramped to zero from 60 ns to 70 ns, and CLK held low
after 20 periods. IBIAS stays applied through the standby figure and is ramped to zero from 400 ns to 410
ns. The IBIAS pin's own current is measured by a 0 V source in series with the testbench's current sink and
taken off the sum of the VDD and VDDH currents. The standby current is the mean of that difference from 200
ns to 300 ns, the current with CLK running the mean from 80 ns to 100 ns with PD high, and the figure at
IBIAS zero the mean from 500 ns to 600 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK stopped, IBIAS applied
     - CLK stopped, IBIAS at zero
     - CLK running, PD high
     - Row
   * - tt
     - 0.128 uA
     - 0.063 uA
     - 14.5 uA
     - at most 1 uA
   * - ff, 105 C
     - 2.36 uA
     - 2.31 uA
     - 18.9 uA
     - at most 20 uA

The figures are from ``signoff sim signoff/goda.toml standby --corner tt`` and ``--corner ff``, with the
merged extracted bias, ladder and slices. The pin current was 10.0 uA in both runs. Before the mirror
switch, the rows were taken with IBIAS at zero (0.158 uA at tt and 2.42 uA at ff), and with IBIAS applied
the bias alone drew about 9.9 uA more.

IBIAS may stay applied in standby, or it may be removed while PD is high. It must be back at its full value
no later than PD falls, since the start-up count runs from the restart of the clocks.
``benches/ibias_return.sp`` is the recovery testbench with IBIAS ramped to zero 20 ns after PD rises, PD
held high for 1.1 us, and IBIAS back in full in the 10 ns before PD falls. At ss, 105 C VB recovered
0.382 us after PD fell, against 0.378 us with IBIAS kept, and both lie within the 0.396 us after an IBIAS
step that the count covers (``signoff sim benches/ibias_return.toml ibias_return --corner ss --at
temp=105``, merged extracted bias, slices and ladder). CI does not run this testbench.

Start-up runs
-------------

``make startup`` runs two testbenches of the whole converter through ``benches/startup.toml``, on the
merged extracted front end, bias, ladder and slices and the schematics of the other blocks. The input visits the 16
mid-code levels in full-scale steps, one level a conversion. ``tools/startup.py`` prints when VALID rises
after the event and how long after a DCLK rise, the captures until then, and the wrong codes among the
conversions read once VALID is high, with the time of the first of them. The startup_codes and wake_codes
rows ask for none. CI never runs them, and their figures go to ``build/startup/sim.log`` and
``build/startup/wake.log``.

.. list-table::
   :header-rows: 1

   * - Testbench
     - startup (``benches/startup.sp``)
     - startup_wake (``benches/startup_wake.sp``)
   * - Corner
     - ss, -40 C
     - ss, 105 C
   * - Rate
     - 200 MS/s
     - 250 MS/s
   * - Event
     - IBIAS switched on as RST_N rises
     - PD falls with IBIAS applied, after PD was high from the start of the run
   * - Conversions
     - 129
     - 140
   * - VALID after the event
     - 0.543 us, at the 109th capture, 0.20 ns after its DCLK rise
     - 0.447 us, at the 109th capture, 0.20 ns after its DCLK rise
   * - Codes read once VALID was high
     - 21
     - 24
   * - Wrong codes, first of them
     - none
     - 23, the first code judged (hold instant at 0.465 us)
   * - Wall time, one ngspice thread
     - 11.3 min
     - 9.3 min

The runs are ``signoff sim benches/startup.toml startup --corner ss`` and ``signoff sim
benches/startup.toml startup_wake --corner ss_hot``, which ``make startup`` makes side by side.

The wrong codes of the wake-up run come from the converter at 250 MS/s and ss, 105 C, not from the
recovery. Before the front end was drawn, the same run read 8 of 24 codes wrong (codes 15, 14, 13 and 11
read as 0 and code 7 as 1, in both passes of the 16 levels), and the converter_fast testbench without any
power-down read the same five codes wrong at ss, 105 C, with 0.145 ns of B setup margin against the
0.3 ns of the b_setup_fast row. With the drawn front end the converter_fast testbench registers no code at
that corner (``signoff sim signoff/goda.toml converter_fast --corner ss --at temp=105``), and the wake-up
run reads 23 of 24 codes wrong. The rows speed_250_hot and b_setup_fast_hot keep this crossing in
sign-off. The wake-up at 250 MS/s cannot show a clean code after VALID at ss, 105 C until the converter
itself converts there (failure note "Wrong codes at 250 MS/s and ss, 105 C"). VALID itself rises after
the 109 captures at 0.447 us, after the 0.371 us recovery of the wake testbench at that corner.

The wall times are those of the two runs of one ``make startup`` side by side, from the start of each
run to its last line in the run folder.

``make startup`` in a scratch copy with ``SETTLE_CONVERSIONS`` at 8 and the stop time cut to 28 periods
took 219 s of CPU at ss on the former bias. VALID rose 38 ns after RST_N, long before VB had recovered, and
7 of the 21 codes read after it were wrong, so the run and its row work. The start-up run before the
mirror switch and the drawn bias, with ``SETTLE_CONVERSIONS`` at 106, raised VALID 0.528 us after RST_N and
read all 21 codes right.

Planted faults
--------------

``pd_unsynchronised`` feeds PD straight to the clock enable and to the forces of RCLK and EVAL. The
shortest LATB low pulse then falls to 0.18, 0.22 and 0.17 of its nominal width at tt, ss and ff, and the
pd_latb_runt row fails (``signoff sim signoff/goda.toml pd_toggle --corner tt,ss,ff`` on the patched copy,
schematic). The RCLK and EVAL pulses fall as far.

``settle_cold`` sizes the count from the recovery at ss, -40 C alone, without the margin, to 88 captures.
At ss, 105 C the count margin is then -0.052 us and the settle_count_hot row fails, so the fault is
caught (``signoff sim signoff/goda.toml recovery --corner ss --at temp=105`` in a copy of the tree with the
patch applied and ``make netlist`` run, on the single testbench of both events).

``settle_tt`` sizes the count at tt with the same 25 % margin, to 113 captures. That is more than the count
sized at ss, -40 C, because VB recovers a little slower at tt (0.354 us) than at ss, -40 C (0.342 us), so
every count row holds and the fault is not caught. It stays on the pending list as a listed miss. Its
entry names settle_count_hot, the row at the slowest recovery, which a count sized at a faster corner would
fail first. In a patched copy, the single testbench gave count margins of 0.073 us at ff, 0.090 us at tt
and 0.102 us at ss, -40 C.

CPU time
--------

Each figure is the user CPU time of the ``signoff sim`` command named above with its children (ngspice,
the measurement script and Icarus), from ``/usr/bin/time``.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Corner
     - User CPU
   * - recovery and wake in one testbench, before the split
     - tt, ff
     - 441 s, 449 s
   * - the same
     - ss at -40 C and 105 C together
     - 909 s
   * - standby
     - tt, ff
     - 236 s, 224 s
   * - startup
     - ss, -40 C
     - 752 s
   * - startup_wake
     - ss, 105 C
     - 627 s
   * - ibias_return
     - ss, 105 C
     - 684 s
   * - pd_toggle
     - ss
     - 117 s
   * - clock_gen
     - ss
     - 52 s

The clocked testbench of both events cost about ten times the 45 s of the former one at ss, and ran at four
corners and in the settle faults, so it was split into ``recovery`` and ``wake``. In the CI run of
042a1f4, with every core busy, one run of ``recovery`` took 4.0 to 4.4 minutes of wall time and one of
``wake`` 2.4 to 2.6 minutes (the CPU notes).
