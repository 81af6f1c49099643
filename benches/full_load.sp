drift-trim at 50/50 mA from rail 1 at 1.1785 v, after calibration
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

* rail presets, held through calibration and let go as run rises
* rail 1 starts 1.79% low, so that a high side short of duty shows within the 24 periods as a rail that
* sinks out of its 2%
.ic v(vo1)=1.1785 v(c1)=1.1785 v(vo2)=0.9027 v(c2)=0.9027
vpre1 pre1 0 1.1785
vpre2 pre2 0 0.9027
ehold hold 0 vddl xdut.run 1
spre1 c1 pre1 hold 0 preset
spre2 c2 pre2 hold 0 preset
.model preset sw vt=0.5 vh=0.1 ron=0.01 roff=1e12

* bias_ok timer and input-level detector preset, let go at 5 ns
* the full nodes follow vin, because a fixed source above a rising vin forward-biases the pmos drain
* junctions on them
vprec prec 0 pwl(0 1 4n 1 5n 0)
vpreuv preuv 0 0
spvc xdut.xreg.xbias.vc vin prec 0 preset
spz xdut.xreg.xbias.z vin prec 0 preset
spuv xdut.xreg.xbias.uv preuv prec 0 preset
spla xdut.xreg.xbias.la preuv prec 0 preset

* both rails at 50 mA throughout, so the converter takes both loads at once when the presets let go
vl1 vo1 l1 0
il1 l1 0 50m
vl2 vo2 l2 0
il2 l2 0 50m

xdut vin 0 vddl lx1 lx2 vo1 vo2 vref clk en ready drift_trim

.save v(vo1) v(vo2) v(vddl) v(clk) v(xdut.run) i(lind) v(xdut.xreg.hs_on)
.ic v(xdut.xreg.bst1)={vdd} v(xdut.xreg.bst2)={vdd}
.tran 1n 6.2u

.control
* where the dc iteration fails, operating point from a 1 us pseudo-transient in 1 ns steps with the
* supplies ramped over its first 100 ns
optran 1 1 1 1n 1u 100n
run
let vo1 = v(vo1)
let vo2 = v(vo2)
let run = v(xdut.run)
let vddl = v(vddl)
let clk = v(clk)
let il = i(lind)
let hson = v(xdut.xreg.hs_on)
set wr_singlescale
set wr_vecnames
wrdata full_load.txt vo1 vo2 run vddl clk il hson
rusage all
.endc
.end
