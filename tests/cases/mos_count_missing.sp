.include mos_count_absent.sp

.subckt top IN OUT VDD VSS
x1 IN OUT VDD VSS stage
.ends
