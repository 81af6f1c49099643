drift-trim trim reference loop: loop gain, unity-gain frequency and phase margin
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/hyst_comp.sp
.include ../circuits/bias.sp
.param vdd=3.3 vddl=1.2

* supplies and reference
vsup vsup 0 {vdd}
rsup vsup vin 50m
cpin vin 0 10u
vlog vddl 0 {vddl}
vrefs vrefs 0 0.9
rref vrefs vref 1k

xbias vin 0 vddl ib1 ib2 ib3 bias_ok bias
xload2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=2u
xload3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=2u

* the loop, opened between the reference resistor and the amplifier input
* fb drives only a gate, so the voltage ratio alone is close; the current ratio completes it.
xref vin 0 vref ib1 nb fb x nd trim_ref
vmid fb x dc 0 ac 0
imid 0 fb dc 0 ac 0

* loads of the comparator: its tail on nb and its 191 dac units on nd, drains near the source nodes
xtail t nb 0 0 sg13_lv_nmos w=6u l=2u ng=3
vt t 0 0.5
xunits k nd 0 0 sg13_hv_nmos w=191u l=8u ng=191
vk k 0 0.55

.control
alter vmid acmag = 1
ac dec 40 1k 1g
alter vmid acmag = 0
alter imid acmag = 1
ac dec 40 1k 1g
let tv = -ac1.v(x)/ac1.v(fb)
* i(vmid) flows on into x and the rest of the injected unit into fb
let iy = ac2.i(vmid)
let ti = iy/(1 - iy)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac dc_gain_db find vdb(loop) at=1k
meas ac ugf when loop_mag=1 fall=1
meas ac phase find loop_phase at=ugf
let phase_margin_deg = 180 + phase
let unity_gain_mhz = ugf/1e6
echo "loop_gain_db = $&dc_gain_db"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
