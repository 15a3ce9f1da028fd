.include ../build/netlist/sample_hold.spice
.include ../build/netlist/level_shifter.spice

.subckt front_end VIN VH TRK TRKB TRKH TRKHB VDDH VSS
xsh VIN VH TRKH TRKHB VSS sample_hold
xshift TRK TRKB TRKH TRKHB VDDH VSS level_shifter
.ends
