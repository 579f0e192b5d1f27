.subckt core VDD VSS IN OUT
x1 VDD VSS IN n stage
x2 VDD VSS n OUT stage
.ends
