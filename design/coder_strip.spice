.include ../build/netlist/boundary_gate.spice

.subckt coder_strip C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15
+ CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15
+ WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* C0 and CB16 are tied to VDD
xgate1 VDD C1 CB2 WL1 VDD VSS boundary_gate
xgate2 C1 C2 CB3 WL2 VDD VSS boundary_gate
xgate3 C2 C3 CB4 WL3 VDD VSS boundary_gate
xgate4 C3 C4 CB5 WL4 VDD VSS boundary_gate
xgate5 C4 C5 CB6 WL5 VDD VSS boundary_gate
xgate6 C5 C6 CB7 WL6 VDD VSS boundary_gate
xgate7 C6 C7 CB8 WL7 VDD VSS boundary_gate
xgate8 C7 C8 CB9 WL8 VDD VSS boundary_gate
xgate9 C8 C9 CB10 WL9 VDD VSS boundary_gate
xgate10 C9 C10 CB11 WL10 VDD VSS boundary_gate
xgate11 C10 C11 CB12 WL11 VDD VSS boundary_gate
xgate12 C11 C12 CB13 WL12 VDD VSS boundary_gate
xgate13 C12 C13 CB14 WL13 VDD VSS boundary_gate
xgate14 C13 C14 CB15 WL14 VDD VSS boundary_gate
xgate15 C14 C15 VDD WL15 VDD VSS boundary_gate
.ends
