.subckt top IN OUT VDD VSS
x1 IN OUT VDD VSS stag
.ends
