drift-trim phase sequencer: ground phase, recharge window and blanking against the clock
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/phase_seq.sp
.param vdd=3.3 vddl=1.2

* logic supply
vlog vlog 0 {vddl}
rlog vlog vddl 0.2
cdl vddl 0 100n

* clock, 0.3 ns edges, and run after the operating point
vclk clks 0 pulse(0 {vddl} 20n 0.3n 0.3n 62.2n 125n)
rclk clks clk 50
vruns runs 0 pwl(0 0 10n 0 10.3n {vddl})
rrun runs runa 50
xrun run runa vddl 0 sg13g2_buf_1

* rail 1 hungry from the start, satisfied at 100 ns into each of the next two periods,
* the current positive through every ground phase
vh1 h1s 0 pwl(0 {vddl} 120n {vddl} 120.3n 0 200n 0 200.3n {vddl} 245n {vddl} 245.3n 0)
rh1 h1s h1a 50
xh1 h1 h1a vddl 0 sg13g2_buf_1
xh2 h2 0 vddl 0 sg13g2_buf_1
xzc zc 0 vddl 0 sg13g2_buf_1
xvl vl 0 vddl 0 sg13g2_buf_1

xseq vddl 0 clk run h1 h2 zc vl hs_on ls_on s1_on s2_on mg_on rch blank phase_seq

* next stages: each driver's input inverter and level-shifter pull-down, the zcd's blanking gate
vsup vsup 0 {vdd}
rsup vsup vin 0.5
.subckt driver_input IN VIN VDDL
xinv inb IN VDDL 0 sg13g2_inv_1
xpull shift IN 0 0 sg13_hv_nmos w=16u l=0.45u
rpull VIN shift 100k
.ends
xlhs hs_on vin vddl driver_input
xlls ls_on vin vddl driver_input
xls1 s1_on vin vddl driver_input
xls2 s2_on vin vddl driver_input
xlmg mg_on vin vddl driver_input
xlr1 rch vin vddl driver_input
xlr2 rch vin vddl driver_input
xlbl lbl blank lbl vddl 0 sg13g2_nor2_1
cwhs hs_on 0 10f
cwls ls_on 0 10f
cws1 s1_on 0 20f
cws2 s2_on 0 20f
cwmg mg_on 0 10f
cwrch rch 0 20f

.tran 0.1n 400n

.control
run
meas tran logic_level avg v(vddl) from=0 to=5n
let half = logic_level/2
let ground_ns = 1e3
let rch_lead_ns = 1e3
let rch_tail_ns = 1e3
foreach period 2 3
  meas tran clock_rise when v(clk)=$&half rise=$period
  meas tran mg_up when v(mg_on)=$&half rise=1 from=$&clock_rise
  meas tran mg_down when v(mg_on)=$&half fall=1 from=$&clock_rise
  meas tran rch_up when v(rch)=$&half rise=1 from=$&clock_rise
  meas tran rch_down when v(rch)=$&half fall=1 from=$&clock_rise
  let ground = (mg_down - clock_rise)*1e9
  let lead = (rch_up - mg_up)*1e9
  let tail = (mg_down - rch_down)*1e9
  if ground < ground_ns
    let ground_ns = ground
  end
  if lead < rch_lead_ns
    let rch_lead_ns = lead
  end
  if tail < rch_tail_ns
    let rch_tail_ns = tail
  end
end
meas tran hs_up when v(hs_on)=$&half rise=1
meas tran hs_down when v(hs_on)=$&half fall=1
let hs_ceiling_pct = (hs_down - hs_up)/125n*100
meas tran blank_down when v(blank)=$&half fall=1 from=$&hs_down
let blank_after_hs_ns = (blank_down - hs_down)*1e9
meas tran blank_in_ground max v(blank) from=150n to=153n
let blank_low_in_ground = blank_in_ground lt half
echo "ground_ns = $&ground_ns"
echo "rch_lead_ns = $&rch_lead_ns"
echo "rch_tail_ns = $&rch_tail_ns"
echo "blank_low_in_ground = $&blank_low_in_ground"
echo "blank_after_hs_ns = $&blank_after_hs_ns"
echo "hs_ceiling_pct = $&hs_ceiling_pct"
.endc
.end
