.subckt trim_ref VIN VSS VREF IB NB FB X ND

* bias from IB
XNB2 IB IB NB VSS sg13_hv_nmos w=1u l=8u ; long, so the cascodes leave 0.4 v on the pair at ff, -40 c
XNB1 NB NB VSS VSS sg13_lv_nmos w=2u l=2u

* trim reference, vref across rref
XOTAT OT NB VSS VSS sg13_lv_nmos w=1u l=4u
XOA O VREF OT VSS sg13_hv_nmos w=2u l=1u
XOB OB FB OT VSS sg13_hv_nmos w=2u l=1u
XOPB OB OB VIN VIN sg13_hv_pmos w=1u l=2u
XOPA O OB VIN VIN sg13_hv_pmos w=1u l=2u
XCO O VIN cap_cmim w=35u l=35u ; about 1.9 pf, sets the loop's unity gain well below the pole at x
XREF X O VIN VIN sg13_hv_pmos w=2u l=2u
XRREF X VSS VSS rhigh w=1u l=318u ; 470 kohm, 1.9 ua at 0.9 v
XCOPY ND O VIN VIN sg13_hv_pmos w=2u l=2u

* mirror diode of the dac units
XND ND ND VSS VSS sg13_hv_nmos w=13u l=8u ng=13
.ends

.subckt hyst_comp VIN VSS VDDL INP INN VREF IB CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUT

* bias and trim reference
XTREF VIN VSS VREF IB NB X X ND trim_ref

* calibration input switches
XCALB CALB CAL VDDL VSS sg13g2_inv_1
XSP1 G1 CAL INP VDDL sg13_lv_pmos w=1u l=0.13u ; pmos, since an nmos on vddl cannot pass 0.9 v
XSP2 G1 CALB VREF VDDL sg13_lv_pmos w=1u l=0.13u
XSN1 G2 CAL INN VDDL sg13_lv_pmos w=1u l=0.13u
XSN2 G2 CALB VREF VDDL sg13_lv_pmos w=1u l=0.13u

* degenerated input pair
XTAIL T NB VSS VSS sg13_lv_nmos w=6u l=2u ng=3 ; 15 ua, above the largest dac imbalance of about 9 ua
XRS1 S1 T VSS rhigh w=1u l=2u ; same material as rref, so the trim step is a resistor ratio
XRS2 S2 T VSS rhigh w=1u l=2u
XM1 D1 G1 S1 VSS sg13_lv_nmos w=10u l=1u
XM2 D2 G2 S2 VSS sg13_lv_nmos w=10u l=1u
XC1 A1 IB D1 VSS sg13_hv_nmos w=2u l=0.45u
XC2 A2 IB D2 VSS sg13_hv_nmos w=2u l=0.45u
XP1 A1 A1 VIN VIN sg13_hv_pmos w=1.5u l=1.5u ; load area sets most of the offset drift
XP2 A2 A2 VIN VIN sg13_hv_pmos w=1.5u l=1.5u
XQ1 A1 A2 VIN VIN sg13_hv_pmos w=1.125u l=1.5u ; cross pair at 0.75 of the diodes
XQ2 A2 A1 VIN VIN sg13_hv_pmos w=1.125u l=1.5u

* current comparison and shift to vddl
XP4 E A2 VIN VIN sg13_hv_pmos w=1u l=1.5u
XN4 E E VSS VSS sg13_hv_nmos w=3u l=1u ; wide, so e sits near the trip level of b
XP3 B A1 VIN VIN sg13_hv_pmos w=1u l=1.5u
XN3 B E VSS VSS sg13_hv_nmos w=3u l=1u
XNX D B VSS VSS sg13_hv_nmos w=0.5u l=1u
XPU D VSS VDDL VDDL sg13_lv_pmos w=0.3u l=8u ; about 1.3 ua, well below the pull-down
XOUT OUT D VDDL VSS sg13g2_inv_1

* dac units, a quarter step each
* every unit is one hv finger of 1u by 8u, so bits, diode and extra units share one current density.
* hv devices, because the drain-induced shift of lv devices in weak inversion moved the step by 8%
* between -40 and 125 c. a bit is one instance with ng equal to its unit count, whose mismatch the
* kit scales with total area like that of separate units, where m copies keep one unit's width error.
* each bit is steered to s1 or s2 rather than switched against a fixed centre. a bit is then half the
* size, and the pair carries 15.5 steps of dac current at every code rather than 15.5 to 46.5.
XB0 K0 ND VSS VSS sg13_hv_nmos w=2u l=8u ng=2
XB1 K1 ND VSS VSS sg13_hv_nmos w=4u l=8u ng=4
XB2 K2 ND VSS VSS sg13_hv_nmos w=8u l=8u ng=8
XB3 K3 ND VSS VSS sg13_hv_nmos w=16u l=8u ng=16
XB4 K4 ND VSS VSS sg13_hv_nmos w=32u l=8u ng=32
XTB0 TRIMB0 TRIM0 VDDL VSS sg13g2_inv_1
XTB1 TRIMB1 TRIM1 VDDL VSS sg13g2_inv_1
XTB2 TRIMB2 TRIM2 VDDL VSS sg13g2_inv_1
XTB3 TRIMB3 TRIM3 VDDL VSS sg13g2_inv_1
XTB4 TRIMB4 TRIM4 VDDL VSS sg13g2_inv_1
XW0 S1 TRIM0 K0 VSS sg13_lv_nmos w=0.5u l=0.13u
XW1 S1 TRIM1 K1 VSS sg13_lv_nmos w=0.5u l=0.13u
XW2 S1 TRIM2 K2 VSS sg13_lv_nmos w=0.5u l=0.13u
XW3 S1 TRIM3 K3 VSS sg13_lv_nmos w=1u l=0.13u
XW4 S1 TRIM4 K4 VSS sg13_lv_nmos w=2u l=0.13u
XV0 S2 TRIMB0 K0 VSS sg13_lv_nmos w=0.5u l=0.13u
XV1 S2 TRIMB1 K1 VSS sg13_lv_nmos w=0.5u l=0.13u
XV2 S2 TRIMB2 K2 VSS sg13_lv_nmos w=0.5u l=0.13u
XV3 S2 TRIMB3 K3 VSS sg13_lv_nmos w=1u l=0.13u
XV4 S2 TRIMB4 K4 VSS sg13_lv_nmos w=2u l=0.13u
CK0 K0 VSS 1f ; wire estimate
CK1 K1 VSS 1f ; wire estimate
CK2 K2 VSS 2f ; wire estimate
CK3 K3 VSS 3f ; wire estimate
CK4 K4 VSS 5f ; wire estimate

* hysteresis, steered to s1 while out is high and to s2 while it is low
* steering one current keeps the window centred on the trimmed level whatever its size.
XH KH ND VSS VSS sg13_hv_nmos w=3u l=8u ng=3
XWH1 KH2 CALB KH VSS sg13_lv_nmos w=0.5u l=0.13u
XWH2 S1 OUT KH2 VSS sg13_lv_nmos w=0.5u l=0.13u
XWH3 S2 D KH2 VSS sg13_lv_nmos w=0.5u l=0.13u
CKH KH VSS 1f ; wire estimate
CKH2 KH2 VSS 1f ; wire estimate

* calibration half step
* half a step on s2 moves each trial to the midpoint between its code and the code below, so the
* search ends within half a step of zero.
XC KC ND VSS VSS sg13_hv_nmos w=2u l=8u ng=2
XWC S2 CAL KC VSS sg13_lv_nmos w=0.5u l=0.13u
CKC KC VSS 1f ; wire estimate
.ends
