input stage switching an inductor through both edges of LX1

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/input_stage.sp

.param vdd=3.3 vddl=1.2
.param period=125n start=20n ontime=46n
.param current=0.12 rloop={0.5+0.06+0.15}
.param vlstart={-current*rloop} vlrun={vdd*ontime/period-current*rloop}
.options method=gear reltol=1e-4

* supplies
VSUP sup 0 {vdd}
RSUP sup VIN 50m
CVIN VIN 0 10u
VLOG logic 0 {vddl}
RLOG logic VDDL 0.2
CVDDL VDDL 0 100n
VQIN VIN vinstage 0
VQDL VDDL vddlstage 0
VQLX lx1stage LX1 0

* commands as the phase sequencer makes them, LS_ON the inverse of HS_ON
VHS hssrc 0 pulse(0 {vddl} {start} 0.3n 0.3n {ontime-0.3n} {period})
RHS hssrc hsa 50
XBHS hson hsa VDDL 0 sg13g2_buf_2
XILS lson hson VDDL 0 sg13g2_inv_1

XIN vinstage 0 vddlstage lx1stage hson lson input_stage

* inductor with its current held near the full-load value
* the source steps after the operating point, which has LS on and the current flowing
VL lsrc 0 pwl(0 {vlstart} {start} {vlstart} {start+0.3n} {vlrun})
RL lsrc lout 0.5
L1 LX1 lmid 2.2u
RLP LX1 lmid 476
RDCR lmid lout 60m

* every node is saved for the terminal stress of the hv devices
.save all
.save @n.xin.xh3p.nsg13_hv_pmos[ids] @n.xin.xl3p.nsg13_hv_pmos[ids]
.tran 0.1n {start+5*period}

.control
run
set filetype=binary
write stress.raw
shell python3 $ROOT/measure/stress.py .

meas tran logic_level avg v(VDDL) from=0 to=5e-9
let half = logic_level / 2
let high_drive = v(vinstage) - v(xin.hg)
let low_drive = v(xin.lg)

* driver delays, command at half the logic level to one volt of gate drive
meas tran hs_command_on when v(hson)=$&half rise=4
meas tran hs_command_off when v(hson)=$&half fall=4
meas tran ls_command_on when v(lson)=$&half rise=4
meas tran ls_command_off when v(lson)=$&half fall=4
meas tran hs_on_gate when high_drive=1 rise=1 td=$&hs_command_on
meas tran hs_off_gate when high_drive=1 fall=1 td=$&hs_command_off
meas tran ls_on_gate when low_drive=1 rise=1 td=$&ls_command_on
meas tran ls_off_gate when low_drive=1 fall=1 td=$&ls_command_off
let hs_on_delay_ns = (hs_on_gate - hs_command_on) * 1e9
let hs_off_delay_ns = (hs_off_gate - hs_command_off) * 1e9
let ls_on_delay_ns = (ls_on_gate - ls_command_on) * 1e9
let ls_off_delay_ns = (ls_off_gate - ls_command_off) * 1e9
let dead_hs_to_ls_ns = (ls_on_gate - hs_off_gate) * 1e9
let dead_ls_to_hs_ns = (hs_on_gate - ls_off_gate) * 1e9

* LX1 excursions outside the rails, after the HS turn-off and in the dead time before the HS turn-on
let edge_end = hs_command_off + 10e-9
meas tran lx1_low min v(LX1) from=$&hs_command_off to=$&edge_end
let lx1_below_vss_v = -lx1_low
let on_edge_end = hs_command_on + 10e-9
meas tran lx1_low_before_hs min v(LX1) from=$&hs_command_on to=$&on_edge_end
let lx1_below_vss_before_hs_v = -lx1_low_before_hs

* charge and loss over one whole period
meas tran period_start when v(hson)=$&half rise=3
meas tran period_stop when v(hson)=$&half rise=4
let stage_power = v(vinstage) * i(VQIN) + v(vddlstage) * i(VQDL) - v(LX1) * i(VQLX)
meas tran inductor_current avg i(L1) from=$&period_start to=$&period_stop
meas tran stage_energy integ stage_power from=$&period_start to=$&period_stop
meas tran input_charge integ i(VQIN) from=$&period_start to=$&period_stop
meas tran high_gate_charge integ @n.xin.xh3p.nsg13_hv_pmos[ids] from=$&period_start to=$&period_stop
meas tran low_gate_charge integ @n.xin.xl3p.nsg13_hv_pmos[ids] from=$&period_start to=$&period_stop
let stage_loss_mw = stage_energy / (period_stop - period_start) * 1e3
let hs_gate_charge_pc = abs(high_gate_charge) * 1e12
let ls_gate_charge_pc = abs(low_gate_charge) * 1e12

echo "hs_on_delay_ns = $&hs_on_delay_ns"
echo "hs_off_delay_ns = $&hs_off_delay_ns"
echo "ls_on_delay_ns = $&ls_on_delay_ns"
echo "ls_off_delay_ns = $&ls_off_delay_ns"
echo "dead_hs_to_ls_ns = $&dead_hs_to_ls_ns"
echo "dead_ls_to_hs_ns = $&dead_ls_to_hs_ns"
echo "lx1_below_vss_v = $&lx1_below_vss_v"
echo "lx1_below_vss_before_hs_v = $&lx1_below_vss_before_hs_v"
echo "hs_gate_charge_pc = $&hs_gate_charge_pc"
echo "ls_gate_charge_pc = $&ls_gate_charge_pc"
echo "stage_loss_mw = $&stage_loss_mw"
rusage all
.endc

.end
