drift-trim calibration logic held in reset while VDDL rises 20 us after VIN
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
* the charge floor of the truncation test is 1e-12 c rather than 1e-14 c, as in the enable_ramp
* bench, so that the clock edges do not set the run time.

* supplies, the input through the pin impedance
vramp vsrc 0 pwl(0 0 1u 0 1.01u {vdd})
rsrc vsrc vin 50m
cpin vin 0 10u
vdl vddl_src 0 pwl(0 0 20u 0 21u {vddl})
rdl vddl_src vddl 1

* rail 2 input
vns inns 0 0.88

.include calibration.sp

.save v(vin) v(out) v(run) v(cal) v(ready) v(bias_ok) v(vddl) v(t4) v(t3) v(t2) v(t1) v(t0)

.control
tran 10n 42u
meas tran level find v(vddl) at=41u
let half = $&level/2
let logichalf = v(vddl) - half
let okhalf = v(bias_ok) - half
let readyhalf = v(ready) - half
meas tran tlogic when logichalf=0 rise=1
meas tran tok when okhalf=0 rise=1
meas tran tready when readyhalf=0 rise=1

* outputs before bias_ok, the trim code from the end of the vddl edge
let early = time lt tok
let settled = early * (time gt 21.5e-6)
let run_early = v(run)*early
let cal_early = v(cal)*early
let ready_early = v(ready)*early
let low_bits = (v(t3) + v(t2) + v(t1) + v(t0))*settled
let high_bit = v(t4)*settled + $&level*(1 - settled)
meas tran run_max max run_early
meas tran cal_max max cal_early
meas tran ready_max max ready_early
meas tran low_bits_max max low_bits
meas tran high_bit_min min high_bit
let logic_bias_ok_us = (tok - tlogic)*1e6
let late_ready_us = (tready - tok)*1e6
let outputs_low = (run_max lt half) * (cal_max lt half) * (ready_max lt half)
let midscale = (high_bit_min gt half) * (low_bits_max lt half)
let logic_reset = outputs_low * midscale
echo "logic_bias_ok_us = $&logic_bias_ok_us"
echo "late_ready_us = $&late_ready_us"
echo "logic_reset = $&logic_reset"
rusage all
.endc
.end
