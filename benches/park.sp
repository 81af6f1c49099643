drift-trim start at 5/5 mA with the inductor parked and both rails satisfied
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
.include ../circuits/regulator.sp
.param vdd=3.3 vddl=1.2
.param lind=2.2u cout=10u clock_delay=20n
.include board.sp

* run after the operating point, so that every sequencer latch starts cleared
* soft start is held at the reference, and both rails sit 6 mv above target at the comparators, clear of the
* untrimmed offset and the hysteresis
vruns runs 0 pwl(0 0 10n 0 10.3n {vddl})
rrun runs runa 50
xrun run runa vddl 0 sg13g2_buf_1

* rail presets from sources that let go at 5 ns
* at the slow corner the operating point falls back to ngspice's transient one, which drops .ic
vpre1 pre1 0 1.208
vpre2 pre2 0 0.906
vpress press 0 0.9
vprec prec 0 pwl(0 1 4n 1 5n 0)
spre1 c1 pre1 prec 0 preset
spre2 c2 pre2 prec 0 preset
spress xreg.ss press prec 0 preset
.model preset sw vt=0.5 vh=0.1 ron=0.01 roff=1e12

* bias_ok timer and input-level detector preset, let go with the rails
* the timer full and the detector above its trip, so that bias_ok is high from the start in either kind
* of operating point. the full nodes follow vin, because a fixed source above a rising vin forward-biases
* the pmos drain junctions on them and stopped the slow start at 3.6 v
vpreuv preuv 0 0
spvc xreg.xbias.vc vin prec 0 preset
spz xreg.xbias.z vin prec 0 preset
spuv xreg.xbias.uv preuv prec 0 preset
spla xreg.xbias.la preuv prec 0 preset
il1 vo1 0 5m
il2 vo2 0 5m

* calibration held at the midscale code
xreg vin 0 vddl lx1 lx2 vo1 vo2 vref clk vddl run 0 vddl 0 0 0 0 vddl 0 0 0 0 bias_ok h1 h2 regulator

.save v(vo1) v(vo2) v(lx1) v(lx2) v(run) v(vddl) i(lind) v(xreg.hs_on) v(xreg.s1_on) v(xreg.s2_on) v(h1) v(h2)
.ic v(xreg.bst1)={vdd} v(xreg.bst2)={vdd}
.tran 1n 1.52u

.control
* where the dc iteration fails, operating point from a 1 us pseudo-transient in 1 ns steps with the
* supplies ramped over its first 100 ns, because ngspice's own fallback in 100 ns steps fails at slow or
* leaves a state whose first ground-phase end cannot be solved, and one with the supplies at full value
* from its first step failed at slow on a singular timer resistor
optran 1 1 1 1n 1u 100n
run
let vo1 = v(vo1)
let vo2 = v(vo2)
let run = v(run)
let vddl = v(vddl)
let il = i(lind)
let hson = v(xreg.hs_on)
let s1on = v(xreg.s1_on)
let s2on = v(xreg.s2_on)
let h1 = v(h1)
let h2 = v(h2)
set wr_singlescale
set wr_vecnames
wrdata park.txt vo1 vo2 run vddl il hson s1on s2on h1 h2
rusage all
.endc
.end
