Design review
=============

The plan was reviewed before design work by reading and hand calculation. A second set of cases was raised later against the plan and the specification, and a third review read the first cut as netlists and ran the converter bench again. Each finding is listed with its failing case, severity, fix and the run or test that covers it. "Built" means the fix is in the netlists or logic and the named run exercises it; "pending" means the part that shows it does not exist yet or the row is still missed, and the case stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Soft start held at VSS until enable and charged with 100 us, so a 25 us converter run never made a rail hungry.
     - high
     - SS is tied to VO2 while RUN is low and charges toward VREF with about 50 us (soft_start). The bench presets both rails.
     - Built. tran (function_typ). The model's start from 0 V is pending with the model.
   * - R2
     - Bootstrapped gate-source voltage fell to 2.37 V at the fast corner and 3.0 V.
     - high
     - CB raised to 211 pF for k = 0.89 including driver and n-well charge, a 5 ohm recharge PMOS, G of 8 ns or more, RCH only inside G.
     - Built. boot (boot_vgs_min at fast, 3.0 V) and the drawn switch's own sign-off (core_vgs_min, extracted).
   * - R3
     - A second turn-on of a switch in one period shares an already shared CB and reaches k squared times VCB.
     - high
     - The sequencer sets a taken flag per rail, cleared only in G, so each switch turns on at most once between ground phases and one handover happens a period.
     - Built. tran (boot_vgs_min_converter, vgs_min_v).
   * - R4
     - Calibration ran before the bias had settled, freezing the codes at 00000 or 11111.
     - high
     - The bias block reports BIAS_OK and cal_seq waits for it after a synchronizer.
     - Built. cal_seq_tb (enable long before BIAS_OK). startup (bias_ok_us after settle_us).
   * - R5
     - Start-up from 0 V had no inrush limit.
     - high
     - RAILS_UP from a kit AND gate on VO1 and VO2. Below it HS starts only in a period that began at zero current (the park of the last period disarmed the sequencer).
     - Replaced by the valley-current limit of R15. The start from 0 V is the model's, which is pending.
   * - R6
     - A parked period locked the converter out when ZC stayed high through G.
     - high
     - The park is armed only by positive current seen after G (R21).
     - Built. park bench, tran (the 5/5 mA window of function_typ).
   * - R7
     - The comparator tail had no headroom at ss, -40 C with an hv input pair.
     - medium
     - sg13_lv input pair with sg13_hv cascodes.
     - Built. trim at the slow corner (offset_trimmed, 1.05 mV worst of 20 samples).
   * - R8
     - The LX2 clamp diode is a vertical PNP with no forward model.
     - medium
     - No clamp. Handovers to and from MG break before make within 0.7 ns and the off switch catches the current.
     - Built. tran (vgs_max_v, efficiency). The rebuilt floating drivers of R16 leave 1.5 to 2 ns from MG off to S on in the typical converter run, in which LX2 rises to about 2.4 V and the off switches conduct in reverse, so the dead time is no longer within 0.7 ns.
   * - R9
     - The loss budget did not close at 40 mW against 35 mW.
     - high
     - Switch resistances 0.15 ohm (LS, S1, S2), 0.2 ohm (HS), 0.25 ohm (MG), dead times within 0.7 ns.
     - Built. tran (efficiency). The first-cut gate drive is estimated at 10 to 12 mW against 7 mW.
   * - R10
     - The CPU time of a converter run missed the 30-minute aim.
     - medium
     - Lean blocks, faults aimed at short benches, the drawn switch extracted as few multi-finger devices.
     - The CPU time of one tran run is recorded with each run.
   * - R11
     - Stored energy in the inductor and rail capacitors swamped the efficiency window.
     - medium
     - Input power at the VIN and VDDL pins over whole clock periods starting at one phase, less the change of stored energy.
     - Built. ``tests/test_measure.py`` (efficiency on signals with known answers, stored energy of both signs).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A trim step that follows the tail current grows by 1.7 times from -40 to 125 C, so a code found cold applies about 8 mV too much once hot.
     - high
     - The DAC current is VREF across an rhigh reference resistor, set by a small loop in hyst_comp, and it is drawn from the rhigh source resistors of the degenerated input pair, so the step is VREF times a resistor ratio.
     - Built. trim_drift bench and the project's own row trim_temperature (code found at the corner temperature, offset measured at the other end of the range, 5 samples at typical, slow and fast). After larger loads and hv DAC units the worst of 15 samples is 1.27 mV (fast), against 2.68 mV before.
   * - 2
     - With 24 and 18 ohm loads from 0 V, the zero-current rule below RAILS_UP delivers about 26 mA and the rails stall near 0.3 V.
     - high
     - RAILS_UP is gone. A valley-current comparator on LX1 (about 0.18 A through LS), sampled at the end of G, blocks HS in every period whose valley current was above it (R15).
     - Built. inrush bench (rows inrush_peak and inrush_hold). The start from 0 V into 24 and 18 ohm over the whole soft start is the model's and stands in ``signoff/pending`` with the model.
   * - 3
     - Soft start ends before RAILS_UP rises, after which HS runs for 52.5 ns every period and the inductor current passes 1 A.
     - high
     - The same valley limit acts in every period, so no later phase escapes it.
     - Built. inrush bench (rows inrush_peak and inrush_hold).
   * - 4
     - The 5 mA accuracy windows passed even with light-load control broken, because a 10 uF rail at 5 mA moves only 0.5 mV/us.
     - medium
     - The tran bench presets rail 1 just above its hungry threshold, and ``regulating`` is 1 only when each rail went hungry, was served and was satisfied again in the 5/5 mA window.
     - Built. tran (``served_light_1``, ``served_light_2``, function_typ), ``tests/test_measure.py``.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R12
     - The converter runs stop with "timestep too small" at the end of G, with the recharge PMOS's n-well on BST forward-biased at every recharge.
     - high
     - The n-well is its own node, switched to the higher of VIN and BST by two 20 um PMOS, the VIN side gated from the recharge gate. The stops were traced to a Newton attempt that fails across an edge no source schedules, after which ngspice restarts the OSDI devices from the failed iterate and never recovers (Design notes, Converter, second cut). The converter decks set chgtol to 1e-15 C, a 1 ns maximum step and breakpoints every 0.5 ns through the end of G.
     - Partly met. The 200-period runs at typical 3.0, 3.3 and 3.6 V and fast 3.0 and 3.6 V finished (make tran), and the slow 3.0 V run with the previous ground-phase timer stopped at 18.47 us. The 24-period inrush run at typical 3.3 V stopped at 0.964 us, at a handover from S1 to S2 carrying 0.18 A, and 4 runs with the clock moved by 0.05 to 0.2 ns did not. With the silicided-poly ground-phase timer both 12-period inrush runs at the slow corner finished once, and after the comparator change their operating point failed (``converter_timestep`` and ``slow_operating_point`` in ``signoff/pending``).
   * - R13
     - The law circulated current through MG and LS while no rail was hungry.
     - high
     - With no hungry rail, positive current goes on into the rail served last until ZC parks it, so MG carries current only in G and while parked.
     - Built. tran (il_avg_ma 110 mA at 50/50 mA, efficiency), park.
   * - R14
     - A served-last turn could start from a parked inductor.
     - high
     - A rail starts from zero or negative current only in turn 1 of a period without surplus, where HS follows at once, and the served-last turn needs ZC low at the end of G.
     - Built. park bench (rows park_current, park_rail1, park_rail2).
   * - R15
     - A loaded start stalled, and the current ran away once RAILS_UP rose.
     - high
     - The valley-current comparator VL in the zcd block, sampled by a latch at the end of G, blocks HS above about 0.18 A in every period; RAILS_UP is dropped.
     - Built. inrush bench (rows inrush_peak, inrush_hold); the whole soft start from 0 V is the model's.
   * - R16
     - hv devices of the floating driver saw up to 5.5 V.
     - high
     - Pull-downs cascoded by hv NMOS with gates at VIN, latch nodes clamped above LX2 by PMOS gated from LX2, long latch NMOS, and a precharge pair on the released stack.
     - boot bench (stress_max_v, row boot_stress) and input-stage bench (row input_stage_stress). Both rows stand open. Every hv NMOS of the floating domain has its body on VSS, so the body pairs reach 5.1 to 6.1 V, and without them the figure is 3.2 to 3.55 V at 3.0 V and 3.8 V at 3.6 V. In the input stage every LS conduction puts VIN + I R_LS across HS, 3.62 V at 3.6 V, and two attempts at shorter dead times met 3.0 V but not 3.6 V (Design notes, Converter, second cut).
   * - R17
     - The trim search could leave a whole step.
     - medium
     - Half a step is added on the reference side of the pair during CAL, so each trial tests the midpoint between two levels. The DAC bits are one hv instance each, with a finger count equal to its unit count. The kit scales the threshold and mobility mismatch of an instance with its whole area, so each bit draws like the sum of its separate units.
     - Built. trim at every corner with 20 samples (1.18 mV worst), cal_seq_tb with offsets 0.05 mV either side of a midpoint.
   * - R18
     - No stability shown for the reference loop of the trim DAC.
     - medium
     - A loop-gain bench of that loop, opened at the amplifier input with voltage and current injection.
     - Built. loop bench at every corner and at the crossed corners (row reference_loop_stability, 54.7 degrees worst, slow 3.6 V).
   * - R19
     - The start-up bench could not fail on a slow supply.
     - medium
     - A 1 ms ramp and a 10 ns step of the input, each judged.
     - Built. startup bench at every corner (row bias_startup). On the ramp BIAS_OK rises at about 1 V of input, which stays open (``bias_ok_early``).
   * - R20
     - Seven converter runs did not fit CI.
     - medium
     - Default reltol, a 1 ns maximum step, fewer devices in the calibration outputs (inverters for buffers). Fewer forced breakpoints (every 0.5 ns from 8.5 to 15 ns of each period) cut the time points by 5%. Not met: a 200-period converter run takes about 85 minutes of one core, and CI stops it after 1 minute so that the rest of the sign-off fits (Design notes, Converter, second cut; ``converter_cpu`` in ``signoff/pending``).
     - The CPU time of every converter run, printed in its log, and the CI wall time.
   * - R21
     - The ZCD blanking glitched at each G end.
     - low
     - The ZCD is no longer blanked in G. It is blanked through each HS pulse and 8.7 to 13.4 ns after it, and the park latch is armed only by positive current seen after G.
     - sequencer bench (row blanking_in_ground), tran.

Review of the second cut
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R22
     - The converter decks solved with Sparse 1.3.
     - high
     - ``.options klu`` with a 1e12 ohm shunt on every node in every converter deck and short start, none in a deck with .noise. KLU's DC iteration failed on the first netlist at typical and slow, so the decks try the DC iteration and fall back to a 1 us pseudo-transient in 1 ns steps (Design notes, Converter, third cut).
     - Built. 8 us at typical took 1,063 s with KLU and 1,168 s with Sparse, at 134,405 and 134,451 iterations. KLU with the shunt moved the soft-start figure at fast 3.6 V by 13 uV. The DC iteration converges for the typical converter deck and the slow inrush starts, and the slow park starts start from the pseudo-transient (``slow_operating_point``).
   * - R23
     - The stop workarounds cost a third of the iterations.
     - high
     - Not removed. The stops follow a Newton attempt that diverges across a level-shifter flip, after which ngspice's OSDI interface, with no voltage limiting in PSP103 and no predictor, restarts every retry from the diverged point. The decks keep chgtol at 1e-15 C and the breakpoints through the end of G.
     - At the default chgtol without breakpoints the typical and slow 3.0 V runs stopped at 10.15 and 10.03 us. With the breakpoints one of two typical runs stopped, and the other gave 82.48% against 83.33% at the tight setting (``converter_timestep``).
   * - R24
     - The whole converter cannot be judged by CI.
     - high
     - KLU (R22) and a sequencer of 245 MOS instead of 287 with the same law (sequencer, park and inrush rows met), 249 with the turn boundary of R26. The converter has 612 MOS, 634 before. A run at the tight setting still takes 4,849 s at typical, so CI stops each 200-period run after 1 minute.
     - Not met (``converter_cpu``). The nine converter rows stay in ``signoff/pending`` with their make tran figures.
   * - R25
     - Calibration could run on a supply far below its range.
     - high
     - A bandgap input-level detector with 0.1 V of hysteresis holds the BIAS_OK timer empty below about 2.8 V, and a flag holds it empty while VDDL is absent. The converter decks preset the timer and detector nodes through switches that open at 5 ns.
     - startup bench (rows bias_ok_rise and bias_ok_fall, 2.79 to 2.85 V and 2.69 V), enable_ramp bench with EN high through a 100 us ramp (row offset_trimmed_ramp, 1.00 to 1.07 mV). The tran bench prints ready_us (3.15 us at typical 3.3 and slow 3.0 V in make tran on this netlist), but it is not yet a row, since CI stops the converter runs (``ready_time`` in ``signoff/pending``).
   * - R26
     - HS duty ran out at the hot slow crossing, and VO1 fell 2.39% low at 50/50 mA.
     - medium
     - Turn 1 ends one timer delay past the falling clock edge.
     - full_load at ss, 125 C, 3.0 V (crossing_rail1, crossing_rail2), sequencer (high_side_ceiling).
   * - R27
     - cal_seq had no reset unless EN fell.
     - high
     - cal_seq is held in reset while EN or BIAS_OK is low, asserted at once and released through its two-flop synchroniser. BIAS_OK is held low while VDDL is absent.
     - cal_seq_tb (EN high and BIAS_OK low from t = 0 with no EN edge, BIAS_OK falling in the search and in RUN, no unknown output), late_vddl bench (row logic_reset_late_vddl).
   * - R28
     - The loop bench took the current ratio with the wrong sign, so the phase margin read about 10 degrees high.
     - medium
     - Ratio corrected.
     - test_loop_bench (a loop of known gain), loop bench.
