Design notes
============

Each entry is a failure met while building the converter, with its cause and fix. The first five sections come from the first cut, the later ones from the second. Runs named here were made by hand at the typical corner unless a corner is given, all on the schematic unless the layout is named.

Power stage
-----------

- **k below target.** A CB of 160 pF (7.3 Cg) gave k = 0.853, because the recharge PMOS n-well, the floating driver and the wiring add about 6 pF on BST. CB was raised to 211 pF, which gives k = 0.889 at typical and 0.872 at fast, 3.6 V (boot bench).
- **Slow latch edge in the level shifters.** The weak PMOS latch rose slowly, so MG turned off 2.0 ns and the recharge gate 2.4 ns after their commands, and S overlapped MG. Each driver now starts from the latch node that a pull-down drives at turn-off, and the latch was strengthened.
- **No dead time from HS to LS.** The interlock sensed the HS gate at too low a threshold and left 0.02 ns. The sensing gate was skewed, which gives 0.87 ns at typical.
- **Floating latch with LX2-gated clamps.** Tried to limit oxide stress in the level shifters, it stuck mid-rail because the clamp floor (LX2 + 1.1 V) sits above the latch threshold. It was dropped, and the stress remains open (see below).

Comparator, bias and divider
----------------------------

- **DAC unit half a step.** The centre and hysteresis currents came out doubled (35 mV offset, 10 mV hysteresis). The unit is now a quarter step, with the mirror diode at m = 32.
- **Body effect of the degenerated pair.** The two sources sit at different voltages, so the step was 1.13 times too large. Rs was shortened to absorb it.
- **Delay of 20 and 28 ns.** The mirror load swung the first-stage output by about 1.3 V. Diode loads with a cross pair at 0.75 of the diodes bring it to 9 and 14 ns at 5 mV overdrive.
- **Code-dependent offset from a fixed-threshold second stage.** The trip did not fall at equal first-stage outputs (step 2.9 mV, offset -15 mV at 125 C). Each side's current is now compared at a rail-to-rail node.
- **Weak logic high.** OUT reached only 1.08 V at VDDL 1.2 V. The pull-up was weakened and the pull-down strengthened.
- **Comparator current over its budget.** One comparator drew 53.6 uA at typical against its 50 uA, because the DAC was a fixed centre of 15.5 steps on S2 against bits switched on to S1, so the pair carried 15.5 to 46.5 steps of DAC current (9.1 to 27.2 uA) on top of its 15 uA tail. Cutting the tail to 10 to 13 uA or narrowing the output mirrors met the figure and every comparator row (45.1 uA at a 10 uA tail), but each such netlist made a converter run stop or fail its operating point: iq at typical 3.3 V stopped at 4.11 us on a ZC rise with the 10 uA tail, and the operating point of the inrush or park run at slow 3.0 or 3.6 V failed with every other cut tried. Each bit is now steered to S1 or S2 by a pair of switches and an inverter of its trim bit, with half the units, and the centre device is gone. The trim curve is the same, the pair carries 15.5 steps at every code, and one comparator draws 41.0 uA at typical (comparator bench). The delay at slow 3.0 V rose from 17.1 to 19.3 ns. The iq run finished at three clock phases (0.376 mA), the slow park and inrush runs at 3.0 and 3.6 V kept their operating points and figures, and the trimmed offset was at most 1.0 mV at slow 3.0 V and fast 3.6 V (trim, 20 samples) and 0.99 mV over temperature at typical (trim_drift). In the sign-off of this netlist the trimmed offset was at most 1.08 mV, the offset with the code found at the other end of the temperature range 1.61 mV (slow, against 1.27 mV before), and the delay 19.27 ns (slow, 0.73 ns inside its limit).
- **Comparator bench stopped when both comparators tripped together.** At the slow corner the comparator bench stopped with timestep too small at 1.69 us, where both comparators trip at the same instant, with the 15 uA tail at 3.6 V and with an intermediate 10 uA tail at 3.0 V. It ran with either comparator removed, with trap integration or with rail 1's ramp moved by 50 ns. The comparator of the product stops there at slow, 3.6 V, a supply at which the comparator_delay row is not run, since that row runs each corner at its own supply.
- **Bias spread.** A beta multiplier with rhigh gave 2.4 to 14.4 uA over the corners. rppd gives 3.7 to 7.2 uA.
- **BIAS_OK before VIN reached 2.9 V at fast.** The timer current was halved.

Zero-current detector, soft start and calibration logic
-------------------------------------------------------

- **d_cosim bit order.** ivlng puts the first node of a vector on its MSB, so the outputs came out scrambled and the sequencer never started. The wrapper module is written MSB first.
- **ZCD offset of about +30 mV.** Mirroring the load from the IB diode left the two branches at different drain voltages. The pair is now symmetric, with its own matched PMOS load on the reference side.
- **ZCD false trip at fast after blanking.** With LX1 at -3 mV, ZC rose as BLANK fell, because the gain stage ran at half the reference current density and the gate node recharged slowly after LX1 fell. The densities were matched and the reference branch doubled to 20 uA.
- **Soft-start clear switch too weak.** At W = 0.5 um it held SS 1.2 mV above VSS with EN low. It is now 1 um wide.
- **SS pulled down by gate current.** The soft-start bench, with both comparators' input switches and input devices as its load, left SS 1.36 mV below VREF at fast, 3.6 V, nearly all of it the gate tunnelling current of the two lv input devices (0.22 nA each at 125 C) through the 10 Mohm filter. The filter is now 3 Mohm with 16.7 pF, which keeps 50 us and leaves 0.49 mV (0.81 mV with the resistors and capacitors at their slow corner, ff and 125 C).
- **Icarus $isunknown on a concatenation.** It returned 1 for known values, so the testbench compares a reduction XOR with 1'bx.

Phase sequencer and converter bench
-----------------------------------

- **HS sliver at the clock edge.** Turn 1 was taken from CLK itself, which rose before G and produced a 0.2 ns HS pulse at every period start. Turn 1 now starts from the delayed clock (CLK and not the RC-delayed copy).
- **Converter run too slow.** With reltol = 1e-4 and the trtol that XSPICE imposes (below), one microsecond of the converter took six minutes, and the operating point fell back to a transient one. The two D flip-flops of the sequencer were replaced by latches transparent while CLK is low, which hold through turn 1, and the sequencer went from 321 to 273 MOS. With xtrtol restored the run at reltol = 1e-4 advances about 0.45 us a minute while switching (typical, one thread).
- **KLU stopped the converter run.** With KLU the run ended at 1.9 us with a singular matrix on a trim output and "timestep too small". The converter bench uses the default sparse solver.
- **XSPICE cut trtol to 1.** The d_cosim instance of the calibration logic makes ngspice reduce trtol to 1, which multiplies the time points. ``set xtrtol=7`` restores the usual truncation tolerance, and the transient part of a short run went from 58 s to 37 s.
- **Latches powered up metastable.** The operating point left the last-rail latch and the park latch of the sequencer with both outputs at 0.59 V, because neither had a reset that is active while RUN is low. The park latch and the last-rail latch are now also cleared while RUN is low.
- **Timestep too small at the handover from MG.** The converter run stops at a ground-phase end, or at a mid-period handover, while inductor current flows and a rail takes over from MG: ngspice fails to converge on the first step of the switching cascade and then cuts the step until the 10 uF rail and input capacitors make the matrix ill-conditioned. The same transition passes in the boot bench and in the input-stage bench on their own. The point of failure moves with any change of the step sequence (the stop time, the maximum step, a resistor model elsewhere), so no single cause was found. Runs with reltol = 1e-4 lasted longest (to 12.07 us at typical, after the rail 1 step), against 3.4 to 3.7 us for the default reltol with steps of 1 ns and 0.5 ns. The converter bench uses reltol = 1e-4 with 1 fF on every node; runs that still stop are listed in ``signoff/pending`` with the time at which they stopped. In the whole sign-off run with these settings the typical runs stopped at 5.41, 9.78 and 18.16 us (3.0, 3.3 and 3.6 V), fast 3.0 V at 23.53 us, the slow runs reached the 85-minute limit, and the fast 3.6 V run finished with regulating = 1.
- **iq run stopped at its first ground-phase end.** With the default reltol the iq bench stopped at 3.41 us with "timestep too small", the same failure as the converter bench. It now uses the converter bench's settings (reltol = 1e-4, 1 fF on every node) and gives 0.350 mA at typical.

Power stage, second cut
-----------------------

- **Floating latch stuck at the clamp level.** The LX2-gated clamps stop a pull-down 0.9 to 1.3 V above LX2. With strong latch NMOS that level sat below the other inverter's threshold, so the latch never flipped. Long 1 um by 2 um latch NMOS keep the threshold at least 0.4 V above the clamp level at every corner.
- **Released stack loading the rising latch node.** At each edge the rising latch node had to charge the cascode and pull-down of its released stack through its clamp, so both latch nodes hovered near LX2 + 1 V for up to 3 ns. A cross-coupled hv PMOS pair now precharges the released stack to VIN, and the recharge turn-on fell from 3 to 6 ns to under 3 ns.
- **Boot bench operating point.** With the floating latches the operating point failed and fell back to a transient one, which pulled the preset rail down to 0.64 V. A nodeset of BST at the input voltage fixes it. The converter benches set BST by an initial condition instead, because a nodeset there made ngspice solve the operating point twice and the second attempt failed.
- **VIN-domain latch kick.** The falling gate of a level-shifter pull-down pushed its low node 0.16 V below VSS, which is 3.76 V across the latch PMOS at 3.6 V. 4 um latch NMOS now hold the node.
- **LX1 undershoot with the smaller switches.** With HS halved, LX1 falls in about 0.3 ns, and the old 1.1 ns HS-to-LS dead time let it reach -1.6 V. A less skewed LS enable gives 0.2 to 0.9 ns.
- **Boot bench without the second rail.** With only the 1.2 V switch on LX2, the dead-time rise reached VO1 + 1.4 V and BST 6.3 V. The bench now places the 0.9 V rail's off switch as one hv NMOS with its gate at LX2.
- **Body terminals over 3.6 V.** Every hv NMOS of the floating domain has its body on VSS while its drain or gate rides up to BST, and S1 or S2 holds its gate 4.4 V above its VSS body while it conducts, so the largest voltage between any two terminals is 5.1 to 6.1 V. Without the body pairs it is 3.2 to 3.55 V at 3.0 V and 3.80 V at 3.6 V. An isolated p-well on LX2 under the floating NMOS would remove the body pairs but changes the plan, so the stress rows stay open.
- **Isolated wells for the floating domain.** Two further attempts were made on the schematic, judged on the boot bench with the switch's schematic in place of its extraction. The floating-domain NMOS went into one isolated p-well on LX2 (the kit's isolbox), each shifter cascode into its own well on its source, and the body of S into a well that XBG ties to VO while the gate is up and XBL ties to LX2 when LX2 is below VO. Each deep n-well is tied to its own p-well, so a conducting body diode has no collector. The largest voltage fell to 3.18 to 3.52 V at 3.0 V and at typical 3.3 V, but stayed at 3.758 V (fast 3.6 V) and 3.770 V (slow 3.6 V). There the VIN-domain nodes of the shifters and the MG driver overshoot VSS and VIN by 20 to 130 mV, and the ground switch alone reaches 3.68 to 3.73 V. Hold devices on the cascode sources brought slow 3.6 V to 3.677 V but delayed the turn-on of S by up to 0.7 ns. The switched body also lowers the threshold of the off S2, whose leakage at 0.36 V across it rose from 2.4 uA to 0.30 mA at ff and 125 C. The change is not in the product, because it still misses at 3.6 V, it costs that leakage, and the drawn switch has no isolated wells. Meeting 3.6 V needs a driver rail below VIN for the shifters and the MG driver.

Losses at 50/50 mA
------------------

The breakdown below comes from the 200-period make tran runs with the extracted switch, averaged over whole clock periods of the 50/50 mA window (``measure/losses.py``). The output delivers 105 mW. Each conduction loss is the switch's drop times the inductor current while it conducts, and the rest is what the input delivers beyond the output, the change of stored energy and the listed losses, which is gate drive, switching overlap and the controller (0.384 mA at 3.3 V, 1.3 mW). All three columns come from the runs of the fourth cut, the slow one from the run with the clock edge at 20.10 ns.

.. list-table::
   :header-rows: 1

   * - loss (mW)
     - typical, 3.3 V, 25 C
     - slow, 3.0 V, -40 C
     - fast, 3.6 V, 125 C
   * - HS conduction
     - 2.42
     - 2.96
     - 2.38
   * - LS conduction
     - 1.76
     - 1.25
     - 2.10
   * - LX1 dead time
     - 0.04
     - 0.31
     - 0.00
   * - S1 conduction
     - 1.13
     - 1.36
     - 1.56
   * - S2 conduction
     - 2.80
     - 3.74
     - 1.51
   * - MG conduction
     - 2.77
     - 4.02
     - 2.45
   * - LX2 dead time
     - 0.05
     - 0.05
     - 0.09
   * - inductor
     - 4.52
     - 4.46
     - 5.98
   * - gate drive, overlap and controller
     - 7.15
     - 6.46
     - 10.65
   * - efficiency
     - 82.3 %
     - 81.0 %
     - 79.7 %

- **Stored energy left in the rest.** The first breakdown took the rest as input less output less the listed losses, without the change of stored energy over the window, which the efficiency figure does take off. The window starts 1.5 us after the second load step, where the rails still move by about a millivolt, and 10 uF at 1.2 V holds 12 nJ a millivolt, which over a 3 us window is 4 mW. The rest then came out at -4.16 mW (typical, 3.0 V), -0.12 mW (fast, 3.6 V) and 20.2 mW (slow, 3.0 V). With the change of the inductor's and the rail capacitors' energy taken off it is 7.35 to 10.62 mW at the five conditions run, against about 8.5 mW of gate drive and controller in the budget (same make tran runs, read again from their tables).
- **LX2 dead-time loss counted against the wrong rail.** The first breakdown took every moment without a commanded switch as conduction into VO2, so the fading channel of MG, with LX2 below VO2, came out as a gain of 0.37 mW. Below VO2 the loss is now LX2 times the current.

Comparator, second cut
----------------------

- **Trim step that moved with temperature.** The lv DAC units run in weak inversion, where their drain-induced threshold shift moved the step by about 8 % between -40 and 125 C. Every DAC unit is now one 1 um by 8 um hv finger, so the bits, the mirror diode and the extra units share one current density.
- **Offset drift of the loads.** With the code found at one end of the temperature range, the offset at the other end reached 2.68 mV at slow (trim_drift, sample 5). The diode and cross-pair loads were enlarged to 1.5 um by 1.5 um, and the worst figure over 15 samples is now 1.27 mV (trim_drift at typical, slow and fast).
- **A whole step left by the search.** A binary search ends on one side of the two levels that bracket the offset. During CAL half a step is added on the reference side, so each trial tests the midpoint between its code and the one below, and the trim bench leaves at most 1.18 mV over 60 samples.
- **BIAS_OK long before the input is up.** The slow-ramp case of the start-up bench shows BIAS_OK rising 530 to 573 us before VIN reaches 2.9 V at every corner, at about 1 V of input, because its timer charges from the bias reference and does not look at VIN. Calibration started then would trim comparators that cannot work. The settling row is met, since it judges the bias currents only. The comparators keep their thresholds and hysteresis from 2.0 V (slow) to 2.55 V (fast), and the bias currents come within 10% of their final values from 2.23 to 2.64 V (comparator bench at a reduced input, start-up ramp). An input-level detector was built, a divider of VIN against a bandgap pair of eight separate npn13G2 pairs (Nx 1 against 8) that held the timer empty below about 2.8 V, with 0.1 V of hysteresis. On its own bench BIAS_OK rose at 2.788 to 2.848 V at every corner and fell at about 2.69 V, with a 33 mV sigma under mismatch. With it the operating point of the short starts at the slow corner also failed in ngspice's transient fallback (park at 3.6 V, inrush at 3.6 V, and park at 3.0 V once a nodeset of the detector was added), where it had converged before, so it was taken out again. The case stands in ``signoff/pending``.

Drawn switch
------------

- **Generator placement.** Magic's generators place a device by the lower-left corner of its guard ring's centre line, not by its centre, so the first straps missed every strip. Each device is offset by its ring's half size.
- **M2 spacing at gate bars.** Source and drain vias over the whole finger came 0.105 um from the gate bars' M2 (M2.b). They now cover 80 % of the finger.
- **Notches at gate landings.** A gate wire landing between two contacts of a gate bar left 0.11 um notches. Wires land on a contact, and when the two devices of an inverter differ in finger parity the wider-finger device takes the extra finger.
- **Kit via procedures.** The kit's via procedures read the box in internal units and refused every via while the script worked in microns. The script switches units around each call.
- **A device per finger.** Magic's own extraction kept 1,383 devices, about fifty times the switch's share of a converter run. make core merges parallel fingers and that netlist is given to the sign-off as the extraction.
- **MIM unit size.** Magic's cap_cmim generator stops at 30 um a side. Its limits are raised to 75 um, which the MIM.g rule (5,625 um2) allows.
- **Stubs under the M3 minimum area.** The narrow-finger stub rule caught 2 um fingers too and gave eight M3.d errors. Stubs now apply only below about 1.7 um.
- **Kit fringe estimate counted twice.** The kit's MOS models add an estimate of the gate fringe unless pre_layout=0, and Magic had already extracted that fringe. It cost about 2 pF on the switch gate and 0.5 ns at turn-off, so the extraction writes pre_layout=0.
- **No well capacitance from Magic.** The kit's Magic rules extract no n-well to substrate capacitance. The draw script records each PMOS well outline by its body net and the extraction adds one zero-bias junction capacitor a well net (131 fF on NW).
- **Gate resistance of a multi-finger schematic device.** The kit's hv NMOS adds a 35 ohm gate resistance once an instance, and a finger count does not divide it, so the schematic's 800-finger switch had 35 ohm in series with its whole gate and its G node ran about 0.55 ns ahead of the channel. The merged extraction writes the fingers as a multiplier, which divides it. The other large switches are still schematics written with ng.

Converter, second cut
---------------------

- **Newton never recovered once it failed.** Every converter run that stopped did so on the first step across an edge that no source schedules: the end of the ground phase (timed by the RC of the sequencer) or a ZC trip. With ``set ngdebug`` the fatal time point showed NaN in at least ten Newton iterations and none before it. The OSDI devices take their voltages from the last Newton iterate (ngspice's OSDI load reads ``CKTrhsOld``), so after one diverged attempt every shorter retry started from the diverged point and the step was cut to 1e-20 s. The cure is to keep Newton from failing. ``chgtol`` is set to 1e-15 C, below the charge of a logic node, so that the truncation error of the sequencer's own edges limits the step ahead of the cascade, and the maximum step is 1 ns, so that no step spans a whole comparator trip and handover. At the default ``chgtol`` (1e-14 C) the step reached 1 to 2.4 ns across those edges.
- **Recharge before MG was on.** The sequencer's own bench showed RCH rising 0.2 to 0.45 ns ahead of MG_ON, because RCH followed the ground phase through one delay cell and MG_ON through four gates. RCH is now the AND of the ground phase, its delayed copy and MG_ON, which puts it 0.3 to 0.7 ns after MG_ON at every corner.
- **Blanking through the ground phase.** ZC was blanked through G, so the sequencer could not tell at the end of G whether the inductor still carried positive current, and BLANK fell for about 1 ns at each G end before HS rose. The ZCD is now blanked only through each HS pulse and after it. The park latch is armed only by positive current seen after G, so a ZC that stays high through G cannot park the period.
- **ZC tripped by the LX1 edge.** With the first, shorter blanking after HS, ZC fired while LX1 was still settling after LS took over and parked periods that still carried positive current. The blanking delay is now an rppd RC of 225 um, which ends 8.7 to 13.4 ns after HS turns off over the corners (sequencer bench, blank_after_hs_ns).
- **CPU time of a converter run.** With the settings above the typical 3.3 V run finished its 200 periods in 3,828 s of one core (139,903 time points, 605,871 iterations, about 700 points a period), and after the comparator change in 4,957 s (176,390 points) on a fully loaded machine, so four to five times the 15 minutes that a converter run may take. A time point costs about 27 ms, 4.3 iterations of roughly 600 PSP devices at about 10 us each, and the static devices cost as much as the switching ones because ngspice's OSDI load has no bypass. The slow 3.0 V run took 7,660 s to reach 18.47 us. The short starts were cut from 24 to 12 periods to fit CI, and take 250 to 400 s each at typical and fast. The budget stays open (``signoff/pending``, ``converter_cpu``), and CI stops each 200-period run after 2 minutes (the sign-off's patience factor is 1 unless a configuration sets it), so that the rest of the sign-off fits its time.
- **Converter runs far over their CPU time.** A 200-period run takes 4,100 to 5,700 s of one core at the typical and fast conditions and 11,358 to 12,644 s at slow, against 15 minutes. At typical 3.3 V a running period takes about 730 time points, two thirds of them at the rising clock edge, the end of G with its handover and the falling clock edge, and 81% of the time goes into the evaluation of 606 MOS, 287 of them in the sequencer. With ``chgtol`` at its default 1e-14 C a 10-period run took 34% less time and did not stop at three clock phases, but the 200-period run stopped at 12.69 us as H1 crossed the logic threshold while the converter was parked, and the same stop came back with ten times the iteration limit. A 5 ns maximum step on top saved 2%, and trap integration stopped all three short runs. With ``chgtol`` at 3e-15 C one 200-period run finished in 4,148 s, but its loss rest rose from 8.6 to 15.1 mW and its efficiency fell from 82.4 to 81.9%, so the energy bookkeeping was no longer trusted and the setting was not taken. Tolerances alone cannot bring the run to 15 minutes, because even 350 points a period at the present cost of a point gives about 2,500 s. The converter rows therefore have no CI figure and stand in ``signoff/pending``.
- **Operating point at the slow corner.** At ss, -40 C and 3.0 V the operating point of the converter fails in gmin and source stepping, with or without initial conditions, a nodeset of the input-stage latches, more iterations, a larger gmin or a 1e11 ohm shunt on every node. It converges without the input stage or without both output switches, and with a 1e9 ohm shunt, which would pull the soft-start node 1% low. ngspice then falls back to its transient operating point, which drops every .ic, so the short starts began from empty rails (park at slow: 100% rail error). The park and inrush benches now preset the rails and the soft-start node from sources behind switches that open at 5 ns, which holds in either kind of operating point. Whether the transient fallback itself converges changed with the order in which Magic had written the extracted switch's capacitors, which differed from one `make core` to the next, so the extraction now sorts them by their nets. The short starts that still fail at the slow corner are listed in ``signoff/pending``.
- **Duty ceiling at the slow corner.** In the first 200-period run at slow, 3.0 V, HS ran to the end of the clock-high half in every period once rail 1 stepped to 50 mA (duty 0.356 from 17.9 to 18.4 us), the average inductor current reached only 36.7 mA against 55 mA of load, and VO1 fell to 1.187 V and was still falling when ngspice stopped the run at 18.47 us with "timestep too small". HS conducts only in the rest of the clock-high half after G, so its duty is at most (62.5 ns - G)/125 ns. At the slow corner G lasts 18.4 ns, which leaves 35%, while 1.2 V from 3.0 V needs 40% and the switch drops on top. Most of G was the RC of the timer (80 kohm rppd and 0.2 pF), which reached the inverter threshold in 9.8 ns at fast and 15.0 ns at slow, since the kit's slow corner puts the larger R and C together with -40 C. The timer is now silicided poly (11.4 kohm) with 1 pF, because its +3100 ppm/K makes R smaller in the cold and larger in the heat and cancels that spread, so the RC part takes 8.6 to 9.7 ns and G lasts 10.0 ns (fast) to 12.9 ns (slow) on the sequencer bench. HS may then conduct for up to 39.7% of the period at slow. At the crossings G is 9.5 ns (ss, -40 C, bcs), 14.5 ns (ff, 125 C, wcs) and 16.8 ns (ss, 125 C). The 200-period run at slow, 3.0 V then finished with regulating = 1: HS conducted for 38.3% of the last 3 us at 50/50 mA, the inductor current averaged 120.5 mA, the rails held within 0.366% and 0.508%, and the efficiency was 80.1% (make tran, extracted switch, 11,358 s of one core).
- **Input-stage stress at 3.6 V.** The input_stage bench's stress figure is set by HS drain-source in the two dead times, where LX1 fell to -0.37 to -0.96 V before LS conducted, and at 3.6 V also by every LS conduction, in which LX1 sits at -I R_LS and leaves HS drain-source and LS gate-drain at 3.62 V. Two attempts shortened the dead times, first by taking each enable from the pull-down edge of its latch with 2.5 times wider sensing pairs, then with about 25 fF on each latch node and a hold and a keeper in the LS enable. They met 3.0 V at every corner (3.14 to 3.50 V) but left 3.67 to 3.73 V at 3.6 V, and LS then overlapped the end of the LX1 fall at 3.6 V, which cost 2.6 mW in the stage bench and about 1 mW at typical 3.3 V. They were not taken into the product. A single hv device from VIN to LX1 cannot meet the row at 3.6 V, which needs a driver rail below VIN and a cascoded HS.
- **Gate-source minimum read on the turn-on edge.** The converter run gave 2.365 V at fast, 3.0 V against 2.581 V from the boot bench. The converter measurement started each conduction at the first sample where the gate had reached 90% of BST - LX2, which at 2.62 V of CB is 2.36 V by construction, while the boot bench starts 3 ns after that point. Both now judge from 3 ns after the gate reaches 90%, and the same waveform gives 2.591 V.
- **Inrush run stopped at a handover.** With the 10 uA comparator tail (comparator current over its budget, above) the inrush run at typical 3.3 V stopped at 0.964 us with "timestep too small", 6.6 ns after a turn-2 handover from S1 to S2 that carried 0.177 A, while the floating drivers were switching. It is the same failure as the ground-phase ends, on the first steps of a switching cascade that no source schedules.

Bias and calibration reset, third cut
-------------------------------------

- **BIAS_OK at about 1 V of input.** The timer charged from the bias reference alone, so with EN held high through a 1 ms input ramp the search trimmed comparators that had no headroom. The input-level detector of the second cut (a divider of VIN against a bandgap pair of eight npn13G2 pairs, 0.1 V of hysteresis) again holds the timer empty until VIN is near 2.8 V. BIAS_OK rises at 2.788 to 2.848 V on the 1 ms ramp and falls at 2.688 to 2.693 V on a 1 ms fall (start-up bench, typical 3.3 V and slow and fast at 3.0 and 3.6 V). A second flag, pulled up from the reference and down by an hv NMOS on VDDL, empties the timer while VDDL is absent, so BIAS_OK comes one timer delay after the later of the two supplies.
- **Reset missed before the first clock edge.** With EN and BIAS_OK given their values in their declarations, Icarus applied them without an event, the asynchronous reset saw no falling edge, and every output stayed unknown until the first rising clock edge. The testbench now drives both inputs from its initial block at t = 0, which Icarus schedules as an event, and the outputs are at their reset values before the first edge.
- **Operating point of the park start at slow.** With the 1e12 ohm shunt on every node, the park start at ss, -40 C and 3.0 V failed its operating point in gmin and source stepping and then in the transient fallback, before the detector went in. With the detector, and with the timer and detector nodes held by sources that let go at 5 ns, the DC solution of the inrush start converges by dynamic gmin stepping at 3.0 and 3.6 V. The park start at 3.0 V still fails in DC and succeeds in the transient fallback, and at 3.6 V it fails in both. A 1e10 ohm shunt made the park start at 3.0 V fail in both as well, so the shunt is not the cause. The park DC solution at 3.6 V converges by dynamic gmin stepping with both rails preset at 0.3 V or 24 mV above target at the comparators, and fails with 6 or 12 mV, also with H1 and H2 held low, so the failure follows the comparators' inputs near their thresholds and not the bias. The park start stays open at slow 3.6 V.
- **Enable-ramp bench past its time.** The bench ran the 129 us input ramp and the 42 us late-VDDL case in one deck, with the 8 MHz clock throughout, at reltol = 1e-4 and a 10 ns print step, which is also ngspice's largest step. It took about 75 time points a clock period, nearly all of them at the two clock edges, where every corner of the clock source cuts the step to a tenth and the step then only doubles, so the typical run did not finish in ten minutes. At the default reltol and a 100 ns largest step it took 46 points a period, but stopped with timestep too small at 126.06 us, on the step across the comparator's rising trip in the offset sweep. A run at reltol = 1e-4 with chgtol = 1e-13 C stopped at the same step, since the truncation test scales chgtol by reltol and the charge floor was the same. The benches now keep reltol = 1e-4 for Newton and set chgtol = 1e-12 C, and keep the 10 ns largest step so that no step spans a comparator trip. That leaves about 38 points a period and 3.1 iterations a point. Against a run at the default chgtol and a 100 ns largest step the trimmed offset at typical moved from 1.063 to 1.070 mV. The late-VDDL case is a bench of its own (late_vddl), so the two cases run side by side. The ramp bench now takes 236, 248 and 253 s of one core at typical, slow and fast, and the late-VDDL bench 72, 84 and 77 s, on a shared machine. At slow the operating point of both, at zero input, comes from ngspice's transient fallback.

Converter, third cut
--------------------

The runs below are 200-period make tran decks with the extracted switch at typical 3.3 V unless named otherwise, made beside other runs on the 8-core machine, on the netlist before the input-level detector and the leaner sequencer went in unless an entry names the netlist of the third cut.

- **KLU's DC iteration.** With ``.options klu`` the DC iteration of the converter decks failed at the typical corner too, where Sparse had converged by gmin stepping. Dynamic and true gmin stepping and source stepping stopped on singular matrices at the inner node of the ground-phase timer's silicided-poly resistor, at PSP noise nodes and at a sequencer net. The 1e12 ohm shunt on every node did not cure them. ngspice then fell back to a pseudo-transient of 100 ns steps over 10 us, and from that state a 40 ns deck (maximum step 5 ns, default chgtol, no breakpoints) stopped with "timestep too small" at the first ground-phase end in 4 of 8 runs with the clock edge at 20.00 to 20.35 ns in 0.05 ns steps. With the pseudo-transient in 10 ns steps and no DC iteration before it (``optran 0 0 0 10n 10u 0``) none of the 8 stopped, and the park start at slow 3.0 and 3.6 V, whose DC iteration and default fallback had both failed with KLU, gave il_min -0.050 and -0.055 mA with both rails within 0.660%. The decks took their operating point that way until the detector and the new sequencer went in (next entry but one). KLU with the 1e12 ohm shunt on every node moved the soft-start figure at fast 3.6 V from 0.4905 to 0.5038 mV (soft_start bench, whose own deck has neither). On the BIAS_OK timer (about 0.1 uA) and the trim reference the shunt carries picoamperes.
- **Ground-phase-end stops at the default chgtol.** With KLU, chgtol at its default 1e-14 C and no forced breakpoints, the typical and slow 3.0 V runs stopped at 10.15 and 10.03 us, 8.5 and 10 ns after a rising clock edge, where RCH falls and both recharge level shifters flip. 6 us runs with a 2 and a 5 ns maximum step stopped at 2.65 and 3.90 us, 7.6 ns after an edge. With RCH held low in both switches the 40 ns deck never stopped, and with 1 fF on every node (``cshunt``) it did not stop either, while 1 fF on every net of the netlist, without the inner nodes of the devices, made its operating point fail. The PSP103 source has no ``$limit``, and ngspice 45's OSDI interface evaluates each device at the last Newton iterate with no predictor, so an iteration that diverges across a level-shifter flip leaves every shorter retry starting from the diverged point. With the breakpoints every 0.5 ns through the end of G kept, one of two typical runs (clock edges at 20.00 and 20.05 ns) stopped at 18.63 us, and the one that finished took 3,148 s (107,557 points, 377,371 iterations) and gave 82.48% against 83.33% for the tight setting, 0.85 points apart. The decks therefore keep chgtol at 1e-15 C with the breakpoints.
- **Operating point of the short starts with the detector and the new sequencer.** With both in, the pseudo-transient in 10 ns steps failed at its first time point at slow for park at 3.0 and 3.6 V and inrush at 3.6 V. The BIAS_OK timer node and the detector's Z node were preset from a source at the full input through 0.01 ohm switches, so while the pseudo-transient charged VIN from zero through the pin they forward-biased the drain junctions of the PMOS on them into VIN (the slow 3.6 V park run named xreg.xbias.z). The presets now follow VIN. A pseudo-transient from zero with every source at full value must also solve the charging of the 10 uF pin and rail capacitors through 50 and 10 mohm in its first step, and with 1 ns steps it still failed for inrush at slow 3.0 V, at 0.5 ns for the same run, and at 2 ns for park at slow 3.0 V. The decks now try the DC iteration first and fall back to a pseudo-transient of 1 ns steps over 1 us (``optran 1 1 1 1n 1u 0``). With that, the DC iteration converged by dynamic gmin stepping for the typical converter deck and park start and for both slow inrush starts, the slow park starts took the pseudo-transient, and the 40 ns typical deck did not stop in any of 8 runs with the clock edge at 20.00 to 20.35 ns.
- **CPU time with KLU.** At the tight setting the typical run took 4,723 s of one core, 168,597 points and 563,938 iterations, 674 points a running period and 450 a calibration period, and gave the same figures as before within the scatter of the switching pattern (rails 0.497 and 0.597%, ripple 6.30 mV, cross-regulation 4.99 mV, 83.33%). The slow 3.0 V run stopped at 15.47 us, 72 ns after an edge, after 2,803 s (97,079 points, 645,332 iterations, up to 950 points a period once rail 1 carried 50 mA), where the Sparse runs at slow had finished. On 8 us at typical KLU took 1,063 s against 1,168 s for Sparse, at 134,405 and 134,451 iterations, so at typical its gain is about 9% an iteration. A converter run stays far over its 30 minutes, and CI still stops each one after 1 minute.
- **Stops at the tight setting with KLU.** On the netlist of the third cut (detector, reset and leaner sequencer) the typical 3.3 V make tran run regulated from READY at 3.15 us with both rails within 0.51%, and stopped at 18.50 us, 3.4 ns before rail 2 steps to 50 mA, after 3,368 s, 106,404 points and 696,102 iterations. The slow 3.0 V run on the same netlist finished with regulating = 1, rails within 0.446% and 0.568% and 80.7% (5,459 s, 189,277 points, 627,640 iterations). With KLU, two of the four 200-period runs at the tight setting stopped, where none of the seven Sparse runs of the second cut had. The runs that stopped took 6.5 to 6.9 iterations a point and those that finished 3.3 to 3.5. No Sparse run has been made on this netlist, so whether KLU itself raises the iteration count under load is open.

Phase sequencer, third cut
--------------------------

The sequencer was rebuilt from inverting gates, with the two dlhq latches replaced by a22oi latches and the AND and OR gates folded into their neighbours, which took it from 287 to 245 MOS. The first four entries below were found by comparing the new netlist with the previous one gate by gate under random inputs that respect the zcd (ZC low while BLANK is high and while VL is high, VL low while HS conducts), before any transistor run.

- **Valley sample lost when RUN rose in turn 1.** The first valley latch was cleared while RUN was low, like the other latches. When RUN rose after the end of a G in which VL was high, the sample was gone and HS started above the valley limit. The latch is now cleared while CLK is low instead, when nothing reads it, which also settles it at an operating point with the clock low.
- **A take at the start of G.** rst cleared the u latches one gate before it reached the take gates through the enable and blk gates, so with a rail hungry a take pulse slipped through at every G start and could flip the last-rail latch. rst now enters both take gates directly.
- **S2 pulse when RUN fell during a conduction.** S1 and S2 read the last-rail latch, and that latch, cleared by RUN directly, moved four gates before req fell, so S2 pulsed for a few gate delays while S1 turned off. The clear now waits for req to fall.
- **HS pulse at a take.** The hunger of the active rail was read from l and lb, which are both low for one gate while the latch flips, so a take that changed the rail in turn 1 let HS_ON pulse once before it turned on. It is now read from the inverted latch outputs, which overlap at a take.
- **Operating point of the slow inrush start.** Both slow inrush runs (3.0 and 3.6 V) lose their operating point with this netlist, while both slow park runs keep theirs. Gmin and source stepping fail there as before, and ngspice's transient fallback stops with "timestep too small" on vin_pin, the node that every such stop names, after every node of the iterate has gone NaN. A transient from zero with the sources applied at once stopped at 363.7 ns with the previous and with the new sequencer alike, so it does not show where the fallback fails. With the set of the arm latch gated by rst, as in the previous netlist, the fallback converged at slow 3.0 V, but once that net had its 3 fF wire estimate both slow runs failed again, so the change was not kept. With the timer and detector presets following VIN and the DC iteration tried first (Converter, third cut), both slow inrush starts converge by dynamic gmin stepping (sign-off, 271.7 and 270.1 mA peak).

Turn boundary, fourth cut
-------------------------

- **Duty ceiling at the hot slow crossing.** HS conducted only in the rest of the clock-high half after G, so its duty was at most (62.5 ns - G)/125 ns. At ss, 125 C and 3.0 V with the passives at wcs, a crossing that the specification's ranges allow, the silicided-poly timer gives its longest G, 17.0 ns, which left 36.4% at the sequencer output (sequencer bench). A 200-period run there held HS at that ceiling in every period at 50/50 mA and ended 6.5 us after the second load step with VO1 1.79% low and still falling (make tran, extracted switch, 5,320 s of one core). The full_load bench holds the rails at 1.1785 and 0.9027 V through calibration with both loads at 50 mA and lets them go at RUN. VO1 then fell by 1.1 mV/us and was 2.39% low 3 us later, with HS at 37.0% and 102 mA in the inductor for 105 mA of load (1,025 s of one core, 41,461 time points). A shorter G had no room, since G is 9.8 ns at ss, -40 C, bcs and already under 8 ns at ff and tt, -40 C, bcs (``crossing_ground_phase``). Turn 1 now ends when the timer follows the clock down instead of at the falling clock edge, and turn 2, the valley latch, the surplus latch and the handover of rail 1 follow the same boundary (two gates, 245 to 249 MOS in the sequencer). The timer's delay then cancels between the two ends of turn 1, and HS may conduct for 47.3% of the period at that crossing and 47.3 to 49.1% over tt, ss and ff at -40 and 125 C with bcs and wcs passives (sequencer bench, hs_ceiling_pct). On the full_load bench at the same crossing VO1 rose by 2.0 mV/us from the release and stayed within 1.87% of target, with HS at 42.6% and 144 mA in the inductor (1,056 s of one core).
- **Stops at the start of turn 2.** The handover of rail 1 to rail 2 at the start of turn 2 moved from the falling clock edge, where the clock source's breakpoints hold the step short, to 8.8 to 10.9 ns after it, an edge that no source schedules. With breakpoints after the rising edge only, the full_load bench at ss, 125 C, 3.0 V (rail 1 preset, trim code at midscale, 3 us) stopped with "timestep too small" at 1.971 us, 13.9 ns after a falling edge, in 1 of 4 runs with the clock edge at 20.00 to 20.15 ns, and 200-period runs stopped at 5.97 us at typical 3.3 V, 8.3 ns after a falling edge at the end of turn 1, and at 20.69 us at fast 3.6 V, in turn 1. The breakpoints every 0.5 ns from 8.5 to 15 ns are now placed after the falling edge too. With them none of the same 4 full_load runs stopped, nor the calibrated full_load run, and the 200-period runs finished at typical 3.3 V and fast 3.6 V. Of four slow 3.0 V runs with the clock edge at 20.00 to 20.15 ns, two finished and two stopped, at 22.95 us with 8 mA left in a served-last turn of rail 2, just above the 7 mA at which ZC parks the period, and at 12.14 us while the converter was parked after the rail 1 step. They resemble the stops at a ZC trip and while parked that the earlier netlists showed, and neither lies at the start of turn 2. The runs that stopped took 6.3 and 6.5 iterations a time point, those that finished 3.2 to 3.3.
- **Operating point of the slow park start.** With the new sequencer the park start at ss, -40 C and 3.0 V failed its DC iteration as before, and the pseudo-transient fallback then failed on a singular matrix at the inner node of the ground-phase timer's silicided-poly resistor, where the previous netlist had converged. A fallback of 2 us, of 0.5 us or of 0.5 ns steps failed alike, as did the DC iteration without gmin and source stepping. The pseudo-transient alone, or with the supplies ramped over its first 100 ns or 1 us, converged. The decks now ramp the supplies over the first 100 ns of the fallback, and the park start at slow 3.0 V converged in 5 of 5 runs with the rail 1 preset moved by -0.2 to +0.2 mV. The whole park run there gives il_min -0.145 mA with the rails within 0.661% (sign-off).
