drift-trim controller quiescent current, enabled and calibrated, rails above target and unloaded
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/input_stage.sp
.include ../circuits/boot_switch.sp
.include ../circuits/ground_switch.sp
.include ../circuits/hyst_comp.sp
.include ../circuits/divider.sp
.include ../circuits/zcd.sp
.include ../circuits/bias.sp
.include ../circuits/soft_start.sp
.include ../circuits/phase_seq.sp
.include ../circuits/cal_logic.sp
.include ../circuits/regulator.sp
.include ../circuits/drift_trim.sp
.param vdd=3.3 vddl=1.2
.param lind=2.2u cout=10u clock_delay=20n
.include board.sp

* enable
vens ens 0 pwl(0 0 50n 0 50.3n {vddl})
ren ens en 50

* rails above target, no load
.ic v(vo1)=1.218 v(c1)=1.218 v(vo2)=0.909 v(c2)=0.909

xdut vin 0 vddl lx1 lx2 vo1 vo2 vref clk en ready drift_trim

* bias_ok timer and input-level detector preset, from sources that let go at 5 ns
* the timer full and the detector above its trip, so that bias_ok is high from the start in either kind
* of operating point. the full nodes follow vin, because a fixed source above a rising vin forward-biases
* the pmos drain junctions on them and stopped the slow start at 3.6 v
vpreuv preuv 0 0
spvc xdut.xreg.xbias.vc vin prec 0 preset
spz xdut.xreg.xbias.z vin prec 0 preset
spuv xdut.xreg.xbias.uv preuv prec 0 preset
spla xdut.xreg.xbias.la preuv prec 0 preset
vprec prec 0 pwl(0 1 4n 1 5n 0)
.model preset sw vt=0.5 vh=0.1 ron=0.01 roff=1e12

.save v(ready) v(vin) v(vddl) v(xdut.xreg.hs_on) i(vmin) i(vmdl)
.ic v(xdut.xreg.bst1)={vdd} v(xdut.xreg.bst2)={vdd}
.tran 1n 6u

.control
* where the dc iteration fails, operating point from a 1 us pseudo-transient in 1 ns steps with the
* supplies ramped over its first 100 ns, because ngspice's own fallback in 100 ns steps fails at slow or
* leaves a state whose first ground-phase end cannot be solved, and one with the supplies at full value
* from its first step failed at slow on a singular timer resistor
optran 1 1 1 1n 1u 100n
run
meas tran ready_us when v(ready)=0.6 rise=1
meas tran ivin avg i(vmin) from=4.520u to=5.895u
meas tran ivddl avg i(vmdl) from=4.520u to=5.895u
meas tran hs_max max v(xdut.xreg.hs_on) from=4.520u to=5.895u
let iq_ma = 1e3*(ivin + ivddl)
let ready_us = ready_us*1e6
echo "iq_ma = $&iq_ma"
echo "ready_us = $&ready_us"
echo "hs_max_v = $&hs_max"
.endc
.end
