.include ../build/netlist/boundary_gate.spice
.include ../build/netlist/rom.spice

.subckt coder C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+ CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+ EVAL B0 B1 B2 B3 VDD VSS

* C0 and CB16 are tied to VDD, so CB1 has no load here
xgate1 VDD C1 CB2 wl1 VDD VSS boundary_gate
xgate2 C1 C2 CB3 wl2 VDD VSS boundary_gate
xgate3 C2 C3 CB4 wl3 VDD VSS boundary_gate
xgate4 C3 C4 CB5 wl4 VDD VSS boundary_gate
xgate5 C4 C5 CB6 wl5 VDD VSS boundary_gate
xgate6 C5 C6 CB7 wl6 VDD VSS boundary_gate
xgate7 C6 C7 CB8 wl7 VDD VSS boundary_gate
xgate8 C7 C8 CB9 wl8 VDD VSS boundary_gate
xgate9 C8 C9 CB10 wl9 VDD VSS boundary_gate
xgate10 C9 C10 CB11 wl10 VDD VSS boundary_gate
xgate11 C10 C11 CB12 wl11 VDD VSS boundary_gate
xgate12 C11 C12 CB13 wl12 VDD VSS boundary_gate
xgate13 C12 C13 CB14 wl13 VDD VSS boundary_gate
xgate14 C13 C14 CB15 wl14 VDD VSS boundary_gate
xgate15 C14 C15 VDD wl15 VDD VSS boundary_gate

xrom wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 EVAL B0 B1 B2 B3 VDD VSS rom

.ends coder
