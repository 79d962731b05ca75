..
   -------------------------------------------------------------------------
   design_review.rst  Findings against the plan and their coverage
   -------------------------------------------------------------------------

Design review
=============

1 Findings of the plan review
-----------------------------

The plan was reviewed before any circuit existed. Each finding below gives the
failing case, its severity, the fix now in the design, and the test or run that
covers it. "Now" marks a test or run that exists in this revision, "later" one
that comes with a part still listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 28 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - Comparator strobed on a moving integrator made the quantizer hysteretic,
       residue grew to 1.5 counts and the ideal SQNR fell 25 to 30 dB short.
     - Serious
     - Return-to-zero DAC pulses in the CLK low time, strobes on rising edges,
       decisions registered on falling edges.
     - Now: the convert bench prints residue_peak. Later: model unit test
       (residue 0.2 count at zero input gives + − + −) and model_sqnr.
   * - DR-2
     - chop toggled freely from reset, so a release in the other EXC half-period
       inverted every code (16-code sum −27 instead of +27).
     - Serious
     - chop is loaded at 7.5 from the synchronized EXC level every frame.
     - Now: the wakeup bench releases PD in the opposite EXC half-period from its
       reference. Later: sequencer_tb with EXC low and high at release and a
       dropped toggle.
   * - DR-3
     - Minimum-length switches at VDDA/2 are nearly off at ss_cold, bending the
       transfer near zero and adding a pole in the integrator loop.
     - Serious
     - Long-channel lv devices for every switch between 0.3 and 0.8 V.
     - Now: integrator_loop and preamp_loop break their loops with the choppers
       in place, at every corner. Later: recorded on-resistance sweep at ss_cold
       and convert at ±50 fF.
   * - DR-4
     - The SC CMFB capacitors started 1 V from their working point after
       power-down, clipping the first valid frames.
     - Serious
     - CMFB capacitors held near their operating voltages in power-down and
       refreshed on every clock of the first frame up to its excitation edge.
     - Now: the wakeup bench prints cm_error, the output common mode two clocks
       after the third frame's edge against the reference circuit.
   * - DR-5
     - A STROBE only on a changed code never fires at ΔC = 0.
     - Minor
     - STROBE for one clock in every frame.
     - Now: the convert and wakeup scripts read every code at its STROBE. Later:
       sequencer_tb with a constant comparator pattern.
   * - DR-6
     - vcm had no consumer in the port lists.
     - Minor
     - vcm and vcmi from the bias block to the preamplifier, integrator and DAC.
     - Now: the top-level netlist connects them, and convert runs through them.
   * - DR-7
     - Swing and common-mode budgets stopped at the locked corners.
     - Minor
     - Blocks sized for the crossings of the specification's ranges.
     - Later: each block's shortest bench at the crossings, recorded.
   * - DR-8
     - Resistor noise over eight clocks and the DAC sources were left out of the
       noise table.
     - Minor
     - Table corrected, DAC in strong inversion with filtered gates (the
       filters were removed with LF-1).
     - Later: resolution takes DAC and resistor noise from block .noise runs.
   * - DR-9
     - Loaded preamplifier gain and switch losses were left out of the gain.
     - Minor
     - The model takes the loaded gain from a block bench.
     - Later: model_agreement.
   * - DR-10
     - A strong baseline driver pulls a C_b top plate to −0.58 V at 1.32 V.
     - Minor
     - Baseline drivers slowed so the plate stays above −0.2 V.
     - Now: preamp_gain prints the minimum top-plate voltage. Later: at ff_hot
       in both swap states.
   * - DR-11
     - The first DAC pulse's charge depended on its sign.
     - Minor
     - Dump to vcm, dir settled before on.
     - Now: dac_charge prints the four-pulse burst for both first signs.
   * - DR-12
     - An edge-history flop reset to 0 saw a false edge at release with EXC high.
     - Minor
     - The history flop follows the synchronized EXC during power-down, and the
       detector is masked for one clock after release.
     - Now: the wakeup bench releases PD with EXC high. Later: sequencer_tb.
   * - DR-13
     - A stopped CLK with PD low saturates the integrator while VALID stays high.
     - Minor
     - None in the circuit. The datasheet states that CLK runs whenever PD is low.
     - Later: a typical whole-circuit case with CLK held for 10 µs, kept as a
       listed limitation.
   * - DR-14
     - Simulation time was counted on the wrong run.
     - Minor
     - Budgets of the architecture, section 5.5.
     - Now: CPU times of convert and wakeup recorded in the README.
   * - DR-15
     - The power table did not add up.
     - Minor
     - Corrected to 96 µA.
     - Now: the power bench measures the total.

2 Findings of the second review
-------------------------------

A second reading of the plan found the cases below. Each stays open until its
run exists, and each open one is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 28 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - Integrator leakage through R loses 1.19/A of the residue per frame. With
       A = 1000 the residue settles at 0.6 count for 50 aF and the code never
       moves, a dead zone of about ±100 aF.
     - Serious
     - Total integrator loss per frame, chopper flips included, at most 1e-4 at
       every corner (A of about 82 dB).
     - Now: the project's row integrator_loss holds the loss printed by
       integrator_step to 100 ppm per frame at every corner. Later: the loss
       in the model, and a fine ΔC sweep around zero in the resolution bench.
   * - R2-2
     - At ΔC = 0 the resolution bench hides slow DAC-current noise, which acts
       as a gain error (60 ppm rms gives 15 aF at 250 fF).
     - Serious
     - Resolution at ΔC = 0 and ±250 fF, worst reported, with the DAC current's
       low-frequency noise and its bias mirrors in the model.
     - Later: the resolution bench.
   * - R2-3
     - The preamplifier noise row is for the extracted circuit, but only the
       schematic is simulated.
     - Serious
     - A second configuration of kind analog for the drawn preamplifier with
       DRC, LVS and preamp_noise on the extracted netlist, and a convert run
       with it in the whole circuit.
     - Later: the preamplifier layout and its configuration.
   * - R2-4
     - One count is I_DAC times the CLK low time, so a 60 % duty cycle raises
       the gain by 25 % (13 counts/pF at ff_hot).
     - Serious
     - The CLK duty-cycle range goes into the port table and the datasheet, with
       convert run at both of its limits.
     - Later: the datasheet and convert at both duty-cycle limits.

3 Findings of the review of the first cut
-----------------------------------------

The first whole circuit was reviewed by reading its netlists, benches and
configuration and the waveforms of its typical and ss_cold runs. The table
gives each finding with the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 28 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV-1
     - The integrator's common-mode loop had right-half-plane poles at ss_cold
       (broken-loop phase +94° at 1 kHz, 0° margin), and at sf_cold too.
     - Serious
     - The cascode headroom was not the cause: 46 mV more margin at ss_cold
       left the phase as it was, and sf_cold failed with 78 mV. The output
       common mode reached the summing nodes through C_int and R, moved the
       tail, and the tail source's output conductance turned that into a
       first-stage common-mode current working against the Miller capacitor.
       The tail and the second-stage sinks got cascodes, the pair and the
       second-stage driver were resized for their headroom. The OTA stays a
       two-stage Miller amplifier with choppers and CMFB.
     - integrator_loop at every corner (integrator_cm_pm), with the project's
       row integrator_cascode_margin on the least Vds − Vdsat of the five
       cascodes, and once at the six crossings (doc/crossings.rst).
   * - RV-2
     - ss_cold whole-circuit runs stopped with a 6.25e-20 s time step at a
       comparator decision.
     - Serious
     - Not removed at its root. A clocked three-comparator testbench stops the
       same way within 40 clocks at reltol 1e-3 to 1e-4 at every corner, and
       only the StrongARM with its SR latch or a Schmitt trigger makes it
       stop. The cause was found in the simulator: a Newton iterate that
       diverges on a large step at a decision turns NaN, and the retries with
       smaller steps start from it, because the OSDI PSP103 devices have no
       predicted start and no voltage limiting (design notes, section 5).
       The whole-circuit benches run at reltol 1e-4 with the default
       truncation tolerance, which keeps the steps at decisions small.
     - convert and wakeup at every corner. Those that still stop are listed
       in signoff/pending.
   * - RV-3
     - Power-down current 0.534 µA at ff_hot.
     - Serious
     - Preamplifier outputs and CMFB node pulled to VSS, swap and chop switches
       gated off, minimum-length NMOS receivers. Integrator switch receivers
       gated with pd and a supply switch in the second stage. Shorter DAC
       logic devices and a weaker bias divider switch.
     - pd_current at ff_hot, with each block's share printed by the same
       powerdown bench (idd_preamp and the like).
   * - RV-4
     - The comparator decided 15 ns after each DAC pulse while the integrator
       still moved by up to 0.12 count.
     - Moderate
     - Strobe delay of 175 to 330 ns from an RC in the clock gate's pull-down,
       with a fast reset.
     - The project's rows strobe_settling (convert.settle_error at most 0.02
       count, every corner) and decision_time (comparator_delay, at most
       350 ns).
   * - RV-5
     - The preamplifier inputs dipped to 0.03 V and rose to 0.66 V for about
       100 ns at each excitation edge.
     - Moderate
     - Fast baseline drivers with 6 µm swap switches, so the baseline edge
       follows the sensor's.
     - preamp_edges at every corner, with the project's rows
       preamp_input_low, preamp_input_headroom and preamp_top_plate, and at
       the crossings.
   * - RV-6
     - vcm sat 31 mV high at tt and 47 mV low at ss_cold.
     - Moderate
     - Divider at half the resistance (37.5 kΩ at vcm) and a balanced
       preamplifier reset current.
     - bias_wakeup with every block as its load, rows vcm_error and
       vcmi_error.
   * - RV-7
     - preamp_offset used a noise gain typed from one tt run.
     - Minor
     - The gain is measured in the same run, at each corner and seed.
     - preamp_offset.
   * - RV-8
     - dac_charge held the DAC outputs with a bench source.
     - Minor
     - The DAC drives the integrator, biased from the bias cell.
     - dac_charge with the project's row dac_burst_symmetry (at most 0.2 %).
   * - RV-9
     - The DAC's filtered gates settled about 12 µs after release, untimed.
     - Minor
     - None needed beyond a bench.
     - dac_settle with the project's row dac_settle (at most 20 µs).
   * - RV-10
     - integrator_loss 121 ppm per frame at ff_hot.
     - Minor
     - The sink cascode raises the second stage's gain. The bench strobes the
       comparator once and holds, and runs in seconds.
     - integrator_loss at every corner.
   * - RV-11
     - The README cited designer benches that signoff run skips.
     - Minor
     - comparator_delay, dac_charge, dac_settle and integrator_step carry
       project rows, and the README names the recorded run of every other
       figure it cites.
     - signoff run.

4 Review of the integrator and strobe repairs
---------------------------------------------

The tail and sink cascodes of RV-1 and the strobe delay of RV-4 were reviewed by
a reader who had only the specification and the changed plan. The reader reran
the loop gain at nine corners with the input common mode at ±50 mV and the
output at mid-swing and at ±0.3 V (57.7 to 76.0° differential, 66.2 to 74.4°
common mode), released power-down with the bias current ramping in at four
corners (no node stayed without current), and timed a 1 mV decision at 20
corners with slow passives (61 to 134 ns left before the falling edge). One
fault was shown.

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 28 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RR-1
     - At VDDA = 1.08 V and 85 °C the sink cascodes M10C and M11C are 71 to
       75 mV out of saturation at V_cm − 0.30 V, the low end of the
       integrator's output range, and the OTA gain falls by 20 to 25 %. The
       tail cascode M7C is 5 mV out at an input common mode 50 mV low
       (ss_hot), and integrator_loop reads the cascode margin only at
       mid-swing and the nominal common mode.
     - Minor
     - The tail and sink cascode gate was lowered (MB7 twice as wide) and
       the 4 µA sinks were put in weak inversion (three times as wide), so
       every cascode is saturated with the outputs at V_cm ± 0.36 V and the
       input common mode at ±50 mV at the three locked corners and four of
       the six crossings. At 1.08 V and 85 °C (ss_hot, ff_hot_lowv) the sink
       cascodes are still 74 and 82 mV out at V_cm − 0.36 V. C_int, later
       raised to 8.4 pF for the dither, keeps the outputs within V_cm ±
       0.24 V there, where they are saturated (section 6, FB-7).
     - integrator_loop prints the least margin over the output and
       common-mode ranges, row integrator_cascode_margin_swing. make
       crossings reads it at ±0.24 V at ss_hot and ff_hot_lowv (24.1 and
       30.7 mV).

5 Review of the threshold dither plan
-------------------------------------

The resolution row is missed at ΔC = 0 (Design notes, section 10), so a
change of the converter was planned: a 16-bit LFSR in the sequencer
(x^16 + x^14 + x^13 + x^11 + 1, seed 0xACE1) selecting, at each phase II
decision, one of two comparator thresholds ±d of about 0.7 count, made by a
switched auxiliary pair in the StrongARM. The plan was reviewed by a reader who
had only the specification, the architecture and the plan, with the present
comparator, sequencer and model to read and run. The reader ran the model at
tt and at proxies of ss_cold and ff_hot (512 records of 3200 conversions,
fixed seeds) with two-level, four-level, eight-level and Gaussian thresholds,
and simulated a copy of the comparator with the auxiliary pair at four
corners and at ±50 mV of input common mode. Six faults were shown, three of
them serious, so the plan was not built.

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 28 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DD-1
     - A two-level threshold meets 15 aF only for d between 0.675 and
       0.775 count at tt (0.70 to 0.775 at ss_cold). Outside that band the
       worst of ΔC = 0, 2, −3 and 10 aF rises again: 26.0 aF at 0.5 count,
       30.8 aF at 1.0 count, because when 2d is a whole number of counts
       both thresholds fall on the same point of the residue's one-count
       lattice. Gaussian dither of the same rms improves steadily.
     - Serious
     - A threshold of eight evenly spaced levels from LFSR bits that
       consecutive decisions do not share. Its worst case falls steadily with
       the span: 13.0, 8.7 and 5.9 aF at ss_cold for 1.7, 2.0 and 2.8 counts.
     - resolution at every corner, with the model carrying the circuit's
       own levels.
   * - DD-2
     - A threshold made by transistors does not track a count. The switched
       pair gave d = 56 mV at ss_cold, 91 mV at tt and 121 mV at ff_hot, and
       121 to 71 mV over ±50 mV of input common mode at tt, while a count is
       0.127 to 0.156 V. d spans 0.36 to 0.95 count, wider than any band that
       meets the row.
     - Serious
     - The dither is made from the DAC: a scaled copy of the DAC current,
       injected into the integrator before each decision and removed with
       that decision's pulse, so that its size is a ratio of matched mirror
       devices and the comparator sees a shifted threshold.
     - A DAC bench that prints the dither charge in counts at every corner,
       and the characterisation that gives it to the model.
   * - DD-3
     - The residue grows from ±1 to ±(1 + d) counts. At +250 fF and the
       crossing of architecture section 5.2 the integrator output reaches
       0.358 V per side for d = 0.7 count and 0.382 V for d = 1.0, against
       V_cm ± 0.30 V.
     - Serious
     - C_int is raised with the largest dither level (by 1.19 for a
       largest level of 0.7 count), or the OTA is shown with its cascodes
       saturated at ±0.36 V per side at 1.08 V.
     - integrator_loop reads the cascode margin at the widened output
       range; convert prints the residue's peak.
   * - DD-4
     - The plan did not fix which level gives which sign of threshold as the
       loop sees it. With the polarity inverted between model and circuit,
       the sum of 24 codes at 190 to 210 fF differs by 4 counts at 9.7 % of
       the points with a 2 % gain error, and a sequence one frame late fails
       at 9.0 % with a 3 % gain error.
     - Moderate
     - The model takes the signed dither of each level from the
       characterisation, and its sequence starts at the seed in the first
       counted frame.
     - agreement at every corner; sequencer_tb checks the first 32 dither
       values after PD release against a Python-equivalent reference.
   * - DD-5
     - After a misplaced edge the comparator is still clocked once on a
       decision that is never registered, and the plan did not say whether
       the LFSR advances there or reloads on realignment.
     - Minor
     - The LFSR is loaded with its seed in power-down and at the start of
       every first frame, and advances only on registered decisions.
     - sequencer_tb, misplaced-edge case.
   * - DD-6
     - One inverter for two switch gates left a gate driven from the bridge,
       and a 10 MΩ threshold divider left on in power-down would add 0.13 µA
       at 1.32 V.
     - Minor
     - No comparator divider is needed once the dither comes from the DAC.
       Each switch gate is driven by the block's own inverter.
     - powerdown at ff_hot.

The revised plan was built: eight levels from two sets of DAC legs at the
second to fourth decisions of every frame, C_int raised to 8.4 pF, and the
model, the sequencer and its testbench carrying the same sequence (section 6
and Design notes, section 12).

6 Review of the full build and of the dither plan
-------------------------------------------------

The built design (main at fc240ef) was reviewed from a clean-clone CI run, its
netlists and waveforms, and runs of cases that the benches do not hold. The
plan for the threshold dither was then read by a fresh reader with the
specification, the architecture and the project. The findings are numbered
FB-1 to FB-11.

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 28 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - FB-1
     - Resolution at ΔC = 0 was 41.5 (ff_hot) to 59.9 aF (ss_cold) against
       15 aF, while ±250 fF gave 8.2 to 9.4 aF. The first-order loop changes
       its code once in thousands of conversions near zero.
     - Serious
     - Threshold dither at the second to fourth decisions of every frame,
       eight levels spanning 2.33 counts from two sets of DAC legs, picked
       by a 16-bit LFSR (Design notes, section 12).
     - resolution at every corner, the worst of ΔC = 0, ±250 fF, 2, −3 and
       10 aF over 512 records.
   * - FB-2
     - Dither charge put in and taken out by different devices is white
       error that the loop does not shape, about 3 aF for a 0.1 % difference
       and 33 aF for 1 %.
     - Serious
     - Each level leaves through the legs that put it in, with only their
       sign bits inverted.
     - dac_dither prints the charge a set leaves after a level of ±7 units,
       row dither_residual (at most 0.001 count) at every corner, and the
       span, row dither_span (at least 2 counts).
   * - FB-3
     - Eight levels spanning 2 counts have a variance of 0.43 count²
       against the quantizer's 0.33 count², so the dither costs peak SQNR.
     - Minor
     - None in the circuit. The loss is stated in the datasheet.
     - The model_sqnr bench prints the SQNR with the converter's own dither
       beside the ideal loop's figure.
   * - FB-4
     - CI took 10.8 minutes and 56 CPU-minutes on one machine and 77 minutes
       and 423 on another, with the same time points.
     - Minor
     - CI's cost is kept in units of the tt convert run at +250 fF of the
       same run folder, at most 55 units in all and 6 for the longest bench.
     - The README's cost table, from bench-cpu on the clean-clone run.
   * - FB-5
     - The wakeup bench's operating point at ss_cold fell back to ngspice's
       transient operating point after gmin stepping failed.
     - Minor
     - The bench runs the reference and the circuit under test as two
       single-circuit simulations, each like convert. Both operating points
       converge by gmin stepping at every corner.
     - The wakeup bench prints op_fallbacks, the number of its runs that
       needed the transient fallback (0 at tt, ss_cold and ff_hot in CI).
   * - FB-6
     - A whole-circuit run at ss_cold with PD pulsed high for two clocks
       during conversion stopped on a time step too small at 114.4 µs.
     - Minor
     - None in the circuit. The case is a recorded run outside CI.
     - make pd-pulse at tt, ss_cold and ff_hot. The runs of 2026-12-21 with
       the dithered design completed at all three corners, and VALID rose
       again 33.4 µs after PD fell.
   * - FB-7
     - With the first decision dithered the first strobe sees up to
       x + 1 + 2d counts, 414 mV per side at ff_hot and +250 fF for d = 1.
     - Serious
     - The first decision is never dithered, so the first strobe sees
       x + 1 + d. C_int is 8.4 pF, so this is at most 0.24 V per side at
       1.08 V and 85 °C. residue_peak holds the residue after phase II at
       1 + 7/6 counts plus the offset.
     - convert prints strobe_swing (row at most 360 mV, the range over which
       integrator_cascode_margin_swing holds) and residue_peak (row at most
       2.22 counts). make crossings reads the cascode margin at ±0.24 V at
       ss_hot and ff_hot_lowv.
   * - FB-8
     - The convert bench reads the integrator at 4.45 clocks and takes one
       count as the mean step between phase II clocks. A level held there
       would move the gain by up to ±2 counts/pF.
     - Serious
     - No level is held at 4.45 clocks, since the first decision is not
       dithered and each frame removes its levels. One count is solved by
       least squares from every slot's decision and leg lines, read from
       the run.
     - Unit tests on a synthetic loop with known levels (gain, count and
       unit), with the leg lines held low (wrong count) and with inverted
       leg polarity.
   * - FB-9
     - A slot between two dithered decisions carries up to 1 + 2d counts,
       about 0.03 to 0.04 count of settling error at ff_hot against 0.02.
     - Moderate
     - The integrator's second stage runs at 8 µA per side, twice its
       former current, so it no longer slews in the largest slot (Design
       notes, section 12).
     - dac_dither runs the worst slot (1 + 14/6 counts) with the comparator
       clocked as in the frame, row dither_strobe_settling (at most 0.02
       count). convert reads every strobe after PD release.
   * - FB-10
     - The sequencer registers decisions in the first frame, so an LFSR
       that advances on them is one frame off the model, and the 24-code
       sums at 190 to 210 fF differ by 4 counts at 13.5 to 23.9 % of points.
     - Moderate
     - The LFSR is reloaded with its seed while irst is high and advances
       on every registered decision afterwards, so it holds 0xACE1 when
       irst falls, and the model starts there.
     - sequencer_tb checks the state at every fall of irst and the first 32
       levels after PD release, and agreement runs the dither in both.
   * - FB-11
     - Legs made as copies of the DAC add their current noise to every slot
       that they drive, estimated at 3.5 to 4 aF at ±250 fF.
     - Moderate
     - The model takes the legs' white current noise from a .noise run of
       set A (an estimate of a clocked circuit) and adds it to every slot in
       which a set is on. Their slow noise cancels between the injection and
       the removal within a frame.
     - resolution at ±250 fF at every corner, with the noise printed as a
       parameter.

7 Later findings
----------------

One finding was raised against the built design after the reviews above.

.. list-table::
   :header-rows: 1
   :widths: 7 30 9 28 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LF-1
     - DAC 1/f carried over 512 consecutive outputs gave 44 to 49 aF at
       ±250 fF.
     - Serious
     - Stacked mirror units, 2 µA reference diode, gate filters removed.
     - resolution over eight continuous streams at every corner.
