Wrong codes at 250 MS/s and ss, 105 C
=====================================

The wake-up run of ``make startup`` at ss, 105 C and 250 MS/s read 8 of the 24 codes after VALID wrong.
Codes 15, 14, 13 and 11 were read as 0 and code 7 as 1, in both passes of the 16 levels. The converter_fast
testbench, with no power-down and VB settled from the start, reads the same five codes wrong at ss, 105 C
and gives 0.145 ns of B setup margin at the register, against 0.3 ns in the b_setup_fast row (``signoff sim
signoff/goda.toml converter_fast --corner ss --at temp=105``, merged extracted bias, ladder and slices). The
wrong codes are those with three or four ones, so where three or four bit lines discharge together B is not
complete when RCLK captures it. The speed_250 and b_setup_fast rows are judged at ss, -40 C only, where the
converter reads every code right, so no row sees this crossing.

It is not mended. The EVAL and capture timing must be reworked for 250 MS/s at ss, 105 C, as for the 300
MS/s stretch row (GODA architecture, Timing), and converter_fast should then run at ss, 105 C as well. Until
then the wake-up run at 250 MS/s cannot show a clean code after VALID at that corner.
