* supplies, clock, inductor and output capacitors of the converter benches

* input and logic supplies, each behind an ammeter
vsup vsup 0 {vdd}
rsup vsup vin_pin 50m
cpin vin_pin 0 10u
vmin vin_pin vin 0
vlog vlog 0 {vddl}
rlog vlog vddl_pin 0.1
cdl vddl_pin 0 1u
vmdl vddl_pin vddl 0

* reference
vrefs vrefs 0 0.9
rref vrefs vref 1k

* clock, 0.3 ns edges
vclk clks 0 pulse(0 {vddl} {clock_delay} 0.3n 0.3n 62.2n 125n)
rclk clks clk 50

* inductor, q of 30 at 1 mhz
lind lx1 lxm {lind}
rdcr lxm lx2 60m
rpar lx1 lx2 476

* rail capacitors
resr1 vo1 c1 5m
cout1 c1 0 {cout}
resr2 vo2 c2 5m
cout2 c2 0 {cout}

* solver
* chgtol sits below the charge of a logic node (a few ff at 1.2 v), so that edges which no source
* schedules, such as the end of the ground phase or a ZC trip, limit the step, and every deck keeps
* its step to 1 ns. a step across such an edge that newton cannot close stops the run, because the
* osdi devices of ngspice start each shorter retry from the failed iterate.
.options chgtol=1e-15
* klu, with a 1e12 ohm shunt that gives every node, such as a stack node between two devices in deep
* cut-off at -40 c, a path to ground
.options klu rshunt=1e12

* breakpoints every 0.5 ns from 8.5 to 15 ns after each clock edge, through the end of the ground phase
* and the start of turn 2 at every corner. they carry no signal and only hold the step short where the
* handovers start.
vsteps steps 0 pwl(0 0 {clock_delay} 0 {clock_delay+8.5n} 0 {clock_delay+9n} 0 {clock_delay+9.5n} 0
+ {clock_delay+10n} 0 {clock_delay+10.5n} 0 {clock_delay+11n} 0 {clock_delay+11.5n} 0 {clock_delay+12n} 0
+ {clock_delay+12.5n} 0 {clock_delay+13n} 0 {clock_delay+13.5n} 0 {clock_delay+14n} 0 {clock_delay+14.5n} 0
+ {clock_delay+15n} 0 {clock_delay+71n} 0 {clock_delay+71.5n} 0 {clock_delay+72n} 0 {clock_delay+72.5n} 0
+ {clock_delay+73n} 0 {clock_delay+73.5n} 0 {clock_delay+74n} 0 {clock_delay+74.5n} 0 {clock_delay+75n} 0
+ {clock_delay+75.5n} 0 {clock_delay+76n} 0 {clock_delay+76.5n} 0 {clock_delay+77n} 0 {clock_delay+77.5n} 0
+ {clock_delay+125n} 0) r={clock_delay}
rsteps steps 0 1meg
