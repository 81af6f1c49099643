.subckt stage IN OUT VDD VSS
xa IN a VDD VSS pair
xb a b VDD VSS pair
xc b OUT VDD VSS pair
xhv OUT IN VSS VSS sg13_hv_nmos
+ w=10u l=0.45u
.ends
