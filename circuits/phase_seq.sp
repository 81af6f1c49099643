.subckt phase_seq VDDL VSS CLK RUN H1 H2 ZC VL HS_ON LS_ON S1_ON S2_ON MG_ON RCH BLANK

* ground phase
* silicided poly, because its +3100 ppm/k cancels the spread of r and c between the slow cold and
* the fast hot corner. 11.4k with 1p reaches the inverter threshold in 8.6 to 9.7 ns at the corners,
* where an 80k rppd timer took 9.8 to 15 ns and left hs too little of turn 1 at slow and 3.0 v.
xrg CLK rc_g VSS rsil w=0.5u l=20u b=39
xcg rc_g VSS cap_cmim w=25.8u l=25.8u
xckb ckb CLK VDDL VSS sg13g2_inv_1
xdn dn rc_g VDDL VSS sg13g2_inv_1
xg g CLK dn VDDL VSS sg13g2_and2_1
xgd gd g VDDL VSS sg13g2_dlygate4sd3_1
xgx gx g gd VDDL VSS sg13g2_or2_1
xrch RCH g gd MG_ON VDDL VSS sg13g2_and3_1 ; recharge only once mg is on

* period reset
xrsb rstb gx RUN VDDL VSS sg13g2_nor2b_1
xrst rst rstb VDDL VSS sg13g2_inv_1
xrnb runb RUN VDDL VSS sg13g2_inv_1

* valley current sampled at the end of g
xvls vls VL g VDDL VSS sg13g2_dlhq_1

* rail taken this period
xu1 u1 rst u1b VDDL VSS sg13g2_nor2_1
xu1b u1b take1 u1 VDDL VSS sg13g2_nor2_1
xu2 u2 rst u2b VDDL VSS sg13g2_nor2_1
xu2b u2b take2 u2 VDDL VSS sg13g2_nor2_1

* last rail taken, kept from period to period
xl l take2 runb lb VDDL VSS sg13g2_nor3_1
xlb lb take1 l VDDL VSS sg13g2_nor2_1

* start condition
* a rail may start from zero or negative current only where a high-side pulse
* follows at once, so in turn 1 of a period with no surplus
xt1p t1 ckb dn VDDL VSS sg13g2_nor2_1
xt1n t1_n t1 VDDL VSS sg13g2_inv_1
xgo go t1_n sur ZC VDDL VSS sg13g2_o21ai_1
xblk blk pkb rstb go VDDL VSS sg13g2_nand3_1

* take and handover
* with no rail hungry, positive current goes on into the rail served last
xidl idle H1 H2 ZC VDDL VSS sg13g2_nor3_1
xy1 y1 u2 H2 VDDL VSS sg13g2_nand2_1
xw1 w1_n H1 y1 l idle VDDL VSS sg13g2_a22oi_1
xt1k take1 w1_n u1 blk VDDL VSS sg13g2_nor3_1
xy2 y2 u1 ckb VDDL VSS sg13g2_nand2_1
xy3 y3 H1 y2 VDDL VSS sg13g2_nand2_1
xw2 w2_n H2 y3 lb idle VDDL VSS sg13g2_a22oi_1
xt2k take2 w2_n u2 blk VDDL VSS sg13g2_nor3_1

* active rail
xa1 a1 u1b lb VDDL VSS sg13g2_nor2_1
xa2 a2 u2b l VDDL VSS sg13g2_nor2_1

* park
* armed by positive current after g, which ZC reads low also while blanked in a high-side pulse
xzp zpos rst ZC VDDL VSS sg13g2_nor2_1
xarm arm pk rst armb VDDL VSS sg13g2_nor3_1
xarmb armb zpos arm VDDL VSS sg13g2_nor2_1
xsp sp ZC arm VDDL VSS sg13g2_and2_1
xpk pk g runb pkb VDDL VSS sg13g2_nor3_1
xpkb pkb sp pk VDDL VSS sg13g2_nor2_1

* surplus of the last period, held through turn 1
xsd sur_d any ha_n pkb VDDL VSS sg13g2_and3_1
xsur sur sur_d ckb VDDL VSS sg13g2_dlhq_1

* high side in turn 1
* turn 1 starts from the delayed clock, so no sliver of HS_ON precedes g
xha ha_n a1 H1 a2 H2 VDDL VSS sg13g2_a22oi_1
xx2 x2 ha_n vls pk sur VDDL VSS sg13g2_nor4_1
xhs HS_ON t1 rstb x2 VDDL VSS sg13g2_and3_1
xlso LS_ON HS_ON VDDL VSS sg13g2_inv_1

* output switches, break before make against mg
xany any a1 a2 VDDL VSS sg13g2_or2_1
xreq req any rstb pkb VDDL VSS sg13g2_and3_1
xrqd req_d req VDDL VSS sg13g2_dlygate4sd3_1 ; 0.4 ns on top of the boot driver lag keeps both handovers to mg break before make
xmg MG_ON req req_d VDDL VSS sg13g2_nor2_1
xs1 S1_ON a1 req req_d VDDL VSS sg13g2_and3_1
xs2 S2_ON a2 req req_d VDDL VSS sg13g2_and3_1

* zcd blanking, through each high-side pulse and 9 to 13 ns past it, which covers the LS turn-on and the zcd recovery
* the nmos empties the rc at once, so a short pulse still gets its full blank
xrb LS_ON rc_b VSS rppd w=0.5u l=225u b=0
xcb rc_b VSS cap_cmim w=8.2u l=8.2u
xmb rc_b HS_ON VSS VSS sg13_lv_nmos w=1u l=0.13u
xbl BLANK LS_ON rc_b VDDL VSS sg13g2_nand2_1

* wire estimates, 3 ff a net inside the block
cwckb ckb VSS 3f
cwdn dn VSS 3f
cwg g VSS 3f
cwgd gd VSS 3f
cwgx gx VSS 3f
cwrstb rstb VSS 3f
cwrst rst VSS 3f
cwrunb runb VSS 3f
cwvls vls VSS 3f
cwu1 u1 VSS 3f
cwu1b u1b VSS 3f
cwu2 u2 VSS 3f
cwu2b u2b VSS 3f
cwl l VSS 3f
cwlb lb VSS 3f
cwt1 t1 VSS 3f
cwt1_n t1_n VSS 3f
cwgo go VSS 3f
cwblk blk VSS 3f
cwidle idle VSS 3f
cwy1 y1 VSS 3f
cww1_n w1_n VSS 3f
cwtake1 take1 VSS 3f
cwy2 y2 VSS 3f
cwy3 y3 VSS 3f
cww2_n w2_n VSS 3f
cwtake2 take2 VSS 3f
cwa1 a1 VSS 3f
cwa2 a2 VSS 3f
cwzpos zpos VSS 3f
cwarm arm VSS 3f
cwarmb armb VSS 3f
cwsp sp VSS 3f
cwpk pk VSS 3f
cwpkb pkb VSS 3f
cwsur_d sur_d VSS 3f
cwsur sur VSS 3f
cwha_n ha_n VSS 3f
cwx2 x2 VSS 3f
cwany any VSS 3f
cwreq req VSS 3f
cwreq_d req_d VSS 3f
.ends
