bias start-up from a slow VIN ramp and from a fast VIN step
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/bias.sp
.param vdd=3.3 vddl=1.2
.options method=gear reltol=1e-4

* supplies, the input through the pin impedance
VRAMP vsrc 0 pwl(0 0 1m {vdd})
RSRC vsrc vin 50m
CPIN vin 0 10u
VDL vddl_src 0 {vddl}
RDL vddl_src vddl 1

XBIAS vin 0 vddl ib1 ib2 ib3 bias_ok bias

* receiving stages behind current probes: the comparators' bias stacks and the zcd diode
VM1 ib1 d1 0
VM2 ib2 d2 0
VM3 ib3 d3 0
XS1 d1 d1 n1 0 sg13_hv_nmos w=1u l=8u
XN1 n1 n1 0 0 sg13_lv_nmos w=2u l=2u
XS2 d2 d2 n2 0 sg13_hv_nmos w=1u l=8u
XN2 n2 n2 0 0 sg13_lv_nmos w=2u l=2u
XL3 d3 d3 0 0 sg13_hv_nmos w=2u l=1u
XLOAD ok_load bias_ok vddl 0 sg13g2_inv_1

.control
save v(vsrc) v(vin) v(vddl) v(bias_ok) i(vm1) i(vm2) i(vm3)

* slow ramp, 1 ms to the full input
tran 2u 1.04m
meas tran t29_slow when v(vin)=2.9 rise=1
meas tran i1_slow find i(vm1) at=1.04m
meas tran i2_slow find i(vm2) at=1.04m
meas tran i3_slow find i(vm3) at=1.04m
let e1 = abs(i(vm1)/i1_slow - 1)
let e2 = abs(i(vm2)/i2_slow - 1)
let e3 = abs(i(vm3)/i3_slow - 1)
let e12 = (e1 + e2 + abs(e1 - e2))/2
let emax = (e12 + e3 + abs(e12 - e3))/2
meas tran tin_slow when emax=0.1 cross=last
meas tran vfull find v(vsrc) at=1.04m
set full = "$&vfull"
let okhalf = v(bias_ok) - v(vddl)/2
meas tran tok_slow when okhalf=0 rise=1
meas tran bias_ok_vin_v find v(vin) when okhalf=0 rise=1
* entering the band before VIN reaches 2.9 V counts as zero
let late = (tin_slow - t29_slow)*1e6
let settle_slow_us = (late + abs(late))/2
let bias_ok_slow_us = (tok_slow - t29_slow)*1e6
echo "settle_us = $&settle_slow_us"
echo "bias_ok_slow_us = $&bias_ok_slow_us"

* slow fall from the full input to 2 v
alter @VRAMP[pwl] = [ 0 $full 20u $full 1.02m 2 ]
tran 2u 1.02m
let okhalf = v(bias_ok) - v(vddl)/2
meas tran bias_ok_off_vin_v find v(vin) when okhalf=0 fall=1

* fast step, 10 ns at the source
alter @VRAMP[pwl] = [ 0 0 1u 0 1.01u $full ]
tran 10n 41u
meas tran t29_fast when v(vin)=2.9 rise=1
meas tran i1_fast find i(vm1) at=41u
meas tran i2_fast find i(vm2) at=41u
meas tran i3_fast find i(vm3) at=41u
let e1 = abs(i(vm1)/i1_fast - 1)
let e2 = abs(i(vm2)/i2_fast - 1)
let e3 = abs(i(vm3)/i3_fast - 1)
let e12 = (e1 + e2 + abs(e1 - e2))/2
let emax = (e12 + e3 + abs(e12 - e3))/2
meas tran tin_fast when emax=0.1 cross=last
let okhalf = v(bias_ok) - v(vddl)/2
meas tran tok_fast when okhalf=0 rise=1
let late = (tin_fast - t29_fast)*1e6
let settle_fast_us = (late + abs(late))/2
let bias_ok_fast_us = (tok_fast - t29_fast)*1e6
echo "settle_us = $&settle_fast_us"
echo "bias_ok_fast_us = $&bias_ok_fast_us"
rusage all
.endc
.end
