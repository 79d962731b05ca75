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
     - Table corrected, DAC in strong inversion with filtered gates.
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
