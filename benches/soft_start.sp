drift-trim soft start: shift of ss from vref by leakage through the filter
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/soft_start.sp
.param vdd=3.3 vddl=1.2

* supplies and reference
vsup vsup 0 {vdd}
rsup vsup vin 50m
cpin vin 0 10u
vlog vlog 0 {vddl}
rlog vlog vddl 0.2
cdl vddl 0 100n
vrefs vrefs 0 0.9
rref vrefs vref 1k

* enable and run high through kit buffers
xen en vddl vddl 0 sg13g2_buf_1
xrun run vddl vddl 0 sg13g2_buf_1

* rail 2 at the low end of its 2% window, so the tracking switch sees its largest drain-source voltage
vrail rail 0 0.882
rrail rail vo2 5m

xsoft vin 0 vref vo2 en run ss soft_start

* next stages: copies of XSP1, XSP2 and XM1 of each comparator, out of calibration
xcalb calb 0 vddl 0 sg13g2_inv_1
.subckt comparator_input SS VREF CAL CALB VDDL
xsp1 g1 CAL SS VDDL sg13_lv_pmos w=1u l=0.13u
xsp2 g1 CALB VREF VDDL sg13_lv_pmos w=1u l=0.13u
xm1 d1 g1 s1 0 sg13_lv_nmos w=10u l=1u
vd1 d1 0 0.9
vs1 s1 0 0.35
.ends
xin1 ss vref 0 calb vddl comparator_input
xin2 ss vref 0 calb vddl comparator_input
cwss ss 0 20f

* ss starts at vref and settles over eight filter time constants
.ic v(ss)=0.9
.tran 1u 400u

.control
run
meas tran reference avg v(vref) from=350u to=400u
meas tran filtered avg v(ss) from=350u to=400u
meas tran early avg v(ss) from=300u to=350u
let shift_mv = abs(filtered - reference)*1e3
let drift_uv = abs(filtered - early)*1e6
echo "shift_mv = $&shift_mv"
echo "settling_uv = $&drift_uv"
.endc
.end
