..
   -------------------------------------------------------------------------
   design_notes.rst  Design failures met, with cause and fix
   -------------------------------------------------------------------------

Design notes
============

Each failure met while the circuit was brought up is kept here with its cause
and fix, so that it is not repeated. Figures name the run that showed them.

1 Whole circuit and sequencer
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - A second d_cosim instance in one ngspice process stopped with "This VVP
       simulation has already run and can not be reused".
     - Icarus runs once in a process, so two whole circuits cannot each carry
       their own sequencer instance.
     - The wakeup bench used a pair of whole circuits whose single d_cosim
       instance held both sequencers. It now runs the two circuits as
       separate simulations (section 12).
   * - d_cosim connected the sequencer's vectors in reverse bit order.
     - The instance lists each vector MSB first.
     - The top level lists every vector MSB first, and the RTL view says so.
   * - A 20 µs whole-circuit transient took 155 s of CPU, over 20 minutes for
       a convert run.
     - .tran 2n limits the time step to 2 ns, which set every step outside the
       clock edges.
     - .tran 50n in the whole-circuit benches. 10 µs then took 28 s.
   * - The comparator took about half of the remaining CPU time of a
       whole-circuit run.
     - The StrongARM regenerated on every CLK rising edge, though only the
       edges 4 to 7 of a frame are used.
     - The sequencer gates the comparator clock to the edges 4 to 7 (cmp_clk),
       which also halves the comparator's supply current.
   * - The preamplifier reset pulses of the first frame fell on the frame's
       excitation edge.
     - The CMFB refresh on every clock of the first frame ran on past 5.5.
     - The first frame refreshes at 0.5 to 4.5 only, so its excitation edge
       is kept.
   * - A whole-circuit transient stopped on a time step too small about 15 ns
       after a comparator strobe, with "trouble with node pd".
     - Nodes left floating by switches and the StrongARM's precharge phase
       gave Newton no defined solution at reltol 1e-3.
     - .options rshunt=1e12 in the whole-circuit benches. Tightening reltol to
       1e-4 also passed but doubled the CPU time.
   * - With rshunt, the convert run at ΔC = −250 fF still stopped on a time step
       too small at 95.3 µs, 14 ns after a comparator clock edge, as the
       strobe rose.
     - The StrongARM's internal nodes carried no wiring capacitance, so the
       regeneration ran on device capacitance alone, faster than the time
       step control could follow.
     - Estimated wire loads of 5 fF on the comparator's internal nets (pair
       drains, latch nodes, tail and strobe chain). The same run then reached
       95.5 µs in 253 s of CPU at reltol 1e-3.
   * - Even with those loads, convert at ss_cold (both signs) and ff_hot
       (−250 fF) and the wakeup bench at tt stopped on a time step too small
       at a comparator strobe at reltol 1e-3.
     - Not found. Every stop fell 14 to 15 ns after a comparator clock edge,
       as the strobe rose.
     - reltol 3e-4 in the whole-circuit benches. The wakeup case then ran past
       its stop at 1.3 times the CPU time, where reltol 1e-4 took more than
       1.7 times.
   * - The preamplifier drew 8.9 µA in power-down at ff_hot in the powerdown
       bench.
     - rst was high in power-down, so the reset switches joined the outputs,
       pulled to VDDA in power-down, to vcm, pulled to ground.
     - The sequencer holds rst low until PD release is synchronized.

   * - A misplaced excitation edge that realigned the frame at clock 3 would
       have left ph1 low for the new frame's phase I. This was found by
       reading the RTL, not by a run.
     - The term that ends phase I at clock 3 overrode the realignment term.
     - ph1 is set by a realignment before the clock-3 term is looked at. The
       whole-circuit benches never realign, so their waveforms are unchanged.

2 Preamplifier
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - The .noise operating point had the outputs at 0.24 V and the CMFB node at
       −4.5 V.
     - The bench's DC holder on the CMFB node was unclamped and dragged the
       mirror gate through the reset switch.
     - The holder is clamped between 0.2 V and VDDA with a gain of 2.
   * - Output noise was 255 nV/√Hz, about 31 nV/√Hz at the amplifier input.
     - Flicker noise of a small pair, and weak-inversion folding sinks whose gm
       exceeded the pair's.
     - Pair enlarged to 80 µm², sinks 16u/6u in strong inversion, tail 28 µA,
       top sources 8u/4u.
   * - Noise at ff_hot was 29 nV/√Hz.
     - Shot noise of off power-down clamps on the inputs and gate tunnelling in
       2u/1u swap switches.
     - Input clamps removed and swap switches made 1u/0.5u (21.6 nV/√Hz).
   * - vcm supplied about 4 µA to the outputs during reset.
     - The folding sinks did not match the pair plus top-source current.
     - Sink width trimmed, leaving 0.4 µA.
   * - The PMOS cascode bias came out at 0.05 V.
     - Its bias diode was too weak.
     - Diode resized, cascode bias now 0.48 V.
   * - Power-down leakage at ff_hot was 205 nA.
     - Minimum-length control receivers and the cascode stack under the output
       clamps.
     - Receivers lengthened to 1 µm (140 nA). Still open at the macro level.
   * - Bias trims moved the output common mode to −50 mV at ss_cold.
     - A narrow sink reference did not track the sinks.
     - The 2.5u/6u sink reference restored (within ±16 mV over the corners).
   * - A 1807 µm rppd load measured 918 kΩ instead of 940 kΩ.
     - End resistance of the rppd model.
     - l = 1851 µm gives 940 kΩ.
   * - The demodulated output is 4.7 % below 1.2 V × ΔC / C_f at tt.
     - The loop gain under the 940 kΩ load is only about 21, because the NMOS
       cascode side gives about 3 MΩ.
     - Not fixed. The model takes the loaded gain from preamp_gain.

3 Integrator and comparator
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - Loss of 1.7e-4 of the residue per frame, DC gain 78 dB.
     - A cascode at 0.1 V drain-source voltage and low NMOS gm/gds.
     - Wider second-stage driver (20/2), pair and cascode at L = 4, loads at
       L = 8 (7.1e-5 per frame at tt).
   * - The output common mode rose 140 mV at ±0.3 V of swing.
     - A split-pair CMFB saturates with differential swing.
     - Resistive common-mode sensing, 4 MΩ rppd per side, into one CMFB pair.
   * - Common-mode phase margin of 25° after resistive sensing.
     - The distributed capacitance of the long rppd put a pole near the
       common-mode crossover.
     - 0.3 pF cap_cmim across each sense resistor.
   * - Output common mode 40 mV high.
     - The CMFB tail was in triode because the W = 0.5, L = 8 pair had too high
       a Vgs.
     - CMFB pair W = 1, L = 4.
   * - Common-mode phase margin of 51°.
     - 3 pF of PMOS load gates on the CMFB node.
     - Loads 4/8.
   * - The comparator never resolved 1 mV.
     - A NAND SR latch loaded the StrongARM nodes unequally, depending on its
       state.
     - Equal inverters on both latch nodes and a NOR3 latch.
   * - Strobe delay of 26.6 ns at tt.
     - The inverter threshold below VDDA/2 stretched the RC delay.
     - R from 200 kΩ to 130 kΩ (17 ns at tt, 14 to 20 ns over the corners).
   * - The first-stage cascode had 13 mV of drain-source voltage at ss_cold.
     - A diode-stack cascode bias rises at cold while the first-stage output
       falls.
     - Cascode bias from a PMOS follower on the tail node. Still only 80 mV at
       ss_cold, open.
   * - integrator_loop printed a 424° margin at ss_cold.
     - Continuous phase unwrapping.
     - The bench reads 0 when the phase at the crossover is above 0. The
       common-mode margin at ss_cold is open (pm_cm = 0).
   * - integrator_step stopped on a time step too small at reltol 1e-4.
     - Not identified.
     - reltol 1e-5, vntol 1 µV, abstol 1 pA in that bench.

4 DAC and bias
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - vcm took 11.8 µs to settle, and the DAC sink woke several µs after the
       source.
     - The 5 pF gate-filter capacitors slewed on the 1 µA reference, and the
       NMOS branch waited for the PMOS one.
     - Filter capacitors cut to 2.5 pF behind 200 kΩ (vcm settles in 7 µs).
   * - `on` lagged `dir` by 9.4 ns and pulses were 6 ns too wide (+1.5 %
       charge).
     - 2 µm inverters with 50 fF loads and weak PMOS.
     - Loads removed, L = 1.5 µm, PMOS 1 µm wide (3.5 ns lag, 390.0 fC).
   * - The PMOS source ran 2.6 % below the NMOS sink.
     - The source device sat at 0.25 V drain-source voltage against its diode
       at 0.62 V.
     - A weaker cascode-gate diode (1u/20u) gives 0.37 V and 0.6 %.
   * - A switch gate net named gnd would have been tied to ground.
     - gnd is a reserved node name in ngspice.
     - Renamed gdumpn.
   * - vcm sits 35 mV high in bias_wakeup.
     - 0.49 µA from the preamplifier's held reset into the divider's 75 kΩ.
     - Open. In conversion the reset is on for a sixteenth of the frame.

5 Comparator strobe and whole-circuit runs
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - The comparator decided 15 ns after each DAC pulse, while the integrator
       still moved by 0.05 count on average and up to 0.12 count.
     - The 17 ns RC strobe delay was sized for the StrongARM alone. A tt run
       of 64 clocks shows the integrator within 0.02 count of its final value
       only about 145 ns after a DAC pulse ends.
     - The clock gate's pull-down now runs through the delay resistor (650 µm
       rppd) into a 20 × 20 µm cap_cmim, while its pull-up resets the delay
       node at once. The strobe comes 175 ns (ff_hot), 233 ns (tt) and
       328 ns (ss_cold) after the clock edge (comparator_delay). convert
       prints the integrator's movement after each strobe, 0.0055 (tt),
       0.0059 (ss_cold) and 0.013 count (ff_hot) at +250 fF (schematic run of
       2026-12-21).
   * - A first try with a 550 µm delay resistor left 0.026 count of settling at
       ff_hot.
     - The OTA is no faster at ff_hot, where the fast passives shorten the RC.
     - 650 µm.
   * - A Schmitt trigger after the RC made the strobe delay spread 2.4 times
       between ss_cold and ff_hot when it sat directly on the RC node.
     - Its falling threshold is VDDA minus the PMOS threshold, not VDDA/2.
     - The long-channel inverter stays first, with its threshold near VDDA/2.
       The Schmitt trigger was then dropped, because it made no difference to
       the stops below.
   * - ss_cold runs stopped on a time step too small 20 to 30 ns after a
       comparator clock edge with the old strobe, and 200 to 330 ns after it
       with the new one, at reltol 3e-4 ("cause unrecorded" or "trouble with
       node").
     - Reproduced in seconds with three comparators clocked for 40 clocks: a
       stop came at a strobe's rise or fall at reltol 1e-3, 3e-4 and even
       1e-4, and only reltol 3e-5 passed 30 µs. The clock gate and RC with
       plain inverters never stopped. Adding the StrongARM, or a Schmitt
       trigger, did. The solver (KLU or sparse), rshunt (1e9 to 1e12), cshunt,
       gmin, chgtol, itl4, the gear order, the maximum step (2 to 50 ns) and
       the supply's series resistance only moved the stop. The kit's PSP103
       and r3_cmc run as OSDI devices, which in this ngspice have no device
       convergence test and no voltage limiting, so a regenerative node can be
       accepted far from its solution. No change of the circuit (tail
       precharge, equalizers, longer or weaker devices, extra node
       capacitance) removed it in the stress run.
     - Not removed at its root. The whole-circuit benches run at reltol 1e-4,
       where convert completed at tt, ss_cold and ff_hot at +250 fF with this
       comparator. The cost is about 1.3 times that of reltol 3e-4.
   * - The same three-comparator stress run, taken apart at tt, ss_cold and
       ff_hot (reltol 3e-4, trtol 7, no XSPICE device): after a stop every
       device current and every PSP103 operating-point value is NaN. More
       Newton iterations (itl4 100 and 1000) never recover, the StrongARM
       without its SR latch and the SR latch alone driven by ideal pulses
       run 40 clocks without a stop, and ideal passives, an ideal strobe or
       an ideal supply only move it.
     - A Newton failure on a large step at a decision, whose diverging
       iterate turns NaN, probably where PSP103 overflows at kilovolt
       levels (a single device stays finite to ±100 V on every terminal).
       After a failed step ngspice divides the step by 8 and retries from
       the last iterate, and the OSDI devices have neither a predicted start
       nor voltage limiting, so every retry starts from NaN until the step
       falls below its minimum. The node that the message names is the last
       one recorded, not the cause.
     - Not removed at its root, which lies in the simulator and the model.
       A 1 ns step ceiling avoided the stop for 60 clocks at all three
       corners with every decision right, at about twice the cost. Looser
       tolerances also gave wrong decisions before any stop (±100 mV at tt
       with reltol 1e-3), so the whole-circuit benches stay at reltol 1e-4
       with the default truncation tolerance.

6 Preamplifier and bias, corners and power-down
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - The preamplifier drew 0.31 µA in power-down at ff_hot.
     - von and vop were pulled to VDDA, and the demodulator passed that to the
       integrator's off ph1 switches (about 0.18 µA). The off cascodes added
       50 nA.
     - Outputs and ctl pulled to VSS, every swap and chop switch off in
       power-down (0.080 µA).
   * - Long NMOS receivers leaked more than short ones at ff_hot.
     - A 1 µm lv NMOS leaks 12 nA/µm against 1.9 nA/µm at 0.13 µm, while lv
       PMOS is the other way round.
     - The NMOS receivers that are off in power-down are minimum length.
   * - Chopper switches held on in power-down cost 38 nA.
     - Gate tunnelling of about 4 nA/µm² with the gate at VDDA at ff_hot.
     - The swap and chop receivers are NOR gates with pd.
   * - A clamp from ctl to VSS moved the output common mode from 0.65 to
       0.77 V at ff_hot.
     - It leaked 3 nA, and ctl follows the outputs through the CMFB
       capacitors at only about 0.28.
     - ctl is clamped to von, at −0.6 V of gate drive in operation.
   * - The inputs dipped to 0.03 V and rose to 0.66 V at the excitation
       edges.
     - Baseline drivers slowed to 40 to 100 ns let the sensor's 5 ns edge
       reach the inputs first.
     - Fast drivers and 6 µm swap switches. The inputs stay within 0.12 to
       0.49 V and the top plates above 0.05 V at every corner and crossing.
   * - vcm sat 31 mV high at tt and 47 mV low at ss_cold.
     - The held reset pushed 0.08 to 0.48 µA into the 75 kΩ divider, and the
       first-cut integrator held its sums near 0 V after release.
     - Divider at half the resistance, preamplifier reset current balanced
       to ±0.2 µA (MP3, MP4 7.7 µm). vcm is within 6 mV at every corner and
       crossing.
   * - The noise gain read 9.42 instead of 9.04 at tt, and one mismatch seed
       moved it by 3 %.
     - C_f's current was read after the demodulator, and holding the inputs
       at vcmi left the loop open at DC.
     - The benches read at von and vop, and preamp_offset closes the loop at
       DC only for its small-signal step.

7 Integrator and DAC, corners and power-down
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - The common-mode loop had right-half-plane poles at ss_cold and
       sf_cold.
     - Not headroom. The output common mode reached the summing nodes through
       C_int and R, moved the tail, and the tail's output conductance fed a
       first-stage common-mode current against the Miller capacitor, a loop
       of about 0.8 at tt and above 1 at ss_cold. Resizing cannot help,
       because the tail conductance and C_c both scale with the tail current.
     - Cascodes on the tail and the second-stage sinks (66 to 74° of
       common-mode margin over the corners).
   * - The loss of a held residue was 121 ppm per frame at ff_hot.
     - The second stage's gain of about 90 was set by its sinks' output
       conductance.
     - The sink cascodes (55 ppm at ff_hot).
   * - integrator_step took 274 s per corner.
     - A 1 ns print step capped every time step (60,000 points).
     - A 50 ns ceiling (66.673 against 66.674 ppm at tt), 8 to 13 s.
   * - The first-cut loss of 71 ppm at tt was partly comparator kickback.
     - The old bench strobed on every clock during the hold. With four strobes
       a frame a held residue moves by about 14 µV per strobe, 1e-4 count.
     - The bench strobes once and holds. The kick is left in the loop, where
       it acts on decisions, not as a leak.
   * - The integrator drew 113 nA in power-down at ff_hot.
     - Gate current of the large NMOS switches held on, and leaky long NMOS.
     - ph1, chop and irst receivers gated with pd, a PMOS supply switch in the
       second stage, nodes pulled low (44 nA).

8 Preamplifier layout
---------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - LU.a at the input pair's centre units.
     - Well taps only at the row's ends left them more than 20 µm from a tie.
     - A tap unit at the centre of the common-centroid order.
   * - LU.b at the inner ends of the NMOS loads MN3 and MN4 (every part of
       an N+ active area within 20 µm of a substrate tie).
     - The two 25.8 µm wide loads stood side by side between taps about 57 µm
       apart. The kit's deck passed them, since it flags only an active area
       that no widened tie touches at all.
     - A substrate tap between MN3 and MN4.
   * - M3.d and M3.b errors on short tracks and near pads.
     - A one-pin net left a Metal3 piece under 0.144 µm², and 0.2 µm tracks
       with 0.29 µm pads left notches.
     - Tracks as wide as a via pad and at least 0.3 µm long.
   * - LVS reported ideal elements.
     - The schematic still carried its estimated wire loads.
     - Wire loads removed from the drawn block.
   * - Wiring capacitance of 1358 fF.
     - Every riser stood at the right edge, so tracks crossed the block.
     - Risers near the middle of each net's pins (780 fF).
   * - A whole-circuit clock cost 5.7 s of CPU at tt (64 clocks, reltol 1e-4,
       extracted preamplifier), against 2.95 s for the first cut at reltol
       3e-4.
     - reltol 1e-4 takes 35 % more Newton iterations. The integrator grew from
       74 to 116 devices and the preamplifier from 69 to 83 with their
       cascodes and power-down gating. The extracted preamplifier's 538
       capacitors add 23 % (295 s against 362 s for the same 64 clocks with
       its schematic).
     - convert balances four frames after VALID and stops at 72 clocks. The
       wakeup bench releases its reference at 0.5 µs and the circuit under
       test at 4 µs, so it stops at 168 clocks instead of 194.
       comparator_delay and preamp_offset lost their 0.1 ns and 5 ns step
       ceilings (same figures within 0.03 µV and 0.01 ns).
   * - The first run of the shortened wakeup bench had only 15 valid codes
       of the circuit under test.
     - Its VALID came 31.9 µs after release, a frame later than counted.
     - 168 clocks instead of 162.
   * - The reference was released at 0.5 µs to catch the rising excitation
       edge at 2.73 µs, so that it would align on the opposite edge from the
       circuit under test. The tt waveforms show otherwise.
     - After release the sequencer aligns on a later edge than counted. The
       reference aligns on the falling edge at 8.99 µs and the circuit under
       test, released at 4 µs, on the rising edge at 15.24 µs.
     - None needed, since the two still align on opposite edges and their chop
       signs start opposite. The bench's comments give the edges as read.
   * - At reltol 3e-4 the shortened wakeup bench stopped at a comparator
       decision at tt (34.6 µs) and ss_cold (23.0 µs).
     - The stop of RV-2, with two comparators in the run.
     - The wakeup bench runs at reltol 1e-4, like convert.


9 Model, sequencer bench and simulation cost
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - sequencer_tb found chop unknown for one clock after PD release when
       CLK had not run during power-down.
     - The EXC synchronizer is not reset, so it still held x, and chop was
       loaded from it on every falling edge while unaligned.
     - chop is loaded only after the synchronized release (run).
   * - Two tt runs of the same conversion, differing only in the time step,
       started from integrator residues 36 mV apart.
     - The first frame took DAC pulses on decisions made on an integrator
       held in reset, and its last pulse ended on the edge at which irst
       falls.
     - The sequencer gives no DAC pulse in the first frame, so every run
       leaves reset from the same residue.
   * - The comparator clock gate was not timed by the flow.
     - OpenSTA infers no gating check on an AND gate whose output drives only
       a port.
     - Synthesis uses the kit's latch-based clock gate, whose Liberty view
       times the enable. The RTL view for Icarus keeps the AND.
   * - With the dither outputs the clock root drove 16 loads against the
       slow Liberty's limit of 8, while every slack of the flow bench was
       met.
     - The flow bench printed slacks and routing violations only, and
       OpenSTA lists design rule violators in a separate report.
     - CTS_BUF_DISTANCE is 50 µm. flow/sta.tcl brackets the violator list,
       flow/reports.py counts the violators of max slew, capacitance and
       fanout and min pulse width at each Liberty, and the rows
       flow_rules_slow and flow_rules_fast hold both at 0.
   * - The cmp_clk output was an unconstrained endpoint, and an output delay
       on the port left it untimed.
     - OpenSTA times no path into a pin that defines a clock, and cmp_clk was
       created on the port.
     - cmp_clk is created on the clock gate's output, and the port has the
       10 ns settle budget of the other outputs against both edges of clk.
       Its setup slack is 9.78 ns (slow) and 9.80 ns (fast).
   * - options trtol had no effect on whole-circuit runs, while xtrtol did.
     - With XSPICE devices in a deck, ngspice takes a truncation tolerance of
       1 for the whole circuit. A typical conversion took 280 s at 1 and
       194 s at 7, with the same codes and residues within 0.5 mV.
     - None kept, see the next row.
   * - Whole-circuit runs with xtrtol above 1 stopped on a time step of
       6.25e-20 s at comparator strobes. At xtrtol 7 and reltol 1e-4 the tt
       agreement run stopped at 47.87 µs. At xtrtol 7 and reltol 5e-5, 10 of
       the 16 whole-circuit runs of a full sign-off run failed: 8 stopped,
       and ss_cold convert at +250 fF and agreement at -200 fF failed at the
       start with "too many analog/event-driven solution alternations". At
       xtrtol 3 and reltol 1e-4 the ss_cold convert, wakeup and agreement
       runs stopped.
     - The stop of RV-2. The tight truncation tolerance of 1 is what had kept
       the whole-circuit runs clear of it.
     - The whole-circuit benches stay at the default (1) and reltol 1e-4, the
       setting of every completed sign-off run so far. The cost of CI stays
       listed.
   * - A 40-clock tt run of the convert deck with every node saved took
       295 s of CPU: 12,496 accepted and 4,299 rejected time points, 3.3
       Newton iterations a point, 1,306 equations.
     - The four phase II clocks of a frame hold 85 % of the time points,
       about 600 a clock against 40 in a phase I clock, in bursts of about
       100 points within 6 ns of each CLK edge and 45 at the strobe. At most
       of them the largest truncation error is on a switch driver or the
       comparator's clock path (the integrator's ph1 inverter, the DAC's
       switch drives, the strobe chain, the StrongARM's tail and drains), or
       on a PSP device's internal gate node on those nets. 987 of the 1,306
       equations are the PSP devices' internal nodes (gp, si and noi).
     - None. The points of a full-swing edge are set by the truncation
       tolerance rather than by the edge's speed, so slower control edges
       would not save any, and a looser tolerance meets the stop of RV-2.
   * - The bench reference's current had a corner in its slope at PD = 0 V,
       where PD sits while converting, and several stops reported "trouble
       with node pd".
     - A clamped linear ramp of PD, max(0, min(1, 1 - v(pd)/VDDA)).
     - A logistic turn-off centred at VDDA/2. It did not remove the stops at
       xtrtol 7.
   * - The frames bench, the analog core without the sequencer, stopped at
       11.37 µs at a comparator strobe with "trouble with node pd".
     - pd, a net that reaches every block, had no wire load and only the
       gates of the power-down logic, so the SR latch's swing coupled into it
       through their overlap capacitance.
     - An estimated 60 fF wire load on pd in the top level, like the other
       long control nets.

   * - With the whole-circuit benches back at the default tolerances, the
       wakeup run at ss_cold stopped at 40.95 µs, at a decision of the
       reference circuit. Releasing the circuit under test 0.1 µs later left
       the stop in place, and tightening reltol to 7e-5 failed the operating
       point at ss_cold.
     - The stop of RV-2.
     - The reference is released at 0.6 µs instead of 0.5 µs, still while
       EXC is low, so it aligns on the same edge.

10 Resolution near zero
-----------------------

The resolution runs of 2026-12-21 (model, parameters measured at each corner)
give 8.1 to 9.3 aF rms at ±250 fF but 42.4 (ff_hot), 47.6 (tt) and 61.8 aF
(ss_cold) at ΔC = 0, against the specification's 15 aF. After the integrator's
cascode repair (section 11) the CI run of the same day gives 41.5, 48.1 and
59.9 aF at ΔC = 0 and 8.2 to 9.4 aF at ±250 fF. At ΔC = 0 the loop
sees only its offset, 0.00024 count per frame at tt (about 30 aF), so the code
changes by 2 counts once in about 8400 conversions. A 20 ms record then holds
either no such change or one, and its sinc² output jumps by up to 150 aF with
the change's place in the record. The reset kT/C noise, 0.0013 count per frame,
is far too small to spread these changes, and the dead zone of the leaky
integrator (4.1 to 11.4 aF wide) holds the output still only for inputs inside
it. The attempts below were made on the model with the tt parameters, 64
records each.

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Attempt
     - Result at ΔC = 0, 2, −3 and 10 aF
     - Conclusion
   * - As built
     - 44, 42, 55 and 40 aF
     - Idle pattern of the first-order loop, listed
   * - Dither into the integrator through a phase I DAC pulse, ± 0.5 or ± 1
       count in pairs that cancel over two frames
     - 20 to 25 aF
     - Not enough, because the dither is filtered by the loop before the
       comparator
   * - Dither at the comparator threshold, Gaussian, 0.5, 0.7 and 1.0 count
       rms at each decision
     - 11 to 16, 6 to 9, and 5 to 6 aF, with ±250 fF unchanged at 9 to 11 aF
     - Meets the limit from about 0.7 count rms, since the loop shapes
       threshold dither like quantization error. Not built: the comparator
       needs a switched threshold of about ±100 mV driven by a sequence from
       the sequencer, and the model must carry that sequence
   * - Two-level threshold ±d from a 16-bit LFSR, d of 0.3 to 1.5 count
       (model at tt and at proxies of ss_cold and ff_hot, 512 records)
     - Below 15 aF only for d of 0.675 to 0.775 count at tt and 0.70 to
       0.775 at ss_cold, with 26.0 aF at 0.5 and 30.8 aF at 1.0 count
     - Too narrow for a threshold made by transistors, which moved from
       0.36 to 0.95 count over corners and common mode (Design review,
       section 5)
   * - Eight evenly spaced threshold levels, span 1.7 to 2.8 counts (same
       runs)
     - 13.0, 8.7 and 5.9 aF at ss_cold for spans of 1.7, 2.0 and 2.8 counts,
       ±250 fF within 1 aF of no dither
     - Meets the limit from a span of about 2 counts, if the level is a
       fixed fraction of a count, so the dither must come from the DAC

   * - Built: eight levels from two sets of DAC legs (1, 2 and 4 units of
       I_DAC / 6, span 2.33 counts) at the second to fourth decisions
     - See section 12 and the resolution runs in the datasheet
     - Meets the limit at every corner

The built dither is injected by scaled copies of the DAC current before each
dithered phase II decision and removed by the same devices with that
decision's pulse, so that the comparator sees a threshold of eight levels set
by a ratio of mirror devices (section 12).

11 Integrator output range
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - With the outputs held at V_cm ± 0.36 V and the input common mode at
       ±50 mV, the least cascode margin was −23 to −32 mV at tt, ss_cold and
       ff_hot and −112 and −113 mV at ss_hot and ff_hot_lowv (integrator_loop,
       schematic). The sink cascodes M10C and M11C ran out at the low output
       end and the tail cascode M7C at the low input common mode.
     - The shared cascode gate diode MB7 (0.5/4 µm at 0.5 µA) set the
       cascode gates too high for a 0.18 V output at 1.08 V, and the sinks
       M10 and M11 in moderate inversion needed most of what was left.
     - MB7 at 1/4 µm lowers the gate by 40 to 70 mV, and the sinks at
       38.4/8 µm (MB3 and the CMFB tails scaled with them) sit in weak
       inversion with a Vdsat 30 to 50 mV lower. The least margin is now
       12.2 (tt), 13.0 (ss_cold) and 19.1 mV (ff_hot). The differential
       phase margin rose by about 1°, the common-mode one moved by less than
       0.6°, the loss rose by 1.5 to 3.4 ppm and the supply current by at
       most 2.2 %.
   * - MB7 at 1.5/4 µm gave every corner but two at least 20 mV of margin,
       but integrator_loop read pm_cm = 0 at ss_cold.
     - The lower gate pushed the tail source M7 49 mV into triode, which
       cuts the tail cascode's output resistance in the common-mode loop.
     - 1 µm kept.
   * - At 1.08 V and 85 °C the sink cascodes stay 74 (ss_hot) and 82 mV
       (ff_hot_lowv) out of saturation at V_cm − 0.36 V.
     - In weak inversion each device needs about 4 kT/q, 0.13 V at 85 °C, so
       the two-device sink needs 0.26 V against the 0.18 V left. A lower
       fixed gate would put M10 in triode at 1.32 V as well and raise the
       loss above 100 ppm.
     - No gate can hold both supplies, since the stack itself needs the
       room. C_int was raised to 8.4 pF for the dither, which keeps the
       outputs within V_cm ± 0.24 V there, where every cascode is saturated
       (section 12).


12 Threshold dither in the circuit
----------------------------------

The first decision of a frame is never dithered, so the integrator holds no
level when it is read at 4.45 clocks or strobed after phase I. Set A of the
DAC legs carries the levels of the second and fourth decisions and set B that
of the third. Each level is injected in the slot before its decision and
removed in the slot after it by the same legs with their sign bits inverted.
The pattern was chosen on a reduced copy of the model's loop (nominal
parameters, an offset of 0.00024 count a frame, white noise only, a uniform
eight-level threshold, 128 records at ΔC = 0, 2, −3, 10 aF and 250 fF). The
review's runs of the full model (nominal parameters, 128 records) gave 6.0
to 6.6 aF with the first decision undithered and 8.3 to 9.1 aF with only the
last two (Design review, section 6).

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Decisions dithered
     - Span 2.0 counts
     - Span 2.4 counts
   * - Second to fourth (built)
     - 4.7 to 5.8 aF
     - 5.0 to 6.6 aF
   * - Third and fourth
     - 3.8 to 7.3 aF
     - 4.8 to 7.2 aF
   * - Second and fourth, one set of legs
     - 4.7 to 8.8 aF
     - 4.8 to 16.2 aF
   * - Fourth only, one set of legs
     - 4.8 to 8.6 aF
     - 4.8 to 15.1 aF

A single set can only serve decisions that are not adjacent, and both such
patterns lose their margin as the span grows, so two sets were built and the
second to fourth decisions are dithered.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - With 5.6 pF of C_int the dithered loop can reach x + 1 + 7/6 counts
       at a strobe, 0.29 V per side at ff_hot_lowv, where the sink cascodes
       are 82 mV out of saturation at 0.36 V. With 7 pF they were still
       32 mV out at 0.30 V, and reached saturation only below 0.266 V.
     - Two stacked weak-inversion sink devices need about 8 kT/q, 0.25 V at
       85 °C, out of the 0.54 V below the output common mode at 1.08 V.
     - C_int is 8.4 pF. One count is 84 to 102 mV differential, the largest
       excursion at 1.08 V and 85 °C is 0.24 V per side, and the least
       cascode margin there is 24.3 mV (ff_hot_lowv) and 30.7 mV (ss_hot).
       The loss per frame fell from 57 to 38 ppm at ff_hot.
   * - convert at ff_hot read strobe_settling 0.043 count, and the DAC
       dither bench's worst slot (1 + 14/6 counts) moved 0.099 count at
       ff_hot and 0.041 count at tt after its strobe.
     - The worst slot draws 3.3 µA of DAC and leg current, while the class-A
       second stage sank only 4 µA per side. The output slewed through the
       slot, lagged by up to 1.3 counts at its end and rang past the strobe.
     - The second stage runs at 8 µA per side (M8 to M11, M10C and M11C twice
       as wide, at the same current density, so the cascode margins are
       unchanged). The worst slot settles to 0.011 count at the strobe at
       every corner as read then, at the strobe's midpoint (0.0005 to
       0.0102 count read 2 ns ahead of it, section 13), and the phase margin rose to 75°
       at ff_hot.
   * - Miller capacitors of 1.95 pF instead of 1.5 pF gave 0.009 count at
       ff_hot, −250 fF in the whole circuit, but 1.7 and 2.2 pF gave 0.029
       and 0.021 count. A longer zero resistor (60 µm) gave a phase margin
       of 43° at ss_cold, and 45 µm with 1.95 pF left 0.019 count.
     - Each of these only moved the strobe along the ringing of a
       slew-limited output.
     - Not kept. The Miller capacitors and the zero resistor are as before.
   * - Splitting the DAC's source and sink into 0.5 µm fingers for the legs'
       unit devices raised the main current by 20 %.
     - The narrow-width effect of the kit's lv devices.
     - The main DAC and its reference diodes are drawn from the same six
       units as the legs, and the gate filter capacitors were reduced by the
       legs' gate capacitance, so the 320 kHz poles stay.
   * - The DAC dither bench stopped at a comparator decision at ss_cold, and
       with a 5 ns step ceiling it misread the ringing at ff_hot by up to
       0.03 count.
     - The stop of section 5, and a step ceiling coarser than the ringing.
     - The bench runs with a truncation tolerance of 1 and a 2 ns ceiling,
       which agrees with 0.5 ns.
   * - With the dither lines in the run, the mean step between phase II
       clocks no longer gives one count, and the convert bench's gain
       followed the levels of the counted frames.
     - Each slot's step holds the level change of both sets.
     - convert reads the decision and the legs' lines in every slot and
       solves for one count and the legs' unit by least squares. It also
       prints the unit, which agrees with the DAC dither bench.
   * - Power-down current rose from 0.201 to 0.267 µA at ff_hot.
     - Leakage and gate tunnelling of the legs' logic and dump switches,
       about 6 nA per leg.
     - None needed against 0.5 µA.
   * - The tt convert run at +250 fF rose from 104 to 171 s on one machine.
     - The DAC grew from 54 to 250 devices, because every leg switch has its
       own driver, and the whole circuit from about 286 to 482.
     - None. CI's cost is kept in units of that run (README, section 7).
   * - In the first sign-off run of the dithered design the wakeup bench, two
       whole circuits in one simulation, had not finished after 60 minutes
       at any corner, while the single-circuit convert run took 4.3 minutes
       beside it.
     - In one simulation each circuit takes every time point of the other,
       and each time point costs the evaluation of both.
     - The wakeup bench runs the reference and the circuit under test as two
       single-circuit simulations of the same deck, one after the other, and
       merges their waveforms on the union of their time points. Each run
       took 7.7 minutes on the same loaded machine. Both operating points at
       ss_cold now converge by gmin stepping, without the transient fallback
       that the two-circuit simulation needed, and the bench prints the
       number of fallbacks (op_fallbacks).
   * - The frames bench of the characterisation stopped on a time step too
       small with trouble at node pd at a comparator strobe, at ss_cold in
       the sign-off run and at other corners and signs with reltol 1e-4 and
       7e-5.
     - The stop of section 5, which the DAC legs moved into this bench.
     - pd is driven through 100 Ω instead of 1 kΩ, and the bench runs at
       reltol 3e-5, with which both signs complete at tt, ss_cold and
       ff_hot.

13 Simulation cost and CI machines
----------------------------------

Three whole-circuit benches hold most of CI's cost, and the specification
fixes their length: convert (six runs of 72 clocks, which are the unit),
agreement (24 codes after the integrator reset at two ΔC and three corners)
and wakeup (16 valid codes of two circuits at three corners). Their clocks
alone come to about 37 units, above the goal of 31, and a cheaper clock
shortens the unit by the same factor. The goal can therefore be met only by
shorter runs than the specification asks for, and it stays listed.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - The characterisation of each resolution and agreement run took about
       250 s at tt, of which the DAC dither bench took 144 s.
     - The characterisation reads only the legs and one count, from the
       first two of the bench's five frames, and the rest of the run serves
       its own rows.
     - The bench stops after frame 1 when the characterisation sets
       legs_only, and reads the same legs to the printed digit in 62 s at
       tt. Nine runs in CI save about 12 minutes of CPU.
   * - The agreement run went 7.7 clocks past its last counted code.
     - irst falls on clock 14 and the 24th code is read on clock 206.3 at
       every corner, because the sequencer's timing follows CLK and EXC
       alone.
     - The run ends at 208 clocks instead of 214.
   * - The CI run of the dithered design failed its spec check after
       111 minutes on 2 cores, where the same commit had passed in 37
       minutes on 8 cores here and passed again in a 2-core run here. The
       note that lists the project's commands whose figures were read named
       resolution, model_sqnr and the sequencer's two, but neither wakeup
       nor agreement.
     - ngspice lowers the case of the path in d_cosim's sim_args when the
       model sits inside a subcircuit, as the sequencer's does in the top
       level, and Icarus then finds no file and the run hangs (a 2 µs case
       with the view under /tmp/UpperCase hung until it was stopped). The
       wakeup and agreement commands wrote the checkout's own path there, so
       a clone whose path holds capitals hangs both until their time-outs,
       which fits the failed run. signoff links the view into the run folder
       for the decks (convert), so only the commands were hit.
     - The commands link the view into their run folder as sequencer.vvp
       and give ngspice that relative path (whole_circuit_deck in the
       characterisation). The same 2 µs case runs through the link. The
       final clean-clone run was made from a path with capitals.
   * - Before the cause was found, the host's arithmetic was suspected.
     - A run of convert, wakeup, agreement and resolution at the three
       corners with glibc's mathematics forced off its FMA code
       (GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA), which moved every figure
       in its last digits, met every row: agreement 0 counts at all six
       points, wakeup_sum 0 to 2 counts, resolution 9.20 to 9.83 aF and
       residue_peak 2.159 counts. The failed CI run's resolution figures
       (9.106 to 9.886 aF) were those of the runs here to the last digit.
     - None needed. .ci/run now prints the core count and the free disk
       before it starts, the Python packages are pinned, and the wakeup
       bench merges its two runs in memory instead of writing 35 MB a
       corner.
   * - The model's settle fraction came from one-count pulses, while the DAC
       dither bench read 0.0044 count (tt) and 0.0107 count (ff_hot) after
       its largest slot of 1 + 14/6 counts.
     - Mostly a misreading. The bench read the integrator at the strobe's
       midpoint, through a time that $& rounds to six digits, so 20 to 50 ps
       into the comparator's kickback. Read 2 ns before the strobe, the
       slot is within 0.0005 count (tt), 0.0020 count (ff_hot) and
       0.0102 count (ss_cold, where the integrator is slowest) of its
       settled value. convert read its strobes at the midpoint too.
     - Both benches read 2 ns before the strobe's midpoint, as the model's
       frames bench already did.
   * - A frames bench that also drove two dithered slots in frame 2
       (1 + 14/6 and 1 + 7/6 counts), for a settle fraction that grows with
       the slot (settle_fraction + settle_growth (n − 1) for n counts),
       stopped at ss_cold at −250 fF on a time step too small with trouble
       at node pd, 11.48 µs into the run, in the agreement and resolution
       runs of a sign-off run. It had completed at tt and ff_hot, where
       settle_growth was 1.5e-5 per count and −1.9e-4 (an overshoot).
     - The stop of section 5, moved into frame 1 by the driven dither lines.
     - Not kept. The frames bench and the model are back to one settle
       fraction, and model-dither-settling stays listed with the 0.0102
       count of the DAC dither bench at ss_cold.
   * - The clean-clone CI run of c425b26 (8 cores, one bench-cpu unit
       832 s) failed arete_ramp only by time-outs: wakeup stopped at its
       60 minutes and agreement at its 45 minutes, while every row it judged
       was met.
     - The time-outs had been sized on runs here with one unit of 231 to
       504 s, and the stacked DAC made convert about 9 % slower.
     - The bench time-outs are sized for the slowest machine seen with every
       core busy, a unit of 832 s: wakeup 150, agreement 120, convert 45
       and resolution 40 minutes.

14 DAC current 1/f noise
------------------------

The DAC current is the converter's reference. A slow relative error δ of it
reads as δ × ΔC, which the choppers and the loop's noise shaping leave alone,
so at ±250 fF it is a gain noise and near ΔC = 0 it nearly vanishes.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - The resolution runs gave 9.1 to 9.9 aF at ±250 fF, while a model run
       with the DAC's 1/f noise carried over the whole stream gave 44.0 aF
       over 512 consecutive outputs at tt.
     - The model drew the DAC's 1/f noise afresh for every 20 ms record, so a
       record held nothing below 50 Hz, and the resolution run kept only four
       records a stream.
     - The model carries the drift through each stream, warm-up included,
       and the figure comes from eight streams of 512 consecutive outputs.
       With the DAC as it was, `signoff sim` of b3e2a21 gave 46.42 (tt),
       48.61 (ss_cold) and 44.47 aF (ff_hot) at −250 fF, missed.
   * - .noise of the DAC's half-difference current with its bias (tt,
       static switches, an estimate) gave 4.57e-9 per Hz relative at 1 Hz,
       36 % from the bias's 1u/10u DAC sink, 34 % from the 1 µA reference
       diode and the rest from the output mirrors and the bias diode.
     - Mirror gates of 10 to 60 µm². The reference diode and the input
       current act at full weight, the source and sink mirrors at a quarter
       each, since the output is the half-sum of source and sink. A lower
       gm/I raised the PSP model's noise per µm² (0.25u/10u against
       0.5u/10u), and source degeneration needs headroom that 1.08 V does
       not leave.
     - Gate area, see the attempts below.
   * - First attempt: 1 µA reference, output mirrors scaled up, gate filters
       kept, single-unit dither legs.
     - 1.98e-10 per Hz at ss_cold, but I_DAC 2.0 % low at ff_hot, the legs
       1.1 to 1.5 % below I_DAC / 6 and dac_settle 19.9 µs at ss_cold. The
       0.5u/0.5u clamps on the filtered gates leak about 4 nA each at
       ff_hot, through the 200 kΩ filter resistors, and the legs' short
       units no longer matched the longer mirrors.
     - Not kept.
   * - Second attempt: the 1 µA reference with 25 times the gate area.
     - 1.64e-10 to 1.84e-10 per Hz, but dac_settle 20.1 µs (tt) and 23.1 µs
       (ff_hot). The diode node carried 27 pF at about 9 µS. A start-up
       kick that pulled the diode node down until the sink's cascode node
       rose cut ss_cold from 18.1 to 14.1 µs, but the source overshot to
       2.1 µA and recovered slowly.
     - Not kept. Weak-inversion units (worse noise per µm²), thick-oxide
       PMOS (0.92 V of V_SG at 1 µA) and two-deep legs (0.992 of I_DAC / 6)
       were dropped as well.
   * - dac_settle had been 6.8 to 8.1 µs where C/gm of the diode node
       suggests under 1 µs.
     - The stages woke one after another on about 1 µA each: the PMOS
       diode charged its 1.9 pF filter, then the NMOS diode its 1.7 pF, then
       vcp fell, and each filter settled with (200 kΩ + 1/gm) C.
     - Built: every matched mirror is a series-parallel stack of its old
       unit (PMOS five deep, NMOS three deep, bias four and six deep), so
       ratios stay exact while the gate area grows 9 to 25 times. The legs
       are three-deep stacks of the same units. The reference diode takes
       2 µA, which halves its C/gm and its noise. The gate filters and their
       clamps are removed, since the gates now put the diode poles at about
       100 to 300 kHz. The DAC's noise is 1.50e-10 (tt), 1.65e-10 (ss_cold)
       and 1.35e-10 per Hz (ff_hot), dac_settle 13.9 to 14.6 µs and the DAC
       draws 6.8 µA (block benches with `signoff sim`, schematic). The
       resolution is then 10.26 (tt), 10.67 (ss_cold) and 9.60 aF (ff_hot)
       at −250 fF, met (model, clean-clone CI run of f8b0413).
