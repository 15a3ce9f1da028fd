.include ../build/netlist/preamp.spice
.include ../build/netlist/strongarm.spice
.include ../build/netlist/sr_latch.spice

.subckt slice VH TAP VB LATB C CB VDDH VDD VSS
xpreamp VH TAP outp outn VB VDDH VSS preamp
xlatch outp outn LATB sb rb VDD VSS strongarm
xsr sb rb C CB VDD VSS sr_latch
.ends
