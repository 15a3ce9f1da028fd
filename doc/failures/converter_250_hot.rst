Wrong codes at 250 MS/s and ss, 105 C
=====================================

The wake-up run of ``make startup`` at ss, 105 C and 250 MS/s read 8 of the 24 codes after VALID wrong.
Codes 15, 14, 13 and 11 were read as 0 and code 7 as 1, in both passes of the 16 levels. The converter_fast
testbench, with no power-down and VB settled from the start, read the same five codes wrong at ss, 105 C
and gave 0.145 ns of B setup margin at the register, against 0.3 ns in the b_setup_fast row (``signoff sim
signoff/goda.toml converter_fast --corner ss --at temp=105``, merged extracted ladder, slices and bias). The
design before the power-down repair, with the schematic bias and front end, gave the same five wrong codes
and the same 0.145 ns in the same run, so the miss predates the drawn bias and front end. The wrong codes
are those with three or four ones, so where three or four bit lines discharge together B is not complete
when RCLK captures it. The speed_250 and b_setup_fast rows are judged at ss, -40 C only, where the
converter reads every code right, so no row saw this crossing.

With the drawn front end, whose mirror-driven level shifter gives TRKH a rise 0.40 ns and a fall 0.44 ns
after TRK at this corner (against 0.55 ns for both before), the track phase is about 40 ps shorter and EVAL
rises that much later against RCLK. The same run then registers no code at all: every bit of B rises
0.15 ns to 0.18 ns before RCLK, inside the setup time of the output flip-flops at 1.08 V and 105 C, and D
never leaves 0 (``signoff sim signoff/goda.toml converter_fast --corner ss --at temp=105``, merged extracted
front end, bias, ladder and slices). At 200 MS/s the same corner reads all 62 codes right with 0.60 ns of
setup margin (``signoff sim signoff/goda.toml converter --corner ss --at temp=105``), and at ss, -40 C
converter_fast reads every code right with 0.325 ns (``--corner ss``).

The crossing is kept as two project rows at ss, 105 C: speed_250_hot (a stretch row, wrong codes at
250 MS/s) and b_setup_fast_hot (the setup margin at 250 MS/s, at least 0.3 ns). b_setup_fast_hot fails and
stands on the pending list, and speed_250_hot is printed beside it. The fix is the rework of the capture timing against EVAL that the 300 MS/s stretch row needs
(GODA architecture, Timing): RCLK must move later against the end of the evaluation, or EVAL earlier, so
that the slowest bit line has discharged before the capture.

With the coder strip and the ROM drawn, the same run reads all 17 codes right and gives 0.302 ns of B setup
margin, so both rows are met (``signoff sim signoff/goda.toml converter_fast --corner ss --at temp=105``,
merged extracted front end, bias, ladder, slices, coder strip and ROM). The drawn bit lines, outputs and
EVAL carry less than the estimated loads of the schematic ROM (6.2 fF to 6.4 fF against 15 fF a bit line,
3.4 fF to 7.7 fF against 10 fF an output), which is the likely cause, but the share of each load was not
separated. The margin is 2 ps, so the rework of the capture timing is still wanted for this crossing as well
as for 300 MS/s.
