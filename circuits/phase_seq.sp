.subckt phase_seq VDDL VSS CLK RUN H1 H2 ZC VL HS_ON LS_ON S1_ON S2_ON MG_ON RCH BLANK

* ground phase
* silicided poly, because its +3100 ppm/k cancels the spread of r and c between the slow cold and
* the fast hot corner. 11.4k with 1p reaches the inverter threshold in 8.6 to 9.7 ns at the corners,
* where an 80k rppd timer took 9.8 to 15 ns and left hs too little of turn 1 at slow and 3.0 v.
xrg CLK rc_g VSS rsil w=0.5u l=20u b=39
xcg rc_g VSS cap_cmim w=25.8u l=25.8u
xckb ckb CLK VDDL VSS sg13g2_inv_1
xdn dn rc_g VDDL VSS sg13g2_inv_1
xg_n g_n CLK dn VDDL VSS sg13g2_nand2_1
xg g g_n VDDL VSS sg13g2_inv_1 ; after g_n, so the valley latch closes without a hazard
xgd_n gd_n g_n VDDL VSS sg13g2_dlygate4sd3_1
xmg_n mg_n MG_ON VDDL VSS sg13g2_inv_1
xrch RCH g_n gd_n mg_n VDDL VSS sg13g2_nor3_2 ; recharge only once mg is on, wide for the two recharge drivers

* period reset
xrst rst g_n gd_n RUN VDDL VSS sg13g2_nand3_1
xclr clear RUN req VDDL VSS sg13g2_nor2_1 ; waits for req, so a fall of RUN ends a conduction before l moves

* turns
* turn 1 runs from the end of g to one timer delay past the falling clock edge, so the high side keeps
* half the period less a few gate delays wherever the timer is slow, as both rails at 50 ma from 3.0 v
* need at ss and 125 c. turn 2 is the rest, with the clock and the timer both low.
xt2_n t2_n ckb dn VDDL VSS sg13g2_nand2_1
xt2 t2 t2_n VDDL VSS sg13g2_inv_1
xturn turn1 dn sur VDDL VSS sg13g2_nor2_1 ; the timer, so no sliver of HS_ON precedes g

* valley current sampled at the end of g
* only turn 1 reads it, so it is cleared in turn 2, which settles it at the operating point
xvls_n vls_n g VL g_n vls VDDL VSS sg13g2_a22oi_1
xvls vls vls_n t2 VDDL VSS sg13g2_nor2_1

* rail taken this period
xu1 u1 rst u1b VDDL VSS sg13g2_nor2_1
xu1b u1b take1 u1 VDDL VSS sg13g2_nor2_1
xu2 u2 rst u2b VDDL VSS sg13g2_nor2_1
xu2b u2b take2 u2 VDDL VSS sg13g2_nor2_1

* last rail taken, kept from period to period
xl l take2 clear lb VDDL VSS sg13g2_nor3_1
xlb lb take1 l VDDL VSS sg13g2_nor2_1

* start condition
* a rail may start from zero or negative current only where a high-side pulse
* follows at once, so in turn 1 of a period with no surplus
xzc_n zc_n ZC VDDL VSS sg13g2_inv_1
xen enable pk rst VDDL VSS sg13g2_nor2_1
xblk blk zc_n turn1 enable VDDL VSS sg13g2_o21ai_1

* take and handover
* with no rail hungry, positive current goes on into the rail served last
* rst blocks a take directly, ahead of the u latches that it clears, so no take slips through at g
xidl idle H1 H2 ZC VDDL VSS sg13g2_nor3_1
xy1 y1 u2 H2 VDDL VSS sg13g2_nand2_1
xw1 w1_n H1 y1 l idle VDDL VSS sg13g2_a22oi_1
xt1k take1 w1_n u1 blk rst VDDL VSS sg13g2_nor4_1
xy2 y2 u1 t2 VDDL VSS sg13g2_nand2_1
xy3 y3 H1 y2 VDDL VSS sg13g2_nand2_1
xw2 w2_n H2 y3 lb idle VDDL VSS sg13g2_a22oi_1
xt2k take2 w2_n u2 blk rst VDDL VSS sg13g2_nor4_1

* park
* armed by positive current after g, which ZC reads low also while blanked in a high-side pulse
xarm arm rst armb VDDL VSS sg13g2_nor2_1
xarmb armb zc_n arm VDDL VSS sg13g2_nor2_1
xpkb pkb ZC arm pk VDDL VSS sg13g2_a21oi_1
xpk pk rst pkb VDDL VSS sg13g2_nor2_1

* active rail and its hunger
* the active rail is the last one taken. last1 and last2 come from the latch output that moves
* second, so they overlap at a take and hungry_n cannot pulse
xany any u1b u2b VDDL VSS sg13g2_nand2_1
xlast1 last1 lb VDDL VSS sg13g2_inv_1
xlast2 last2 l VDDL VSS sg13g2_inv_1
xhun hungry_n last1 H1 last2 H2 VDDL VSS sg13g2_a22oi_1

* surplus of the last period, sampled in turn 2 and held through g and turn 1
* t2_n rises ahead of t2, so the latch closes without a hazard, and it is cleared while RUN is low
xsur_dn sur_dn any hungry_n pkb VDDL VSS sg13g2_nand3_1
xsur sur t2 sur_dn t2_n sur_n VDDL VSS sg13g2_a22oi_1
xsur_n sur_n sur RUN VDDL VSS sg13g2_nand2_1

* high side in turn 1
xhs_go hs_go hungry_n vls pk VDDL VSS sg13g2_nor3_1
xhs_n hs_n turn1 any hs_go VDDL VSS sg13g2_nand3_1
xhso HS_ON hs_n VDDL VSS sg13g2_inv_1
xlso LS_ON HS_ON VDDL VSS sg13g2_inv_1

* output switches, break before make against mg
* s1 reads lb and s2 reads l, the latch output that moves second, so a handover between the rails
* overlaps by a gate
xreq_n req_n any enable VDDL VSS sg13g2_nand2_1
xreq req req_n VDDL VSS sg13g2_inv_1
xrqd req_d req VDDL VSS sg13g2_dlygate4sd3_1 ; 0.4 ns on top of the boot driver lag keeps both handovers to mg break before make
xmg MG_ON req req_d VDDL VSS sg13g2_nor2_1
xsw_n sw_n req req_d VDDL VSS sg13g2_nand2_1
xs1 S1_ON lb sw_n VDDL VSS sg13g2_nor2_2 ; _2, so the series pull-up matches an and3 output
xs2 S2_ON l sw_n VDDL VSS sg13g2_nor2_2

* zcd blanking, through each high-side pulse and 9 to 13 ns past it, which covers the LS turn-on and the zcd recovery
* the nmos empties the rc at once, so a short pulse still gets its full blank
xrb LS_ON rc_b VSS rppd w=0.5u l=225u b=0
xcb rc_b VSS cap_cmim w=8.2u l=8.2u
xmb rc_b HS_ON VSS VSS sg13_lv_nmos w=1u l=0.13u
xbl BLANK LS_ON rc_b VDDL VSS sg13g2_nand2_1

* wire estimates, 3 ff a net inside the block
cwckb ckb VSS 3f
cwt2_n t2_n VSS 3f
cwt2 t2 VSS 3f
cwdn dn VSS 3f
cwg_n g_n VSS 3f
cwg g VSS 3f
cwgd_n gd_n VSS 3f
cwmg_n mg_n VSS 3f
cwrst rst VSS 3f
cwclear clear VSS 3f
cwturn1 turn1 VSS 3f
cwsur sur VSS 3f
cwvls_n vls_n VSS 3f
cwvls vls VSS 3f
cwu1 u1 VSS 3f
cwu1b u1b VSS 3f
cwtake1 take1 VSS 3f
cwu2 u2 VSS 3f
cwu2b u2b VSS 3f
cwtake2 take2 VSS 3f
cwl l VSS 3f
cwlb lb VSS 3f
cwzc_n zc_n VSS 3f
cwenable enable VSS 3f
cwpk pk VSS 3f
cwblk blk VSS 3f
cwidle idle VSS 3f
cwy1 y1 VSS 3f
cww1_n w1_n VSS 3f
cwy2 y2 VSS 3f
cwy3 y3 VSS 3f
cww2_n w2_n VSS 3f
cwarm arm VSS 3f
cwarmb armb VSS 3f
cwpkb pkb VSS 3f
cwany any VSS 3f
cwlast1 last1 VSS 3f
cwlast2 last2 VSS 3f
cwhungry_n hungry_n VSS 3f
cwsur_dn sur_dn VSS 3f
cwsur_n sur_n VSS 3f
cwhs_go hs_go VSS 3f
cwhs_n hs_n VSS 3f
cwreq_n req_n VSS 3f
cwreq req VSS 3f
cwreq_d req_d VSS 3f
cwsw_n sw_n VSS 3f
.ends
