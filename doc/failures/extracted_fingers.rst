Slice offset understated by the extraction
==========================================

The kit draws the length and width errors of a MOS device (3 nm on hv devices) once for each device
instance, unscaled by its area, and only its threshold and current-factor terms scale with 1/sqrt(W L).
Magic lists every finger as a device, so each input device of eight fingers drew eight length errors in
the extracted slice and averaged them, where the drawn layout has two PCell instances a side. The
extracted slice gave 2.50 mV and 2.69 mV of offset sigma at ss, -40 C and 105 C, against 3.89 mV and
3.98 mV on the schematic (30 samples, the one-slice offset testbench), with no change in the layout.

``layout/merge_fingers.py`` now merges the fingers of each drawn PCell instance back into one device in
``make pex``, and every testbench simulates the merged netlist (GODA layout notes, Merged netlist). The
slice then gave 3.08 mV and 3.19 mV in the one-slice testbench, and 3.63 mV and 3.73 mV at the mid tap
of the three-slice testbench that replaced it, whose samples draw other numbers. The latter is above the
3.5 mV slice budget, which the longer input pair of the failure note "Slice offset on the merged
netlist" brought back. All figures are from ``signoff sim -j 2 signoff/goda.toml slice_offset --corner
ss`` with the 40u/0.4u pair.
