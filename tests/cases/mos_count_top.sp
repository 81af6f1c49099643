.include mos_count_stage.sp

.subckt pair A Y VDD VSS
xn Y A VSS VSS sg13_lv_nmos w=1u l=0.13u m=4
xp Y A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
.ends

.subckt top IN OUT VDD VSS
x1 IN mid VDD VSS stage
x2 mid OUT VDD VSS stage
xkeep OUT IN VDD VSS sg13g2_nand2_1
xr OUT VSS rppd w=0.5u l=10u b=0
c1 OUT VSS 3f
.ends
