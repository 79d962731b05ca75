..
   -------------------------------------------------------------------------
   datasheet.rst  Arete-Ramp capacitance-to-digital readout macro
   -------------------------------------------------------------------------

Arete-Ramp datasheet
====================

1 Description
-------------

Arete-Ramp reads the differential capacitance of a MEMS pressure sensor and
delivers one signed code per 6.25 µs conversion. The sensor's rotor is driven by
a 1.2 V, 80 kHz square wave, and each excitation edge pushes a charge of
1.2 V × ΔC into a chopped, fully differential charge preamplifier whose baseline
capacitors cancel the common-mode charge. A continuous-time integrator takes the
demodulated output for four clocks (phase I), and a return-to-zero current DAC
discharges it for four clocks (phase II), with its sign set each clock by a
StrongARM comparator. The residue is never reset, so the quantization error is
first-order shaped, and the code is the signed count of phase II clocks. Near
ΔC = 0 such a loop would change its code only once in thousands of
conversions, so the comparator threshold of the second to fourth decisions is
dithered: before each of them two sets of DAC legs put one of eight evenly
spaced levels, spanning 2.33 counts, into the integrator and take it out again
with the decision's pulse. A SystemVerilog sequencer generates every control,
and the dither sequence from a 16-bit LFSR, from the 1.28 MHz clock and aligns
its frame to the excitation. The code stream is decimated off the macro
over 20 ms by a sinc² filter of 3200 conversions (model/decimate.py).

The macro is built in IHP SG13G2 on the 1.2 V devices. It runs from 1.08 V to
1.32 V and from −40 °C to 85 °C, and has a power-down pin that resets the
sequencer.

2 Pins
------

The macro's pins are listed below. Logic levels run from 0 to VDDA or VDDD,
which are equal at every corner.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - VDDA, VDDD, VSS
     - supply
     - Analog and sequencer supplies, 1.08 V to 1.32 V, common ground
   * - IBIAS
     - input
     - 5 µA reference current sourced into the pin, off in power-down
   * - PD
     - input
     - Power-down, high is off. PD is also the sequencer's asynchronous
       reset and must be high while VDDA and VDDD come up.
   * - CLK
     - input
     - 1.28 MHz clock, high for 47 % to 55 % of its period, running whenever
       PD is low
   * - EXC
     - input
     - Excitation phase, the square wave that drives the rotor
   * - INP, INN
     - analog
     - Sensor stators
   * - CODE[3:0]
     - output
     - Signed code of the last conversion, two's complement: −4, −2, 0, +2
       or +4, positive when the capacitance on INP exceeds that on INN
   * - STROBE
     - output
     - High for one clock in every frame when CODE is updated
   * - VALID
     - output
     - High while codes are valid

3 Timing
--------

3.1 Conversion frame
~~~~~~~~~~~~~~~~~~~~

A conversion is a frame of eight clocks of 781.25 ns. The table gives the
controls in clocks from the frame start. Every control edge is a CLK edge.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Signal
     - Timing
     - Purpose
   * - ph1
     - High from 0 to 4
     - Phase I, the integrator takes the preamplifier output
   * - Comparator strobe
     - Rising edges 4 to 7, delayed 175 ns (ff_hot) to 330 ns (ss_cold)
     - Decision on the settled integrator
   * - dac_dir, dac_on
     - Registered at the falling edges 4.5 to 7.5, pulses for the CLK low time
     - Return-to-zero DAC pulse of one count
   * - dith_on_a, dith_a[2:0]
     - Pulses at 4.5, 5.5, 6.5 and 7.5 for the CLK low time, signs registered
       on the same falling edges
     - Set A injects the second decision's level at 4.5, removes it at 5.5,
       injects the fourth decision's level at 6.5 and removes it at 7.5
   * - dith_on_b, dith_b[2:0]
     - Pulses at 5.5 and 6.5 for the CLK low time
     - Set B injects the third decision's level at 5.5 and removes it at 6.5
   * - rst
     - High from 4.5 to 5
     - Preamplifier reset
   * - swap
     - Toggles at 4.5 in every second frame
     - Baseline capacitors exchanged
   * - EXC edge
     - 5.5 ± 0.25 clocks, placed by the system
     - Excitation edge
   * - chop
     - Loaded at 7.5 from the synchronized EXC level
     - Demodulation sign
   * - CODE, STROBE
     - CODE updated at 8, STROBE high from 8 to 9
     - Sum of the four phase II decisions

The dither levels come from a 16-bit LFSR with the polynomial x^16 + x^14 +
x^13 + x^11 + 1. It is loaded with 0xACE1 in power-down and while irst is
high, so it holds 0xACE1 when irst falls at the end of the first frame after
every alignment, and it steps once at each registered decision after that.
Bits 0, 5 and 10 of the state at the falling edges 4.5, 5.5 and 6.5 give the
sign bits of the 1, 2 and 4 unit legs for the second, third and fourth
decisions. One unit is one sixth of a count, so the levels are −7/6 to +7/6
count in steps of 1/3 count. A removing slot carries the same legs with their
sign bits inverted, so a frame leaves no dither charge.

3.2 Wake-up and VALID
~~~~~~~~~~~~~~~~~~~~~

After PD falls, the sequencer takes up to 2 clocks to synchronize it and waits
for the next excitation edge of either polarity, which starts the first frame.
The integrator is held in reset through the first frame, which has no DAC
pulse. The next two frames are discarded, and VALID rises with the fourth
frame's code. A missing, misplaced or wrong-polarity excitation edge drops
VALID and the frame realigns on that edge.

A PD pulse of two clocks during conversion resets the sequencer like any
power-down. In a recorded run at +250 fF (`make pd-pulse`, 2026-12-21, whole
circuit with the extracted preamplifier) VALID fell with PD and rose again
33.4 µs after PD fell at tt, ss_cold and ff_hot, and every run completed.

The plot shows the codes of a circuit released from power-down at 4 µs against
those of a circuit never powered down, at +200 fF (wakeup bench at tt,
2026-12-21, extracted preamplifier, with the DAC before its mirrors were
stacked).

.. image:: wakeup_codes.png

3.3 CLK
~~~~~~~

Each DAC pulse lasts the CLK low time, so one count, and with it the gain,
scales with 0.5 / (1 − duty). The slowest comparator decision comes 329.6 ns
after the rising edge at ss_cold and must be latched by the falling edge. CLK
must therefore be high for 47 % to 55 % of its period, and it must run whenever
PD is low (section 7). The table gives the whole circuit at both limits at
+250 fF (`make duty`, 2026-12-21, extracted preamplifier, dithered design),
against 6.87 and 9.76 counts/pF at 50 % in the runs of the same circuit.
Those runs read the settling at the strobe's midpoint, which takes in part of
the comparator's kickback, before the reading moved to 2 ns ahead of it
(Design notes, section 13).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - CLK high
     - Gain (counts/pF)
     - Settling at the strobe (count)
   * - ss_cold
     - 47 %
     - 6.482
     - 0.0071
   * - ss_cold
     - 55 %
     - 7.625
     - 0.0079
   * - ff_hot
     - 47 %
     - 9.204
     - 0.0069
   * - ff_hot
     - 55 %
     - 10.841
     - 0.0083

4 Characteristics
-----------------

The table gives every row of the specification with its limit, the worst
figure over the corners tt (1.2 V, 27 °C), ss_cold (1.08 V, −40 °C) and ff_hot
(1.32 V, 85 °C), and where the figure comes from. "Extracted" means the whole
circuit or bench ran with the preamplifier's extracted layout and the other
blocks' schematics, "schematic" that the bench holds no preamplifier, and
"model" that the Python model ran with parameters measured on the blocks at
the same corner. Every figure comes from the clean-clone CI run of 803ef3c on
2026-12-24, whose circuits are those of this revision. The recorded runs of
sections 3.2, 3.3, 5.1 (mismatch), 6.4 and 7, of 2026-12-21, were made with
the DAC as it was before its mirrors were stacked, and have not been repeated.

.. list-table::
   :header-rows: 1
   :widths: 24 16 22 12 12 14

   * - Row
     - Limit
     - Figure
     - Worst corner
     - Source
     - Status
   * - preamp_noise
     - ≤ 30 nV/√Hz
     - 23.1 (.noise estimate, choppers static)
     - ff_hot
     - extracted
     - met
   * - preamp_noise_stretch
     - ≤ 20 nV/√Hz
     - 23.1
     - ff_hot
     - extracted
     - stretch, missed
   * - preamp_offset
     - ≤ 50 µV
     - 17.9 µV, worst of 10 seeds
     - tt
     - extracted
     - met
   * - preamp_pm, preamp_cm_pm
     - ≥ 55°, ≥ 45°
     - 86.7°, 100.2°
     - ss_cold, tt
     - extracted
     - met
   * - integrator_pm, integrator_cm_pm
     - ≥ 55°, ≥ 45°
     - 74.9°, 68.9°
     - ff_hot
     - schematic
     - met
   * - bias_wakeup
     - ≤ 20 µs
     - 4.31 µs
     - ff_hot
     - extracted
     - met
   * - pd_current
     - ≤ 0.5 µA
     - 0.266 µA
     - ff_hot
     - extracted
     - met
   * - active_power
     - ≤ 180 µW
     - 118.3 µW
     - tt
     - extracted
     - met
   * - convert_tt
     - 6 to 12 counts/pF
     - 8.12 and 8.13 at ±250 fF
     - tt
     - extracted
     - met
   * - convert
     - 6 to 12 counts/pF
     - 6.82 to 9.81
     - ss_cold, ff_hot
     - extracted
     - met
   * - wakeup_valid
     - ≤ 40 µs
     - 31.9 µs at every corner
     - all
     - extracted
     - met
   * - wakeup_sum
     - ≤ 5 counts
     - 2 counts (sums 24 against 22)
     - ss_cold
     - extracted
     - met
   * - resolution
     - ≤ 15 aF
     - 10.69 aF at −250 fF, 6.1 to 7.0 aF near zero
     - ss_cold
     - model
     - met
   * - resolution_stretch
     - ≤ 6 aF
     - 10.69 aF
     - ss_cold
     - model
     - stretch, missed
   * - model_agreement
     - ≤ 3 counts
     - 0 counts at every corner (sums −32 to −46 and 34 to 48)
     - all
     - model and extracted
     - met
   * - model_sqnr
     - ≤ 3 dB
     - 1.86 dB
     - (ideal model)
     - model
     - met
   * - sequencer_bench, sequencer_reset
     - 0, 0
     - 0 failures, 0 unknown outputs
     - (RTL)
     - Icarus
     - met
   * - flow_route
     - 0
     - 0 violations
     - (flow)
     - OpenROAD
     - met
   * - flow_setup_slow, flow_hold_slow
     - ≥ 0 ns
     - 8.85 ns, 0.317 ns
     - slow Liberty, 5 % derate
     - OpenROAD
     - met
   * - flow_setup_fast, flow_hold_fast
     - ≥ 0 ns
     - 9.41 ns, 0.104 ns
     - fast Liberty, 5 % derate
     - OpenROAD
     - met
   * - flow_rules_slow, flow_rules_fast (project rows)
     - 0, 0
     - 0 and 0 violators of max slew, capacitance and fanout and min pulse width
     - slow and fast Liberty
     - OpenROAD
     - met

5 Gain and transfer
-------------------

5.1 Gain over corners and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gain is the mean code per conversion over ΔC, taken by the convert bench
from the code sum of four valid frames corrected by the integrator's residue.
One count is the DAC step measured in the same run. The table gives the whole
circuit (extracted preamplifier) at ±250 fF and the model's gain at the same
corner.

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 20 22

   * - Corner
     - Gain, −250 fF (counts/pF)
     - Gain, +250 fF (counts/pF)
     - One count (mV, differential)
     - Model gain (counts/pF)
   * - ss_cold, 1.08 V, −40 °C
     - 6.820
     - 6.829
     - 84.7
     - 6.827
   * - tt, 1.2 V, 27 °C
     - 8.123
     - 8.133
     - 92.5
     - 8.128
   * - ff_hot, 1.32 V, 85 °C
     - 9.799
     - 9.809
     - 101.5
     - 9.801

The gain follows R × C_int and the DAC current of each corner, and the CLK duty
cycle (section 3.3). Over five mismatch draws at tt it spread by 1.6 % rms
(`make mismatch`, README section 4).

.. image:: transfer.png

The transfer above is the model's mean code per conversion over 16 noiseless
records at each ΔC, with the whole circuit's ±250 fF points, both at tt from
the CI run of 803ef3c.

5.2 Agreement of the model
~~~~~~~~~~~~~~~~~~~~~~~~~~

From the integrator reset at wake-up, the sums of the first 24 codes of the
whole circuit and of the noiseless model, both with the dither running from
the LFSR's seed, are given below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - ΔC
     - Whole circuit
     - Model
   * - tt
     - +200 fF, −200 fF
     - 40, −38
     - 40, −38
   * - ss_cold
     - +200 fF, −200 fF
     - 34, −32
     - 34, −32
   * - ff_hot
     - +200 fF, −200 fF
     - 48, −46
     - 48, −46

The model's 24 codes equal the circuit's one by one at tt, at ss_cold and
+200 fF and at ff_hot and −200 fF. At ff_hot and +200 fF the circuit's fifth
and sixth codes are 4 and 0 against the model's 2 and 2, and at ss_cold and
−200 fF its 16th and 17th are 2 and −2 against 0 and 0, so each pair has the
same sum.

6 Resolution
------------

6.1 Resolution over 20 ms
~~~~~~~~~~~~~~~~~~~~~~~~~

The resolution is the rms of 512 consecutive sinc² outputs of 20 ms records
of 3200 conversions at a fixed input, from the model with the reset kT/C, the
preamplifier's and the resistors' thermal noise, the DAC's white and 1/f
noise, the dither legs' white noise and the circuit's own dither sequence.
The DAC's 1/f noise runs on through the whole stream, as in a running
converter, and the figure is the root of the mean over eight such streams of
each stream's variance. Every parameter is measured on the blocks at the same
corner. The table gives the resolution runs of the clean-clone CI run of
803ef3c (model, 2026-12-24).

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner
     - 0
     - +2 aF
     - −3 aF
     - +10 aF
     - +250 fF
     - −250 fF
     - Worst
   * - tt
     - 6.871
     - 6.970
     - 6.898
     - 6.629
     - 9.778
     - 10.22
     - 10.22
   * - ss_cold
     - 6.895
     - 6.819
     - 6.950
     - 6.609
     - 10.29
     - 10.69
     - 10.69
   * - ff_hot
     - 6.398
     - 6.454
     - 6.330
     - 6.062
     - 9.200
     - 9.645
     - 9.645

All figures are in aF rms, against the specification's 15 aF, which is met at
every input and corner. The DAC current is the converter's reference, so its
slow relative error δ reads as δ × ΔC, and neither the choppers nor the loop's
noise shaping act on it. Near ΔC = 0 the DAC's net charge is small and the
dither keeps the loop moving, so the small inputs resolve to 6.1 to 7.0 aF
with no dead zone. The stretch limit of 6 aF is missed.

The plot gives the model's resolution at tt against the measurement time, with
the parameters of the same run and streams drawn by the plot script, so its
20 ms points (6.69 aF at 0, 9.75 aF at +250 fF and 10.17 aF at −250 fF) lie
within 3 % of the table's.

.. image:: resolution_time.png

6.2 Noise
~~~~~~~~~

The model's noise sources and their parameters at tt, as the resolution run of
the clean-clone CI run of 803ef3c measured them, are listed below. Every
.noise figure is an estimate of a clocked circuit with its switches static.
The dither legs' white current noise enters every slot in which a set is on,
and their slow noise cancels between the injection and the removal of a level
within the same frame.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Source
     - Parameter at tt
     - Taken from
   * - Reset kT/C of both preamplifier inputs
     - C_in = 5.14 pF
     - noise gain of preamp_noise
   * - Preamplifier thermal noise
     - 18.2 nV/√Hz
     - preamp_noise, .noise at 80 kHz
   * - Integrator resistors, all eight clocks
     - R = 929 kΩ, C_int = 8.40 pF
     - passives bench
   * - DAC current, white and 1/f
     - 1.65e-25 A²/Hz, 1.65e-22 A²/Hz at 1 Hz
     - passives bench, .noise
   * - Dither legs, one set at full weight, white
     - 2.02e-25 A²/Hz
     - passives bench, .noise
   * - Comparator
     - 0.91 mV rms
     - kT/C of its two integration nodes

6.3 SQNR and the dither
~~~~~~~~~~~~~~~~~~~~~~~

With an ideal front end the loop reaches an SQNR of 111.9 dB against the
113.8 dB of 6.02N + 1.76 − 5.17 + 30 log10(OSR) for N = 2 and an OSR of 3200
(model_sqnr). With the converter's own dither the SQNR of the same tones is
2.5 to 2.9 dB lower at −20 dBFS, 2.7 to 5.2 dB lower at −12 dBFS and 3.6 to
4.1 dB lower at −6 dBFS. At −2 dBFS the dither pushes the loop into overload
on the peaks of the lowest tone and the loss reaches 9.9 dB (101.5 dB), with
108.3 dB at 19.7 Hz.

6.4 Input range
~~~~~~~~~~~~~~~

Full scale is four counts a conversion, every phase II decision of one sign.
In fF it is 4 divided by the gain, 492 fF at tt, 586 fF at ss_cold and 408 fF
at ff_hot (section 5.1). A recorded run (`make input-range`, 2026-12-21,
whole circuit with the extracted preamplifier) gave the gains below from four
valid frames.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - ±250 fF (counts/pF)
     - 400 fF (counts/pF)
     - 600 fF (counts/pF)
   * - tt
     - 8.12
     - 7.98
     - 7.17, codes all +4
   * - ss_cold
     - 6.87
     - 6.80
     - 6.12
   * - ff_hot
     - 9.75
     - 9.48
     - 8.54, codes all +4

Up to 400 fF the gain stays within 2.8 % of its value at ±250 fF. Beyond full
scale every code is +4, and the integrator's residue grows by the excess in
every conversion (6.7 counts after four frames at 600 fF and ff_hot), until
the integrator's output leaves its range (0.61 V from vcm at the strobe in
that run). The code stream then reads full scale and no longer measures the
input. At ss_cold the codes at 600 fF were not all +4 in that run, but the
gain was 11 % low, so inputs above about 400 fF should not be used at any
corner.

7 Limitations
-------------

PD must be high while the supplies come up, because after a power-up with PD
low the sequencer can start aligned in a state that never sets VALID, and
VALID then stays low until PD is pulsed.

CLK must run whenever PD is low. In a recorded tt case at +250 fF
(`make stopped-clock`, 2026-12-21, extracted preamplifier, dithered design)
CLK was held low for 10.5 µs during a DAC pulse after VALID had risen. The DAC
drove the integrator to −1.19 V differential (12.9 counts), and VALID stayed
high through the hold. After the restart the interrupted frame still gave a
code with VALID high, VALID fell two clocks later when the excitation edge was
seen out of place, and it rose again 36 clocks (28.1 µs) after the restart,
after three invalid codes. A host must therefore discard codes around any
clock interruption, or hold PD high while CLK is stopped.

Inputs above about 400 fF leave the linear range, and inputs beyond full scale
(408 fF at ff_hot) overload the loop (section 6.4).

8 Layout
--------

The preamplifier is drawn (layout/preamp.py) with a common-centroid input pair
and is 119.4 µm × 140.0 µm. It passes the kit's DRC with no error and matches
its schematic in LVS.

.. image:: preamp_layout.png
