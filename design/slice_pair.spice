* two slices side by side at the slice pitch, as drawn for DRC, LVS and the latch-up check
.include slice.spice

.subckt slice_pair VH TAP1 TAP2 VB LATB C1 CB1 C2 CB2 VDDH VDD VSS
xs1 VH TAP1 VB LATB C1 CB1 VDDH VDD VSS slice
xs2 VH TAP2 VB LATB C2 CB2 VDDH VDD VSS slice
.ends
