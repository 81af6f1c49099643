# Drift-Trim

Drift-Trim is a dual-output single-inductor buck converter macro on IHP SG13G2. From a 3.0 to 3.6 V input it makes a 1.2 V rail (VO1) and a 0.9 V rail (VO2) through one external 2.2 uH inductor, from -40 to 125 C, with an 8 MHz clock and a 0.9 V reference supplied from outside. Each rail is served in turn through an sg13_hv NMOS whose gate is lifted above the rail by a cap_cmim bootstrap capacitor referred to the inductor's output node LX2. Every clock period begins with a ground phase in which an sg13_hv NMOS grounds LX2 and an hv PMOS recharges both bootstrap capacitors from the input. At enable the macro trims the offset of its two rail comparators by successive approximation.

```
              +-- HS hv PMOS --+                         +-- S1 boot_switch --> VO1 1.2 V
  VIN --------+                LX1 --[ 2.2 uH ]-- LX2 ---+-- S2 boot_switch --> VO2 0.9 V
              +-- LS hv NMOS --+   (off-chip)            +-- MG hv NMOS ------> VSS
                     |                    CB1, CB2 (cap_cmim) between BST1, BST2 and LX2
                    ZCD
  VO1 -> 3/4 divider -> CMP1 -+    VO2 -> CMP2 -+   both against SS (soft-started VREF)
  CLK, H1, H2, ZC, VL -> phase_seq (sg13g2 cells) -> HS, LS, S1, S2, MG, RCH, BLANK
  EN, BIAS_OK, H1, H2, CLK -> cal_logic (cal_seq in SystemVerilog) -> CAL, TRIM1, TRIM2, RUN, READY
```

## Operation

Each 125 ns clock period starts with the ground phase, about 10 to 13 ns from the rising clock edge depending on the corner, in which MG grounds LX2, LS grounds LX1 and RCH recharges both bootstrap capacitors once MG is on. At the end of the ground phase the sequencer takes rail 1 if its comparator reports it hungry, else rail 2 if that one is hungry. With neither hungry, positive inductor current goes on into the rail served last until the zero-current detector (ZC) fires. Turn 1 lasts from the end of the ground phase until the ground-phase timer has followed the clock down, 8.8 to 10.9 ns after the falling clock edge at the corners, and turn 2 is the rest of the period. HS conducts in turn 1 while the active rail is hungry, unless the previous period ended in surplus or the valley-current comparator (VL, about 0.18 A through LS) read high at the end of the ground phase. Because the same timer starts and ends turn 1, HS may conduct for half the period less a few gate delays at every corner. A rail may start from zero or negative current only where HS follows at once, so a rail is never connected to a parked inductor. Once a period the active rail hands over to the other when the other is hungry and the active one is satisfied or turn 2 has begun. After positive current has been seen, ZC parks the period with MG and LS on until the next clock edge.

BIAS_OK rises one timer delay after the bias currents have settled, VIN has passed an input-level detector near 2.8 V (0.1 V of hysteresis) and VDDL is present. The calibration sequencer is held in reset while EN or BIAS_OK is low, asserted at once and released through its two-flop synchroniser, so a power-up with EN tied high starts from a known state and a fall of BIAS_OK drops RUN and calibrates again on its return. Once released it disables the hysteresis, ties both inputs of each comparator to the reference and runs a successive-approximation search on both trim codes, four clock periods a bit. It then asserts RUN and READY, which releases soft start. Until RUN the power stage idles in the ground state with RCH pulsing.

## Results

Every block is simulated from its schematic with estimated wire loads, except the output switch, which is drawn (`make core`) and whose extracted netlist every bench that contains it uses (marked extracted). Three kinds of run made the figures below. "Sign-off" is one whole run of `.ci/run` on a clean clone of 7eb9aad, whose netlists and benches are those documented here, on the 8-core machine with an empty HOME (47.1 minutes and 216 CPU minutes beside three 200-period converter runs, exit 0, boot_switch SIGNOFF PASS, drift_trim SIGNOFF OPEN with 26 of 45 rows passed and every other on the pending list). "sim" is `signoff sim` of one bench at every condition of its rows on the same netlist. "make tran" is a 200-period converter run made outside CI, because CI stops each 200-period run after 1 minute (see below). Rows that are not met stand in `signoff/pending`.

| figure | limit | result, worst corner | run | netlist |
| --- | --- | --- | --- | --- |
| regulation at 5/5, 50/5 and 50/50 mA (regulating) | 1 | 1 at typical 3.3 V, slow 3.0 V and fast 3.6 V (slow: two of four runs, the other two stopped) | make tran | extracted switch |
| rail 1 accuracy | at most 2% | 0.518% (typical 3.3 V) | make tran | extracted switch |
| rail 2 accuracy | at most 2% | 0.623% (slow 3.0 V) | make tran | extracted switch |
| ripple | at most 15 mV | 7.03 mV (fast 3.6 V) | make tran | extracted switch |
| cross-regulation | at most 18 mV | 5.20 mV (typical 3.3 V) | make tran | extracted switch |
| efficiency at 50/50 mA | at least 75%, stretch 85% | 82.3% (typical 3.3 V); the row is judged at typical only (Design notes, losses) | make tran | extracted switch |
| switch gate-source in the converter, judged 3 ns after the gate settles | 2.4 to 3.6 V | 2.683 V (slow 3.0 V) to 3.172 V (fast 3.6 V) | make tran | extracted switch |
| bootstrapped gate-source through a 125 ns conduction | 2.4 to 3.6 V | 2.581 V (fast 3.0 V) to 3.213 V (slow 3.6 V) | sign-off, boot | extracted switch |
| core_vgs_min of the drawn switch | at least 2.4 V | 2.581 V (fast 3.0 V) | sign-off of signoff/boot_switch.toml | extracted |
| largest voltage across an hv device, output switches | at most 3.6 V (project row) | 6.16 V (slow 3.6 V), not met | sign-off, boot | extracted switch |
| largest voltage across an hv device, input stage | at most 3.6 V (project row) | 3.97 V (slow 3.6 V), not met | sign-off, input_stage | schematic |
| comparator offset after trim, 20 samples a corner | at most 2 mV | 1.07 mV (slow) | sign-off, trim | schematic |
| comparator offset before trim | reported | 5.67 mV (slow) | sign-off, trim | schematic |
| offset with the code found at the other end of the temperature range, 5 samples a corner | at most 2 mV (project row) | 1.15 mV (slow) | sign-off, trim_drift | schematic |
| phase margin of the trim reference loop | at least 45 degrees | 54.7 degrees at 5.0 MHz (slow 3.6 V) | sign-off, loop | schematic |
| bias settling after VIN reaches 2.9 V, 1 ms ramp and 10 ns step | at most 10 us | 0.10 us (fast, step); BIAS_OK 4.2 to 13.4 us after the step | sign-off, startup | schematic |
| input at which BIAS_OK rises on a 1 ms ramp and falls on a 1 ms fall | 2.65 to 3.0 V and 2.55 to 3.0 V (project rows) | rises at 2.788 V (fast 3.0 V) to 2.848 V (slow 3.6 V), falls at 2.687 to 2.693 V | sign-off, startup | schematic |
| offset after a calibration with EN held high through a 100 us input ramp | at most 2 mV (project row) | 1.07 mV (typical), READY at 86.6 to 111.5 us | sign-off, enable_ramp | schematic |
| calibration logic in reset until BIAS_OK, VDDL rising 20 us after VIN with EN tied to it | 1 (project row) | 1 at every corner | sign-off, late_vddl | schematic |
| controller quiescent current | at most 0.6 mA | 0.384 mA (typical 3.3 V) | sign-off, iq | extracted switch |
| comparator delay at 5 mV overdrive | at most 20 ns (project row) | 19.3 ns (slow 3.0 V) | sign-off, comparator | schematic |
| soft-start offset from VREF by leakage, rail 2 at -2% | at most 1 mV (project row) | 0.49 mV (fast 3.6 V) | sign-off, soft_start | schematic |
| comparator supply current | at most 50 uA (project row) | 41.0 uA (typical 3.3 V) | sign-off, comparator | schematic |
| ground phase, recharge inside it, blanking | at least 8 ns, RCH inside MG_ON, blanking low in G (project rows) | G 10.16 ns (fast) to 13.32 ns (slow), RCH 0.37 ns after MG_ON and 1.10 ns before its release at worst, blanking low through G at every corner | sign-off, sequencer | schematic |
| longest HS command in a period, rail 1 hungry through turn 1 | at least 45% (project row) | 48.07% (slow 3.6 V) | sign-off, sequencer | schematic |
| start parked at 5/5 mA, lowest inductor current and rail error | -20 mA, 2% (project rows) | -0.145 mA (slow 3.0 V), rails within 0.661% (the preset) at every corner, no HS pulse | sign-off, park | extracted switch |
| start with 0.3 A and rails at 0.3 V, peak and highest HS start current | 350 mA, 250 mA (project rows) | 287.6 mA and 202.5 mA (fast 3.6 V); 271.7 and 129.4 mA (slow 3.0 V), 270.1 and 152.4 mA (slow 3.6 V) | sign-off, inrush | extracted switch |
| both rails at 50 mA at ss, 125 C and 3.0 V with wcs passives, released from 1.1785 and 0.9027 V after calibration | at most 2% (project rows) | VO1 1.87% (its start), VO2 0.23%, VO1 rising by 2.0 mV/us with HS at 42.6% | sign-off, full_load | extracted switch |

The make tran rows come from this netlist at typical 3.3 V, slow 3.0 V and fast 3.6 V, solved with KLU at the tight setting (chgtol 1e-15 C, breakpoints every 0.5 ns from 8.5 to 15 ns after both clock edges, a 1 ns maximum step). The typical run took 4,849 s of one core (169,636 time points, 551,588 iterations) and the fast run 4,280 s (151,924 and 488,276), beside other runs. Of four slow runs with the clock edge at 20.00 to 20.15 ns in 0.05 ns steps, the two at 20.10 and 20.15 ns finished in 5,157 and 5,138 s (188,233 and 188,085 points, 612,939 and 612,770 iterations) with rail errors within 0.01 points of each other and efficiencies of 81.04 and 81.14%, and those at 20.00 and 20.05 ns stopped with "timestep too small", at 22.95 us with 8 mA left in a served-last turn, just above where ZC parks the period, and at 12.14 us while the converter was parked after the rail 1 step (`converter_timestep` in `signoff/pending`). Every run is far over the 15 minutes that a converter run may take, so CI stops each 200-period run after 1 minute, and the rows that only it feeds stand in `signoff/pending`. At slow 3.0 V and 50/50 mA HS conducted for 34.4% of the last 3 us against its ceiling of 48.1%. On the netlists of the second cut, solved with Sparse, all seven conditions (typical 3.0, 3.3 and 3.6 V, slow and fast 3.0 and 3.6 V) regulated, with at most 0.511% and 0.591% of rail error, 7.27 mV of ripple, 5.29 mV of cross-regulation and 2.590 to 3.291 V of gate-source voltage. The loss breakdown at 50/50 mA is in the Design notes.

![typical converter run](doc/tran_typ.png)

The figure is drawn by `python3 -m scripts.plot_tran` from the typical 3.3 V make tran run of this netlist. After READY at 3.15 us a burst of about 180 mA lifts both rails by about 3 mV, and they then hold at 5/5 mA until about 10 us. From then the inductor current comes in bursts, whose peaks reach about 150 mA at 5/5 mA, 200 mA at 50/5 mA and 220 mA at 50/50 mA, with parked stretches between them. The bottom panel shows LX1, LX2, both gates and both BST nodes over the last two periods, at the end of a burst. Rail 2 is served last: S2 carries the decaying current on either side of each ground phase with its gate 2.9 V above LX2, and ZC parks the second period about 70 ns after its clock edge.

Each block's shortest bench was also run once outside CI at three crossings of the specification's ranges: ss at -40 C with the passives at bcs, ff at 125 C and 3.0 V with the passives at wcs, and ss at 125 C and 3.0 V. Every row that holds at the locked corners held there too. Those runs were made on the netlist before the turn boundary, except the loop and sequencer benches and full_load, so the park and inrush starts have not been run at the crossings on this netlist. The worst figures were a comparator delay of 19.1 ns (ss, 125 C), a loop phase margin of 61.4 degrees (ss, bcs, 3.6 V), a trimmed offset of 1.13 mV (ff, wcs, 2 samples), a soft-start offset of 0.81 mV (ff, 125 C, wcs), and a bootstrapped gate-source voltage within its limits with the switch turning on in 4.5 ns (ss, 125 C). At ss, 125 C and 3.0 V with the passives at wcs, where G is longest, HS may conduct for 47.3% of the period, and with both rails at 50 mA VO1 rose by 2.0 mV/us from 1.79% low with HS at 42.6% (sign-off, full_load, rows crossing_rail1 and crossing_rail2). The sequencer bench alone, run at tt, ss and ff at -40 and 125 C with bcs and wcs passives, gave an HS ceiling of 47.3 to 49.1% and a ground phase of 6.80 ns (ff, -40 C, bcs) to 17.20 ns (ss, 125 C, wcs). Below 8 ns at ff and tt, -40 C, bcs (7.74 ns), it misses its row there (`crossing_ground_phase` in `signoff/pending`). The rows already open stayed open: the input-stage stress reached 4.35 V and the comparator current 56.8 uA.

The converter contains 612 MOS, 249 of them in the phase sequencer, and 16 npn13G2 in the input-level detector (`python3 -m scripts.mos_count` gives the MOS by block). Before the third cut it had 634, 287 of them in the sequencer.

## Running

    make tran CORNER=typ                  # the whole converter at the typical corner, about 80 minutes of one core
    make test                             # measurement tests and the calibration logic testbench

`make tran CORNER=ss VIN=3.0 TEMP=125` runs one converter corner (CORNER is typ, slow or fast, or tt, ss, ff). `make boot`, `make trim`, `make iq`, `make startup`, `make trim_drift`, `make park`, `make inrush`, `make sequencer`, `make input_stage`, `make loop`, `make comparator`, `make soft_start`, `make enable_ramp` and `make late_vddl` run the other benches the same way, `make full_load CORNER=ss VIN=3.0 TEMP=125` runs the full-load start at the crossing that its rows judge, `make mc` runs the trim bench over fixed-seed mismatch samples (SAMPLES=20), `make core` draws and extracts the output switch into `build/core/`, and `make signoff` runs every configuration in `signoff/`. Each run leaves its deck, log and figures in `build/sim/`.

The project needs these tools, all present on the build machine: ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT/ihp-sg13g2`, Icarus Verilog 13 (also for the d_cosim of the calibration logic), Magic with the kit's set-up (for `make core`), KLayout's Python module in `$PYTHON_EXE` (for the layout picture), Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the sign-off command. `signoff run signoff/drift_trim.toml` judges every row of the specification on the benches here. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every row and part not met or not built yet with its reason.

## Blocks

Each block is one SPICE subcircuit in `circuits/`, with the reasons for its sizes beside the devices. boot_switch is also drawn (`layout/boot_switch.tcl`), and every converter run simulates its extracted netlist.

| block | ports | contents |
| --- | --- | --- |
| drift_trim | VIN VSS VDDL LX1 LX2 VO1 VO2 VREF CLK EN READY | regulator and cal_logic |
| regulator | VIN VSS VDDL LX1 LX2 VO1 VO2 VREF CLK EN RUN CAL T1_4..T1_0 T2_4..T2_0 BIAS_OK H1 H2 | every analog block and the phase sequencer |
| input_stage | VIN VSS VDDL LX1 HS_ON LS_ON | HS and LS, level shifters, tapered drivers, break-before-make interlock |
| boot_switch | VIN VSS VDDL LX2 VO BST G ON RCH | output NMOS, CB, recharge PMOS with its n-well switch, cascoded and clamped floating level shifters, floating drivers |
| ground_switch | VIN VSS VDDL LX2 ON | MG and its driver |
| hyst_comp | VIN VSS VDDL INP INN VREF IB CAL TRIM4..TRIM0 OUT | degenerated lv pair with hv cascodes, hysteresis, trim DAC, CAL switches |
| divider | VO1 VSS SENSE | 3/4 divider of rhigh units |
| zcd | VIN VSS VDDL LX1 BLANK IB ZC VL | common-gate zero-current and valley-current detectors |
| bias | VIN VSS VDDL IB1 IB2 IB3 BIAS_OK | beta multiplier, start-up, BIAS_OK timer, input-level detector, logic-supply flag |
| soft_start | VIN VSS VREF VO2 EN RUN SS | 50 us RC, clear and pre-bias switches |
| phase_seq | VDDL VSS CLK RUN H1 H2 ZC VL HS_ON LS_ON S1_ON S2_ON MG_ON RCH BLANK | control law in sg13g2 cells |
| cal_logic | VDDL VSS CLK EN BIAS_OK H1 H2 CAL T1_4..T1_0 T2_4..T2_0 RUN READY | d_cosim of `logic/cal_seq.sv`, held in reset while EN or BIAS_OK is low, with an sg13g2 inverter on every output |

The benches are plain ngspice decks in `benches/`; the converter decks share the supplies, clock, inductor and output capacitors of `benches/board.sp`. The converter figures, the short starts and the stress figure are computed by `measure/` from the tables that the decks write. The review findings are kept in the Design review document and the failures met while building in the Design notes, both in `doc/`.
