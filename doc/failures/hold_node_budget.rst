Hold node above its budget with the drawn slices
================================================

The hold MIM (11.5 um square) was sized on the schematic, where the 15 preamplifier pairs, the switch
and a 30 fF wire estimate put the hold node at 0.69 pF to 0.71 pF. With the 15 drawn slices the
hold_node testbench gave 0.656 pF to 0.784 pF over VH from 0.1 V to 1.0 V and the three corners, and
0.760 pF at tt (``signoff sim benches/hold_node.toml hold_node --corner tt,ss,ff``, schematic
sample-and-hold, merged extracted slices and ladder). That is above the 0.75 pF ceiling of the budget.
The extraction puts 12.8 fF of wiring on VH in each slice, 8.7 fF of it to VDDH, mostly from the upper
VDDH line on Metal4, which ran 0.45 um beside the VH line.

The upper VDDH line was moved up to y = 18.3 um to 19.2 um, 1.15 um from VH, with its via stacks and
the Metal3 strap at the left edge. The VH wiring fell to 10.9 fF a slice (6.6 fF of it to VDDH) with the
36u/0.5u pair. The hold MIM was trimmed to 8.8 um square, which gives 0.611 pF to 0.737 pF over the
same range and corners with that pair (same command). The MIM trim moves the whole range, while the
width of the range comes from the pair gates, whose load on VH changes with their state across the
input range.

When the front end was drawn, its 6.8 fF of VH wiring took the place of the 30 fF wire estimate of the
sample-and-hold schematic, and the 8.8 um MIM gave 0.587 pF to 0.706 pF over the same range and corners
(same command, merged extracted front end, slices and ladder). The MIM was trimmed to 9.8 um square,
which gives 0.612 pF to 0.737 pF. With the drawn slice whose pair wells are filtered, whose VH wiring no longer
runs beside VDDH, the same command gives 0.603 pF to 0.730 pF (merged extracted front end, bias, slices
and ladder).
