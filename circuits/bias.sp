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
XTU VC UV VSS VSS sg13_hv_nmos w=1u l=1u ; held empty while the input is low
XTL VC LA VSS VSS sg13_hv_nmos w=1u l=1u ; held empty while vddl is absent
XD OKN VC VSS VSS sg13_hv_nmos w=1u l=1u
XPU OKN VSS VDDL VDDL sg13_lv_pmos w=0.3u l=8u
XOK BIAS_OK OKN VDDL VSS sg13g2_inv_1

* logic supply detector
* la is high while vddl is absent, so the timer restarts from empty whichever supply comes last.
XLU LA VP VIN VIN sg13_hv_pmos w=0.5u l=20u ; about 0.1 ua
XLD LA VDDL VSS VSS sg13_hv_nmos w=1u l=1u ; wins from about 0.6 v of vddl

* input level detector
* q1 and q2 carry equal currents where vs is near 1.06 v, the level at which the pair is flat over
* temperature, and uv is low above it. the timer stays empty until then.
XRT1 VIN G VSS rhigh w=1u l=257u ; g at 3/4 of the input for the cascodes
XRT2 G VS VSS rhigh w=1u l=378u ; with xrt1 and xrb, a trip near 2.77 v at about 2 ua
XRB VS NH VSS rhigh w=1u l=388u
XRH NH VSS VSS rhigh w=1u l=22u ; about 0.1 v of hysteresis, shorted while uv is high
XSH NH UV VSS VSS sg13_hv_nmos w=1u l=1u
XCF VS VSS cap_cmim w=26u l=26u ; 1 pf, 0.3 us with the divider, a filter against spikes on the input

* bandgap pair
* eight separate pairs, because the kit draws one area error for each instance whatever its size.
* the thermal nodes are tied to vss. the pair dissipates microwatts, and with the model's
* self-heating the start-up runs stopped with timestep too small.
XQ1A K1 VS EC VSS VSS npn13G2_5t Nx=1
XQ1B K1 VS EC VSS VSS npn13G2_5t Nx=1
XQ1C K1 VS EC VSS VSS npn13G2_5t Nx=1
XQ1D K1 VS EC VSS VSS npn13G2_5t Nx=1
XQ1E K1 VS EC VSS VSS npn13G2_5t Nx=1
XQ1F K1 VS EC VSS VSS npn13G2_5t Nx=1
XQ1G K1 VS EC VSS VSS npn13G2_5t Nx=1
XQ1H K1 VS EC VSS VSS npn13G2_5t Nx=1
XQ2A K2 VS E2 VSS VSS npn13G2_5t Nx=8
XQ2B K2 VS E2 VSS VSS npn13G2_5t Nx=8
XQ2C K2 VS E2 VSS VSS npn13G2_5t Nx=8
XQ2D K2 VS E2 VSS VSS npn13G2_5t Nx=8
XQ2E K2 VS E2 VSS VSS npn13G2_5t Nx=8
XQ2F K2 VS E2 VSS VSS npn13G2_5t Nx=8
XQ2G K2 VS E2 VSS VSS npn13G2_5t Nx=8
XQ2H K2 VS E2 VSS VSS npn13G2_5t Nx=8
XR1 E2 EC VSS rhigh w=1u l=79u ; 0.3 to 1.2 ua a side at the trip
XR2 EC VSS VSS rhigh w=1u l=305u ; ratio to xr1 set for the flattest trip from -40 to 125 c

* collector loads
* cascodes from g hold both collectors above the base and at most 1 v over the emitters, inside
* the model's 1.6 v limit. with q2 straight on its mirror the collector rose to 3.5 v, and a
* slow 3.6 v run stopped with timestep too small.
XC1 CA G K1 VSS sg13_hv_nmos w=1u l=1u
XC2 CB G K2 VSS sg13_hv_nmos w=1u l=1u
XMA CA CA VIN VIN sg13_hv_pmos w=4u l=16u ; long and large, for matching
XMB CB CB VIN VIN sg13_hv_pmos w=4u l=16u

* current comparison and flag
XM1 Z CA VIN VIN sg13_hv_pmos w=4u l=16u
XM2 W CB VIN VIN sg13_hv_pmos w=4u l=16u
XNW W W VSS VSS sg13_hv_nmos w=2u l=32u
XNZ Z W VSS VSS sg13_hv_nmos w=2u l=32u
XKZ Z VN VSS VSS sg13_hv_nmos w=0.5u l=25u ; tens of na from the reference, so z is low while q1 and q2 are off
XPS UV Z VIN VIN sg13_hv_pmos w=1u l=1u
XKU UV VN VSS VSS sg13_hv_nmos w=0.5u l=5u
.ends
