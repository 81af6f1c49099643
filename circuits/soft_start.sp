.subckt soft_start VIN VSS VREF VO2 EN RUN SS

* enable level shifter
XMenup en_n VSS VIN VIN sg13_hv_pmos w=0.5u l=20u ng=1 ; weak pull-up, about 2 ua
XMendn en_n EN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; wins over the pull-up with en at 1.08 v

* pre-bias select
* prebias is at vin while en is high and run is low.
XMpreup prebias VSS VIN VIN sg13_hv_pmos w=0.5u l=20u ng=1
XMprerun prebias RUN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMpreoff prebias en_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* switches
XMclear SS en_n VSS VSS sg13_hv_nmos w=1u l=2u ng=1 ; long channel, about 10 pa at 125 c
XMtrack SS prebias VO2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; no drain-source voltage once ss settles

* filter
* 3 mohm, because the gate current of both comparators' input pairs, about 0.2 na each at 125 c, flows
* through it. 10 mohm moved ss by 1.36 mv at fast and 3.6 v.
XRfilter VREF SS VSS rhigh w=0.5u l=1103u b=0
XCfilter SS VSS cap_cmim w=105.4u l=105.4u ; 16.7 pf, 50 us with the resistor

.ends
