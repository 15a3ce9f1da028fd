Converter run time on the extracted slices
==========================================

Once the ladder and the slices were simulated from their extraction, one converter run held 63 devices
and 131 capacitors in each slice, against 26 devices on the schematic, because the extraction lists every
finger and every dummy as a device of its own. At reltol 1e-4 the converter at ss did not finish within
sign-off's 30 minute limit (``signoff sim signoff/goda.toml converter --corner tt,ss -j 2``, on a machine
loaded with six other ngspice runs), while tt finished with every code right.

The converter rig now runs with reltol 1e-3 and the KLU solver. On the first 12 conversions at tt, run by
hand from the same run folder, the CPU time fell from 377 s to 160 s with the same codes, and the converter
at ss then took 652 s of wall time with every code right (``signoff sim signoff/goda.toml converter
--corner ss``). Every other testbench keeps reltol 1e-4.
