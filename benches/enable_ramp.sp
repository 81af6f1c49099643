drift-trim calibration with EN held high through a 100 us input ramp
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/hyst_comp.sp
.include ../circuits/bias.sp
.include ../circuits/cal_logic.sp
.param vdd=3.3 vddl=1.2
.options method=gear reltol=1e-4 chgtol=1e-12
* the charge floor of the truncation test is 1e-12 c rather than 1e-14 c. with the default the
* clock edges take about 75 time points a period, and 129 us of them ran past ten minutes.

* supplies, the input through the pin impedance
vramp vsrc 0 pwl(0 0 100u {vdd})
rsrc vsrc vin 50m
cpin vin 0 10u
vdl vddl_src 0 {vddl}
rdl vddl_src vddl 1

* rail 2 input, swept up and down once calibration is over
vns inns 0 pwl(0 0.88 120u 0.88 124u 0.92 128u 0.88)

.include calibration.sp

.save v(vin) v(inp) v(inn) v(out) v(cal) v(ready) v(bias_ok) v(vddl) v(t4) v(t3) v(t2) v(t1) v(t0)

.control

* input ramp with the logic supply up
* the step is held to 10 ns, 0.1 mv of the offset sweep, also so that no step spans a comparator trip
tran 10n 129u
meas tran level find v(vddl) at=10u
let half = v(vddl)/2
let okhalf = v(bias_ok) - half
let calhalf = v(cal) - half
let readyhalf = v(ready) - half
meas tran bias_ok_vin_v find v(vin) when okhalf=0 rise=1
meas tran cal_vin_v find v(vin) when calhalf=0 rise=1
meas tran tready when readyhalf=0 rise=1
meas tran ready_vin_v find v(vin) when readyhalf=0 rise=1
meas tran after_up find v(inn) when v(out)=0.6 fall=1 from=120u to=124u
meas tran after_down find v(inn) when v(out)=0.6 rise=1 from=124u to=128u
meas tran after_ref find v(inp) at=124u
meas tran bit4 find v(t4) at=119u
meas tran bit3 find v(t3) at=119u
meas tran bit2 find v(t2) at=119u
meas tran bit1 find v(t1) at=119u
meas tran bit0 find v(t0) at=119u
let ready_us = tready*1e6
let offset_trimmed_mv = 1e3*abs((after_up + after_down)/2 - after_ref)
let hysteresis_mv = 1e3*(after_up - after_down)
let trim_code = (16*bit4 + 8*bit3 + 4*bit2 + 2*bit1 + bit0)/level
echo "ready_us = $&ready_us"
echo "offset_trimmed_mv = $&offset_trimmed_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "trim_code = $&trim_code"
rusage all
.endc
.end
