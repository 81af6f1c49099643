drift-trim calibration with EN held high through a 100 us input ramp, and with VDDL rising after VIN
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/hyst_comp.sp
.include ../circuits/bias.sp
.include ../circuits/cal_logic.sp
.param vdd=3.3 vddl=1.2
.options method=gear reltol=1e-4

* supplies, the input through the pin impedance
vramp vsrc 0 pwl(0 0 100u {vdd})
rsrc vsrc vin 50m
cpin vin 0 10u
vdl vddl_src 0 pwl(0 {vddl} 1 {vddl})
rdl vddl_src vddl 1

* reference and the soft-start input
vrefs vrefs 0 0.9
rref vrefs vref 1k
vps inps 0 0.9
rps inps inp 1k

* rail 2 input, swept up and down once calibration is over
vns inns 0 pwl(0 0.88 120u 0.88 124u 0.92 128u 0.88)
rns inns inn 1k

* clock from the logic supply
vclk clks 0 pulse(0 {vddl} 20n 0.3n 0.3n 62.2n 125n)
rclk clks clka 50
xclk clk clka vddl 0 sg13g2_buf_1

* en tied to vddl
xbias vin 0 vddl ib1 ib2 ib3 bias_ok bias
xload2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=2u
xload3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=2u
xcmp vin 0 vddl inp inn vref ib1 cal t4 t3 t2 t1 t0 out hyst_comp
xcal vddl 0 clk vddl bias_ok out 0 cal t4 t3 t2 t1 t0 u4 u3 u2 u1 u0 run ready cal_logic
cout out 0 10f

.save v(vin) v(inp) v(inn) v(out) v(run) v(cal) v(ready) v(bias_ok) v(vddl) v(t4) v(t3) v(t2) v(t1) v(t0)

.control

* input ramp with the logic supply up
tran 10n 129u
meas tran level find v(vddl) at=10u
meas tran full find v(vsrc) at=119u
set logic = "$&level"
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

* vddl rising 20 us after the input, en with it
alter @vramp[pwl] = [ 0 0 1u 0 1.01u $&full ]
alter @vdl[pwl] = [ 0 0 20u 0 21u $logic ]
tran 10n 42u
let half = $logic/2
let logichalf = v(vddl) - half
let okhalf = v(bias_ok) - half
let readyhalf = v(ready) - half
meas tran tlogic when logichalf=0 rise=1
meas tran tok when okhalf=0 rise=1
meas tran tready_late when readyhalf=0 rise=1

* outputs before bias_ok, the trim code from the end of the vddl edge
let early = time lt tok
let settled = early * (time gt 21.5e-6)
let run_early = v(run)*early
let cal_early = v(cal)*early
let ready_early = v(ready)*early
let low_bits = (v(t3) + v(t2) + v(t1) + v(t0))*settled
let high_bit = v(t4)*settled + $logic*(1 - settled)
meas tran run_max max run_early
meas tran cal_max max cal_early
meas tran ready_max max ready_early
meas tran low_bits_max max low_bits
meas tran high_bit_min min high_bit
let logic_bias_ok_us = (tok - tlogic)*1e6
let late_ready_us = (tready_late - tok)*1e6
let outputs_low = (run_max lt half) * (cal_max lt half) * (ready_max lt half)
let midscale = (high_bit_min gt half) * (low_bits_max lt half)
let logic_reset = outputs_low * midscale
echo "logic_bias_ok_us = $&logic_bias_ok_us"
echo "late_ready_us = $&late_ready_us"
echo "logic_reset = $&logic_reset"
rusage all
.endc
.end
