.subckt bias VIN VSS VDDL IB1 IB2 IB3 BIAS_OK

* beta multiplier
XN1 VN VN VSS VSS sg13_hv_nmos w=4u l=2u
XN2 VP VN RS VSS sg13_hv_nmos w=4u l=2u m=4
XR RS VSS VSS rppd w=1u l=85u ; rppd for its small temperature coefficient, 5 ua at typ
XP1 VP VP VIN VIN sg13_hv_pmos w=4u l=5u ; long, so the outputs follow at 2 v more drain voltage
XP2 VN VP VIN VIN sg13_hv_pmos w=4u l=5u

* start-up
XS1 SU VSS VIN VIN sg13_hv_pmos w=0.5u l=40u ; weak pull-up, well under 1 ua
XS2 SU VN VSS VSS sg13_hv_nmos w=4u l=2u
XS3 VP SU VN VSS sg13_hv_nmos w=1u l=1u

* outputs
XO1 IB1 VP VIN VIN sg13_hv_pmos w=4u l=5u
XO2 IB2 VP VIN VIN sg13_hv_pmos w=4u l=5u
XO3 IB3 VP VIN VIN sg13_hv_pmos w=4u l=5u

* ready timer
* the timer charges from the reference itself, so ready rises a few us after
* the currents and never while the loop is stuck at zero.
XT VC VP VIN VIN sg13_hv_pmos w=0.5u l=20u ; about 0.1 ua into 2 pf
XCT VC VSS cap_cmim w=36u l=36u
XTR VC SU VSS VSS sg13_hv_nmos w=1u l=1u
XD OKN VC VSS VSS sg13_hv_nmos w=1u l=1u
XPU OKN VSS VDDL VDDL sg13_lv_pmos w=0.3u l=8u
XOK BIAS_OK OKN VDDL VSS sg13g2_inv_1
.ends
