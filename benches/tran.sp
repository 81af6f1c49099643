drift-trim converter: calibration, 5/5 mA, rail 1 to 50 mA, rail 2 to 50 mA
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
.csparam lind={lind} cout={cout}
.include board.sp

* enable
vens ens 0 pwl(0 0 50n 0 50.3n {vddl})
ren ens en 50

* rails preset just above the hungry thresholds
* the sources let go at 5 ns and hold the preset where the slow corner falls back to ngspice's transient
* operating point, which drops .ic
.ic v(vo1)=1.2024 v(c1)=1.2024 v(vo2)=0.9027 v(c2)=0.9027
vpre1 pre1 0 1.2024
vpre2 pre2 0 0.9027
vprec prec 0 pwl(0 1 4n 1 5n 0)
spre1 c1 pre1 prec 0 preset
spre2 c2 pre2 prec 0 preset
.model preset sw vt=0.5 vh=0.1 ron=0.01 roff=1e12

* bias_ok timer and input-level detector preset, let go with the rails
* the timer full and the detector above its trip, so that bias_ok is high from the start in either kind
* of operating point. the full nodes follow vin, because a fixed source above a rising vin forward-biases
* the pmos drain junctions on them and stopped the slow start at 3.6 v
vpreuv preuv 0 0
spvc xdut.xreg.xbias.vc vin prec 0 preset
spz xdut.xreg.xbias.z vin prec 0 preset
spuv xdut.xreg.xbias.uv preuv prec 0 preset
spla xdut.xreg.xbias.la preuv prec 0 preset

* loads, 10 ns edges
vl1 vo1 l1 0
il1 l1 0 pwl(0 5m 12u 5m 12.01u 50m)
vl2 vo2 l2 0
il2 l2 0 pwl(0 5m 18.5u 5m 18.51u 50m)

xdut vin 0 vddl lx1 lx2 vo1 vo2 vref clk en ready drift_trim

.save v(vo1) v(vo2) v(lx1) v(lx2) v(vin) v(vddl) v(clk) v(ready) v(c1) v(c2)
.save i(vmin) i(vmdl) i(vl1) i(vl2) i(lind)
.save v(xdut.run) v(xdut.xreg.s1_on) v(xdut.xreg.s2_on) v(xdut.xreg.mg_on) v(xdut.xreg.hs_on) v(xdut.xreg.g1) v(xdut.xreg.g2)
.save v(xdut.xreg.bst1) v(xdut.xreg.bst2) v(xdut.h1) v(xdut.h2) v(xdut.xreg.ss) v(xdut.xreg.zc) v(xdut.xreg.vl) v(xdut.cal)
.ic v(xdut.xreg.bst1)={vdd} v(xdut.xreg.bst2)={vdd}
.tran 1n 25u

.control
* where the dc iteration fails, operating point from a 1 us pseudo-transient in 1 ns steps with the
* supplies ramped over its first 100 ns, because ngspice's own fallback in 100 ns steps fails at slow or
* leaves a state whose first ground-phase end cannot be solved, and one with the supplies at full value
* from its first step failed at slow on a singular timer resistor
optran 1 1 1 1n 1u 100n
run
let pin = v(vin)*i(vmin) + v(vddl)*i(vmdl)
let pout = v(vo1)*i(vl1) + v(vo2)*i(vl2)
let estore = 0.5*lind*i(lind)^2 + 0.5*cout*(v(c1)^2 + v(c2)^2)
let vo1 = v(vo1)
let vo2 = v(vo2)
let lx1 = v(lx1)
let lx2 = v(lx2)
let clk = v(clk)
let ready = v(ready)
let run = v(xdut.run)
let vddl = v(vddl)
let s1on = v(xdut.xreg.s1_on)
let s2on = v(xdut.xreg.s2_on)
let mgon = v(xdut.xreg.mg_on)
let hson = v(xdut.xreg.hs_on)
let g1 = v(xdut.xreg.g1)
let g2 = v(xdut.xreg.g2)
let bst1 = v(xdut.xreg.bst1)
let bst2 = v(xdut.xreg.bst2)
let h1 = v(xdut.h1)
let h2 = v(xdut.h2)
let ss = v(xdut.xreg.ss)
let zc = v(xdut.xreg.zc)
let vl = v(xdut.xreg.vl)
let vin = v(vin)
let il = i(lind)
let iload1 = i(vl1)
let iload2 = i(vl2)
set wr_singlescale
set wr_vecnames
wrdata tran.txt vo1 vo2 lx1 lx2 vin pin pout estore clk ready run vddl s1on s2on mgon hson g1 g2 bst1 bst2 h1 h2 ss zc vl il iload1 iload2
rusage all
.endc
.end
