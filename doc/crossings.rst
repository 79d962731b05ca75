..
   -------------------------------------------------------------------------
   crossings.rst  Block benches at the crossing corners
   -------------------------------------------------------------------------

Crossing corners
================

1 Corners
---------

Each block's shortest bench was run once at the crossings that the
specification's ranges allow, outside CI, with the corners of
corners/crossings.toml (`make crossings` repeats the runs). Every figure below
comes from the schematic in runs of 2026-12-21, before the preamplifier was put
back as its extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 10 12 36

   * - Corner
     - Process
     - VDDA (V)
     - Temp. (°C)
     - Passives
     - Case
   * - ss_cold_fastrc
     - ss
     - 1.08
     - −40
     - bcs
     - slow transistors against fast R and C
   * - ss_hot
     - ss
     - 1.08
     - 85
     - wcs
     - slow and hot at low supply
   * - ff_hot_lowv
     - ff
     - 1.08
     - 85
     - bcs
     - fast and hot at low supply
   * - ff_cold_slowrc
     - ff
     - 1.32
     - −40
     - wcs
     - fast transistors against slow R and C
   * - sf_cold
     - sf
     - 1.08
     - −40
     - typical
     - slow NMOS, fast PMOS
   * - fs_cold
     - fs
     - 1.08
     - −40
     - typical
     - fast NMOS, slow PMOS

2 Preamplifier and bias
-----------------------

The table gives the preamplifier's loop margins and noise (preamp_loop,
preamp_noise), its input excursion at the excitation edges (preamp_edges), its
loaded gain error (preamp_gain) and the bias block's settling and common-mode
errors (bias_wakeup).

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 14 10 10 10 9 9

   * - Corner
     - pm dm / cm (°)
     - en_80k (nV/√Hz)
     - in_min / in_max (V)
     - top_min (V)
     - gain error (%)
     - settle (µs)
     - vcm (mV)
     - vcmi (mV)
   * - ss_cold_fastrc
     - 87.9 / 100.9
     - 15.70
     - 0.122 / 0.457
     - 0.124
     - 8.87
     - 1.04
     - 3.6
     - 2.1
   * - ss_hot
     - 87.5 / 97.1
     - 21.62
     - 0.121 / 0.445
     - 0.049
     - 6.14
     - 0.89
     - 5.8
     - 3.5
   * - ff_hot_lowv
     - 88.8 / 99.8
     - 21.91
     - 0.169 / 0.411
     - 0.097
     - 11.96
     - 0.67
     - 0.3
     - 0.1
   * - ff_cold_slowrc
     - 86.3 / 94.4
     - 17.19
     - 0.237 / 0.488
     - 0.140
     - 1.10
     - 0.84
     - 2.6
     - 1.5
   * - sf_cold
     - 87.2 / 98.3
     - 15.49
     - 0.159 / 0.445
     - 0.116
     - 6.39
     - 0.89
     - 7.8
     - 4.7
   * - fs_cold
     - 87.1 / 97.0
     - 15.99
     - 0.140 / 0.433
     - 0.126
     - 6.08
     - 1.02
     - 4.7
     - 2.8

Every row that these benches feed holds at the crossings. The preamplifier's
loaded gain falls 12 % short of 1.2 V × ΔC / C_f at ff_hot_lowv and 8.9 % at
ss_cold_fastrc, against the 2 to 4 % of the architecture's budget. It was the
same in the first cut. It moves the conversion gain, which stays inside 6 to 12
counts/pF at the locked corners, and the model will take it from the block
bench. It is listed in signoff/pending as preamp-gain-crossings. The noise
stretch of 20 nV/√Hz is missed at ss_hot and ff_hot_lowv, as at ff_hot.

3 Integrator, DAC and comparator
--------------------------------

The table gives the integrator's loop margins and least cascode margins
(integrator_loop), its loss of a held residue (integrator_step), its settling
to 0.02 count after a DAC pulse, the DAC current's settling after release
(dac_settle) and the comparator's strobe delay and latest decision
(comparator_delay). The integrator's columns (loop margins, cascode margins,
loss and settling) come from a second crossing run of the same day, after the
integrator's cascode repair (Design notes, section 11). The integrator takes
no part in dac_settle and comparator_delay.

.. list-table::
   :header-rows: 1
   :widths: 16 9 9 9 9 9 9 9 10 11

   * - Corner
     - pm dm (°)
     - pm cm (°)
     - margin (mV)
     - swing margin (mV)
     - loss (ppm)
     - settle (ns)
     - DAC (µs)
     - strobe (ns)
     - decision (ns)
   * - ss_cold_fastrc
     - 63.8
     - 68.3
     - 77
     - 13.1
     - 25.2
     - 65
     - 6.8
     - 225
     - 226
   * - ss_hot
     - 69.1
     - 71.0
     - 73
     - −73.9
     - 28.6
     - 119
     - 9.8
     - 308
     - 310
   * - ff_hot_lowv
     - 59.5
     - 66.0
     - 125
     - −82.3
     - 64.9
     - 107
     - 7.2
     - 189
     - 190
   * - ff_cold_slowrc
     - 78.9
     - 74.3
     - 237
     - 111.3
     - 10.5
     - 49
     - 8.4
     - 264
     - 264
   * - sf_cold
     - 71.7
     - 71.4
     - 88
     - 8.3
     - 20.4
     - 57
     - 7.6
     - 253
     - 254
   * - fs_cold
     - 71.0
     - 71.4
     - 81
     - 3.9
     - 18.7
     - 59
     - 7.6
     - 258
     - 259

Every row holds at the crossings. The strobe comes at least 80 ns after the
integrator has settled to 0.02 count (ff_hot_lowv), and the latest decision
leaves 80 ns before the falling edge that registers it (ss_hot). The least
cascode margin at mid-swing is 73 mV (ss_hot). The swing margin is the least
over the outputs at V_cm ± 0.36 V and the input common mode at ±50 mV. At
1.08 V and 85 °C (ss_hot, ff_hot_lowv) the sink cascodes are still 74 and
82 mV out of saturation at V_cm − 0.36 V, which is listed in
signoff/pending (integrator-swing-headroom).

4 Not run
---------

The whole-circuit benches (convert, wakeup, power) were not run at the
crossings, and no crossing run used the extracted preamplifier.
