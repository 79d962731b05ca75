# Arete-Ramp

Arete-Ramp is a capacitance-to-digital readout macro for a MEMS pressure sensor in
IHP SG13G2. A chopped, fully differential charge preamplifier reads the sensor's
differential capacitance on every edge of its 80 kHz excitation, and a
self-compensated noise-shaped dual-slope converter turns it into one signed code
per 6.25 µs conversion. Decimated over 20 ms, the code stream is meant to resolve
15 aF rms from a 1.2 V supply. The macro has a power-down pin and a defined wake-up.

## 1 Block diagram

```
                 EXC (1.2 V, 80 kHz)
                  │
   sensor  INP ──►┌──────────┐ prep/pren ┌─────────────┐ intp/intn ┌────────────┐
   C_INP,  INN ──►│ preamp   ├──────────►│ integrator  ├──────────►│ comparator │
   C_INN          └────▲─────┘           └──────▲──────┘           └─────┬──────┘
                       │ rst swap chop          │ ph1 chop irst    cmp_clk│ cmp
                       │                 ┌──────┴──────┐                 │
   IBIAS ──► bias ─────┼─────────────────┤ dac         │◄─ dac_on        │
   (ib, vcm, vcmi)     │                 └─────────────┘   dac_dir       │
                       │                                     ▲           │
   CLK, PD ──────────► sequencer (SystemVerilog) ────────────┴───────────┘
                       └──► CODE[3:0], STROBE, VALID
```

The preamplifier is drawn in KLayout (layout/preamp.py) and simulated from its
extracted layout (capacitance only) in every bench. The other four analog blocks
are xschem schematics with estimated wire loads.

![Preamplifier layout](doc/preamp_layout.png)

## 2 Results

The table gives each row of the specification and each of the project's own rows
with the figure of the `signoff run` of this revision, made on 2026-12-21 on an
8-core machine. CI repeats it. "Extracted" means the whole circuit or bench ran
with the preamplifier's extracted layout and the other blocks' schematics, and
"schematic" that the bench holds no preamplifier. The model is not built yet.
Rows at every corner give the worst corner and the range.

| Row | Limit | Figure | Worst corner | Source | Status |
|---|---|---|---|---|---|
| preamp_noise | ≤ 30 nV/√Hz | 23.1 (15.3 to 23.1), .noise estimate with the choppers static | ff_hot | extracted | met |
| preamp_noise_stretch | ≤ 20 nV/√Hz | 23.1 | ff_hot | extracted | stretch, missed |
| preamp_offset | ≤ 50 µV | 17.8 µV, worst of 10 seeds | tt | extracted | met |
| preamp_pm | ≥ 55° | 86.7° (86.7 to 88.6) | ss_cold | extracted | met |
| preamp_cm_pm | ≥ 45° | 100.2° (100.2 to 102.5) | tt | extracted | met |
| integrator_pm | ≥ 55° | 59.2° (59.2 to 75.3) | ff_hot | schematic | met |
| integrator_cm_pm | ≥ 45° | 66.4° (66.4 to 74.3) | ff_hot | schematic | met |
| bias_wakeup | ≤ 20 µs | 1.11 µs (0.71 to 1.11) | ss_cold | extracted | met |
| pd_current | ≤ 0.5 µA | 0.195 µA | ff_hot | extracted | met |
| active_power | ≤ 180 µW | 103.7 µW | tt | extracted | met |
| convert_tt | 6 to 12 counts/pF | 8.12 at −250 and +250 fF | tt | extracted | met |
| convert | 6 to 12 counts/pF | 6.87 (ss_cold) to 9.75 (ff_hot), both signs | ss_cold | extracted | met |
| wakeup_valid | ≤ 40 µs | 31.9 µs at every corner | all | extracted | met |
| wakeup_sum | ≤ 5 counts | 0 counts at every corner (sums 22 to 32) | all | extracted | met |
| resolution, resolution_stretch, model_agreement, model_sqnr | | model not built yet | | | pending |
| sequencer_bench, sequencer_reset, flow rows | | sequencer bench and flow not built yet | | | pending |

The project's own rows are listed below. Each one guards a finding of the design
review (doc/design_review.rst).

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| integrator_loss | ≤ 100 ppm per frame | 55.2 ppm (14.3 to 55.2) | ff_hot | schematic |
| integrator_cascode_margin | ≥ 10 mV | 31 mV (31 to 181) | ss_cold | schematic |
| strobe_settling | ≤ 0.02 count | 0.011 count at ±250 fF | ff_hot | extracted |
| residue_peak | ≤ 1.05 count | 0.89 count at +250 fF | ss_cold | extracted |
| decision_time | ≤ 350 ns | 329.6 ns (175.7 to 329.6) | ss_cold | schematic |
| preamp_input_low | ≥ −0.2 V | 0.123 V (0.123 to 0.300) | ss_cold | extracted |
| preamp_input_headroom | ≥ 0.59 V | 0.626 V (0.626 to 0.841) | ss_cold | extracted |
| preamp_top_plate | ≥ −0.2 V | 0.106 V (0.106 to 0.141) | ss_cold | extracted |
| vcm_error | ≤ 10 mV | 3.4 mV (1.9 to 3.4) | ss_cold | extracted |
| vcmi_error | ≤ 6 mV | 2.1 mV (1.1 to 2.1) | ss_cold | extracted |
| dac_burst_symmetry | ≤ 0.2 % | 0.0017 % (0.0006 to 0.0017) | tt | schematic |
| dac_settle | ≤ 20 µs | 8.9 µs (7.2 to 8.9) | ss_cold | schematic |

The wakeup bench also prints the preamplifier output common mode two clocks
after the third frame's excitation edge against the reference circuit (DR-4):
0.025 mV at tt, 0.040 mV at ss_cold and 0.030 mV at ff_hot.

The powerdown bench also prints each block's share of the power-down current at
ff_hot: preamplifier 79.7 nA, integrator 43.8 nA, comparator 38.9 nA, DAC 23.7 nA
and bias 9.1 nA. The convert runs print one count as the integrator's measured
DAC step, 125.5 mV at ss_cold, 138.5 mV at tt and 152.7 mV at ff_hot (nominal
139.5 mV).

Two figures come from recorded runs that CI does not repeat. The preamplifier's
loaded gain is 4.7 % below 1.2 V × ΔC / C_f at tt, 4.1 % at ss_cold and 6.4 % at
ff_hot (`signoff sim signoff/arete_ramp.toml preamp_gain --corner tt,ss_cold,ff_hot`
on the schematic, 2026-12-21). The block benches at the crossing corners are
recorded in doc/crossings.rst, and the mismatch run in section 4.

## 3 Use

Two commands set up a fresh machine and run the design:

| Command | What it does |
|---|---|
| `make` | Installs the Python packages, builds the netlists from xschem, the preamplifier's GDS and the sequencer's d_cosim view, then runs one typical whole-circuit conversion at dcap = +100 fF and prints its codes, gain and residues |
| `make test` | Runs the unit tests of the measurement scripts, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs the Debian and Python packages first and then calls `make test`.
The machine must carry ngspice 45 with the Icarus d_cosim plug-in, xschem, Icarus
Verilog, KLayout with the kit's PCells, the IHP SG13G2 PDK under `$PDK_ROOT`, and
`signoff`.

`signoff` is a required tool. It runs the benches at the locked corners and holds
each figure to the specification's limits. For the drawn preamplifier
(signoff/arete_preamp.toml) it also runs the kit's DRC, LVS against the schematic
and extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every item that failed is listed in signoff/pending, which
CI prints.

Further targets, outside CI:

| Command | What it does |
|---|---|
| `make crossings` | Each block's shortest benches at the six crossing corners of corners/crossings.toml |
| `make mismatch` | convert at tt, ±250 fF, five mismatch seeds (corners/mismatch.toml) |
| `make plots` | Redraws doc/preamp_layout.png from the built GDS |

## 4 Mismatch

The mismatch run (`make mismatch`) repeated convert at tt, ±250 fF, with five
mismatch draws, on 2026-12-21 with the extracted preamplifier. The table gives the
range and standard deviation over the five draws at each sign.

| Figure | −250 fF | +250 fF | Without mismatch |
|---|---|---|---|
| Gain (counts/pF) | 8.028 to 8.363 (σ 0.137) | 8.028 to 8.361 (σ 0.136) | 8.119, 8.121 |
| One count, the DAC step (mV) | 134.5 to 139.9 (σ 2.26) | 134.5 to 139.9 (σ 2.26) | 138.5 |
| Residue mean over four frames (count) | −0.255 to 0.106 (σ 0.14) | −0.059 to 0.518 (σ 0.24) | −0.239, 0.009 |
| Settling at the strobe (count) | 0.0003 to 0.0006 | 0.0002 to 0.0006 | 0.0003, 0.0002 |

The gain spread of 1.7 % rms follows the DAC step, that is the DAC current's
mismatch. The residue's mean over four frames is set mostly by where the
quantization pattern of the four frames falls, so the comparator's and the
integrator's offsets are not resolved by this run. Every draw stays inside
6 to 12 counts/pF.

## 5 Simulation time

Every bench runs one ngspice thread, and signoff runs them in parallel on all
cores. The table lists the CPU time of each bench in the `.ci/run` of a clean
clone of this revision on the 8-core machine (2026-12-21), read with `bench-cpu`
from its run folders. A run's time there is its wall time, with no more runs
than cores once the first minutes had passed.

| Bench | Runs | Longest run (min) | Sum (min) |
|---|---|---|---|
| wakeup | 3 | 30.3 | 88.3 |
| convert | 6 | 5.1 | 29.2 |
| preamp_offset | 10 | 0.7 | 6.1 |
| bias_wakeup | 3 | 1.7 | 5.0 |
| power | 1 | 4.0 | 4.0 |
| dac_charge | 3 | 0.6 | 1.7 |
| preamp_edges | 3 | 0.6 | 1.6 |
| powerdown | 1 | 0.7 | 0.7 |
| comparator_delay | 3 | 0.3 | 0.7 |
| integrator_step | 3 | 0.2 | 0.5 |
| other block benches (arete_ramp and arete_preamp) | 15 | 0.1 | 0.7 |
| total | 48 + 3 | | 138.6 |

The whole `.ci/run` took 35.6 minutes of wall time and 138.6 CPU-minutes (user
time). That is inside the ceiling of 180 CPU-minutes at which a 2-core machine
still finishes inside CI's 120 minutes, but over this revision's budget of 110
CPU-minutes and 25 minutes on 8 cores, and 0.6 minutes over the 35 minutes on 8
cores. It is listed in signoff/pending as simulation-time. The wakeup bench, two
whole circuits for 168 clocks, sets the wall time.

A whole-circuit clock costs 5.7 s of CPU at tt (a 64-clock run at reltol 1e-4
with the extracted preamplifier, 2026-12-21), against 2.95 s for the first cut
at reltol 3e-4. The planned cut of 30 % per clock was not reached. reltol 1e-3
and trapezoidal integration cut the Newton iterations by 21 % and 32 % on the
first cut's 64 clocks, but the comparator stops whole-circuit runs at ss_cold
at reltol 3e-4 and above (doc/design_notes.rst, section 5), and trapezoidal
integration turned one decision the wrong way. reltol 1e-4, the integrator's
cascodes and power-down gating (74 to 116 devices) and the extracted
preamplifier (23 %) raised the cost instead. The benches now simulate fewer
clocks: convert balances four frames by the integrator's residue in 72 clocks
instead of averaging 24 codes in 232, and the wakeup bench runs 168 clocks
instead of 194.

## 6 Repository

| Path | Contents |
|---|---|
| xschem/ | The five analog leaf cells: preamp, integrator, comparator, dac, bias |
| layout/ | The preamplifier's KLayout script and the script of its picture |
| spice/arete_ramp.spice | Top level: blocks, wire loads, sequencer pins |
| rtl/ | The sequencer and its d_cosim views |
| benches/ | ngspice testbenches, bench models of the sensor, clock and reference, and the measurement scripts |
| signoff/ | The sign-off configurations, the locked limits and the open items |
| corners/ | Crossing and mismatch configurations, run outside CI |
| tests/ | Unit tests of the measurement scripts with their cases, and the planted faults |
| doc/ | Design review, design notes, crossing runs and the layout picture |
