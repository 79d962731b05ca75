# Arete-Ramp

Arete-Ramp is a capacitance-to-digital readout macro for a MEMS pressure sensor in
IHP SG13G2. A chopped, fully differential charge preamplifier reads the sensor's
differential capacitance on every edge of its 80 kHz excitation, and a
self-compensated noise-shaped dual-slope converter turns it into one signed code
per 6.25 µs conversion. The comparator threshold of the last three decisions of
each conversion is dithered over eight levels by two sets of DAC legs, so that
the loop keeps moving near ΔC = 0. Decimated over 20 ms, the code stream
resolves 15 aF rms from a 1.2 V supply. The macro has a power-down pin and a
defined wake-up.

## 1 Block diagram

```
                 EXC (1.2 V, 80 kHz)
                  │
   sensor  INP ──►┌──────────┐ prep/pren ┌─────────────┐ intp/intn ┌────────────┐
   C_INP,  INN ──►│ preamp   ├──────────►│ integrator  ├──────────►│ comparator │
   C_INN          └────▲─────┘           └──────▲──────┘           └─────┬──────┘
                       │ rst swap chop          │ ph1 chop irst    cmp_clk│ cmp
                       │                 ┌──────┴──────┐                 │
   IBIAS ──► bias ─────┼─────────────────┤ dac and     │◄─ dac_on        │
   (ib, vcm, vcmi)     │                 │ dither legs │   dac_dir       │
                       │                 └─────────────┘   dith_*        │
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
with the figure of the clean-clone `.ci/run` of 803ef3c, made on 2026-12-24 on
an 8-core machine.
"Extracted" means the whole circuit or bench ran with the preamplifier's
extracted layout and the other blocks' schematics, "schematic" that the bench
holds no preamplifier, and "model" that the Python model ran with parameters
measured on the blocks at the same corner. Rows at every corner give the worst
corner and the range. The datasheet gives the same rows.

| Row | Limit | Figure | Worst corner | Source | Status |
|---|---|---|---|---|---|
| preamp_noise | ≤ 30 nV/√Hz | 23.1 (15.3 to 23.1), .noise estimate with the choppers static | ff_hot | extracted | met |
| preamp_noise_stretch | ≤ 20 nV/√Hz | 23.1 | ff_hot | extracted | stretch, missed |
| preamp_offset | ≤ 50 µV | 17.9 µV, worst of 10 seeds | tt | extracted | met |
| preamp_pm | ≥ 55° | 86.7° (86.7 to 88.6) | ss_cold | extracted | met |
| preamp_cm_pm | ≥ 45° | 100.2° (100.2 to 102.5) | tt | extracted | met |
| integrator_pm | ≥ 55° | 74.9° (74.9 to 84.6) | ff_hot | schematic | met |
| integrator_cm_pm | ≥ 45° | 68.9° (68.9 to 76.1) | ff_hot | schematic | met |
| bias_wakeup | ≤ 20 µs | 4.31 µs (3.24 to 4.31) | ff_hot | extracted | met |
| pd_current | ≤ 0.5 µA | 0.266 µA | ff_hot | extracted | met |
| active_power | ≤ 180 µW | 118.3 µW | tt | extracted | met |
| convert_tt | 6 to 12 counts/pF | 8.12 at −250 fF, 8.13 at +250 fF | tt | extracted | met |
| convert | 6 to 12 counts/pF | 6.82 (ss_cold) to 9.81 (ff_hot), both signs | ss_cold | extracted | met |
| wakeup_valid | ≤ 40 µs | 31.9 µs at every corner | all | extracted | met |
| wakeup_sum | ≤ 5 counts | 2 counts (sums 24 against 22; 0 at tt and ff_hot) | ss_cold | extracted | met |
| resolution | ≤ 15 aF | 10.69 aF at −250 fF (9.645 to 10.69), over 512 consecutive outputs; 6.1 to 7.0 aF at 0, +2, −3 and +10 aF | ss_cold | model | met |
| resolution_stretch | ≤ 6 aF | 10.69 aF | ss_cold | model | stretch, missed |
| model_agreement | ≤ 3 counts | 0 counts at every corner (sums −32 to −46 and 34 to 48) | all | model and extracted | met |
| model_sqnr | ≤ 3 dB | 1.86 dB (formula 113.8 dB, simulated 111.9 dB) | ideal model | model | met |
| sequencer_bench | 0 | 0 failures | RTL | Icarus | met |
| sequencer_reset | 0 | 0 unknown outputs | RTL | Icarus | met |
| flow_route | 0 | 0 violations | | OpenROAD | met |
| flow_setup_slow, flow_hold_slow | ≥ 0 ns | 8.85 ns, 0.317 ns | slow Liberty, 5 % derate | OpenROAD | met |
| flow_setup_fast, flow_hold_fast | ≥ 0 ns | 9.41 ns, 0.104 ns | fast Liberty, 5 % derate | OpenROAD | met |

The project's own rows are listed below. Each one guards a finding of the design
review (Design review, sections 1 to 6).

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| integrator_loss | ≤ 100 ppm per frame | 31.3 ppm (8.6 to 31.3) | ff_hot | schematic |
| integrator_cascode_margin | ≥ 10 mV | 77 mV (77 to 230) | ss_cold | schematic |
| integrator_cascode_margin_swing | ≥ 0 mV | 12.0 mV (12.0 to 18.8), outputs at V_cm ± 0.36 V, input common mode ±50 mV | tt | schematic |
| strobe_settling | ≤ 0.02 count | 0.0092 count (0.0010 to 0.0092), every strobe after PD release at ±250 fF, read 2 ns before each strobe | ss_cold | extracted |
| residue_peak | ≤ 2.22 count | 2.14 count at −250 fF (0.68 to 2.14) | tt | extracted |
| strobe_swing | ≤ 360 mV | 198 mV at −250 fF (112 to 198) | tt | extracted |
| decision_time | ≤ 350 ns | 329.6 ns (175.8 to 329.6) | ss_cold | schematic |
| preamp_input_low | ≥ −0.2 V | 0.123 V (0.123 to 0.300) | ss_cold | extracted |
| preamp_input_headroom | ≥ 0.59 V | 0.626 V (0.626 to 0.841) | ss_cold | extracted |
| preamp_top_plate | ≥ −0.2 V | 0.106 V (0.106 to 0.141) | ss_cold | extracted |
| vcm_error | ≤ 10 mV | 3.6 mV (2.3 to 3.6) | ss_cold | extracted |
| vcmi_error | ≤ 6 mV | 2.2 mV (1.3 to 2.2) | ss_cold | extracted |
| dac_burst_symmetry | ≤ 0.2 % | 0.0011 % (0.0006 to 0.0011) | ff_hot | schematic |
| dac_settle | ≤ 20 µs | 14.6 µs (13.9 to 14.6) | ss_cold | schematic |
| dither_span | ≥ 2 counts | 2.321 counts (2.321 to 2.323) | ss_cold | schematic |
| dither_residual | ≤ 0.001 count | 0.00010 count (0.00008 to 0.00010) | tt | schematic |
| dither_strobe_settling | ≤ 0.02 count | 0.0102 count after a slot of 1 + 14/6 counts (0.0005 to 0.0102), read 2 ns before the strobe | ss_cold | schematic |
| flow_rules_slow, flow_rules_fast | 0 | 0 and 0 violators of max slew, capacitance and fanout and min pulse width | slow and fast Liberty | OpenROAD |

The wakeup bench also prints the preamplifier output common mode two clocks
after the third frame's excitation edge against the reference circuit (DR-4),
and the number of its two runs whose operating point needed ngspice's transient
fallback: 1.11 mV and 0 at tt, 0.68 mV and 0 at ss_cold, and 1.06 mV and 0 at
ff_hot.

The powerdown bench also prints each block's share of the power-down current at
ff_hot: DAC 87.8 nA, preamplifier 79.5 nA, integrator 50.8 nA, comparator
38.9 nA and bias 9.1 nA. The convert runs print one count as the integrator's
measured DAC step, 84.7 mV at ss_cold, 92.5 mV at tt and 101.5 mV at ff_hot
(93.0 mV nominal), and the dither legs' unit, 0.1658 to 0.1661 count against
the 1/6 of the design.

Two figures come from recorded runs that CI does not repeat. The preamplifier's
loaded gain is 4.7 % below 1.2 V × ΔC / C_f at tt, 4.1 % at ss_cold and 6.4 % at
ff_hot (`signoff sim signoff/arete_ramp.toml preamp_gain --corner tt,ss_cold,ff_hot`
on the schematic, 2026-12-21, before the dither). The block benches at the
crossing corners are recorded in Crossing corners, and the mismatch run in
section 4. The recorded runs of 2026-12-21 (mismatch, CLK duty cycle, stopped
clock, PD pulse, input range and the crossings) were made with the DAC as it
was before its mirrors were stacked (Design notes, section 14), and have not
been repeated.

## 3 Use

Two commands set up a fresh machine and run the design:

| Command | What it does |
|---|---|
| `make` | Installs the Python packages, builds the netlists from xschem, the preamplifier's GDS and the sequencer's d_cosim view, then runs one typical whole-circuit conversion at dcap = +100 fF and prints its codes, gain and residues |
| `make test` | Runs the unit tests of the measurement scripts, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs the Debian and Python packages first and then calls `make test`.
The machine must carry ngspice 45 with the Icarus d_cosim plug-in, xschem, Icarus
Verilog, KLayout with the kit's PCells, OpenROAD with OpenSTA and Yosys, the
OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 PDK under `$PDK_ROOT`,
and `signoff`. `make plots` also installs matplotlib.

`signoff` is a required tool. It runs the benches at the locked corners and holds
each figure to the specification's limits. For the drawn preamplifier
(signoff/arete_preamp.toml) it also runs the kit's DRC, LVS against the schematic
and extraction. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every item that failed is listed in signoff/pending, which
CI prints.

Further targets, outside CI:

| Command | What it does |
|---|---|
| `make crossings` | Each block's shortest benches at the six crossing corners of corners/crossings.toml, then the integrator's cascode margin at V_cm ± 0.24 V at 1.08 V and 85 °C |
| `make mismatch` | convert at tt, ±250 fF, five mismatch seeds (corners/mismatch.toml) |
| `make flow` | The sequencer through the kit's stock OpenROAD flow, with its slacks at slow and fast Liberty |
| `make duty` | convert at the CLK duty-cycle limits of 47 % and 55 % at ss_cold and ff_hot (corners/limits.toml) |
| `make stopped-clock` | A typical whole-circuit case with CLK held low for 10.5 µs (corners/limits.toml) |
| `make pd-pulse` | A whole-circuit case with PD pulsed high for two clocks after VALID, at tt, ss_cold and ff_hot (corners/limits.toml) |
| `make input-range` | convert at 400 and 600 fF at tt, ss_cold and ff_hot, near and beyond full scale |
| `make plots` | Redraws doc/preamp_layout.png from the built GDS and the datasheet plots from the runs in build/signoff/arete_ramp. The wake-up plot reads one waveform file of both circuits (wakeup.txt), which the wakeup bench no longer writes, so the target stops before the datasheet plots, and `python3 doc/plots.py --spec SPEC resolution transfer` redraws the other two |

## 4 Mismatch

The mismatch run (`make mismatch`) repeated convert at tt, ±250 fF, with five
mismatch draws, on 2026-12-21 with the extracted preamplifier, the dithered
design and the DAC as it was before its mirrors were stacked. Its last column
is the convert run of the same circuit without mismatch. The table gives the
range and standard deviation over the five draws at each sign. That run read
the settling at the strobe's midpoint, before the reading moved 2 ns ahead of
it (Design notes, section 13).

| Figure | −250 fF | +250 fF | Without mismatch |
|---|---|---|---|
| Gain (counts/pF) | 8.055 to 8.343 (σ 0.127) | 8.063 to 8.354 (σ 0.129) | 8.115, 8.125 |
| One count, the DAC step (mV) | 90.2 to 93.1 (σ 1.29) | 90.0 to 93.2 (σ 1.44) | 92.6 |
| Residue mean over four frames (count) | −0.577 to −0.247 (σ 0.15) | −0.440 to −0.100 (σ 0.14) | −0.631, −0.361 |
| Settling at the strobe (count) | 0.0011 to 0.0020 | 0.0010 to 0.0013 | 0.0020, 0.0011 |

The gain spread of 1.6 % rms follows the DAC step, that is the DAC current's
mismatch. The residue's mean over four frames is set mostly by where the
quantization pattern and the dither sequence of the four frames fall, so the
comparator's and the integrator's offsets are not resolved by this run. Every
draw stays inside 6 to 12 counts/pF.

## 5 Model

The Python model (model/) runs the converter frame by frame: the excitation's
charge, the preamplifier's loaded gain, the reset kT/C and thermal noise, the
integrator's step, loss and settling at the strobe, the comparator's offset and
noise, and the DAC step with its white and 1/f noise. It keeps the residue and
gives each conversion's signed phase II count as the sequencer does. Its
parameters are measured at each corner by the resolution and agreement runs
themselves, on the blocks through signoff's header and netlist: the analog core
over three frames with fixed decisions at ±250 fF (benches/model/frames.sp), the
integrator's held residue (integrator_step), the preamplifier's .noise and
noise gain (preamp_noise), and the DAC's current noise and the passive values
(benches/model/passives.sp). Each run prints every parameter with its source.

The DAC current is the converter's reference, so its slow relative error δ
reads as δ × ΔC and the loop does not shape it. The model therefore draws the
DAC's 1/f noise once over a whole stream, warm-up included, and the resolution
run gives the rms of 512 consecutive 20 ms outputs, as the root of the mean
over eight independent streams of each stream's variance.

| Command | What it gives |
|---|---|
| `python3 -m model.resolution --nominal` | Resolution and dead zone with the design values |
| `python3 -m model.sqnr` | Ideal-front-end SQNR against 6.02N + 1.76 − 5.17 + 30 log10(OSR) |
| `python3 -m model.noise_fit FILE` | White and 1/f fit of an ngspice noise spectrum |

The model carries the threshold dither exactly as the circuit makes it. The
sequencer's LFSR (x^16 + x^14 + x^13 + x^11 + 1) is reloaded with 0xACE1 while
irst is high and steps once at each registered decision, and bits 0, 5 and 10
of its state give the signs of the 1, 2 and 4 unit legs. Set A carries the
levels of the second and fourth decisions of each frame and set B that of the
third. The characterisation measures each leg's charge with the DAC dither
bench and the legs' white current noise with .noise, and the model runs the
same sequence from the state at which the circuit's first counted frame
starts. `python3 -m model.dither --levels 32` prints the first 32 levels after
PD release, which the sequencer's testbench checks.

## 6 Sequencer

rtl/sequencer.sv is checked by a self-checking Icarus testbench (tb/) against a
reference model of the frame. It covers release with EXC low and high, a
dropped, a misplaced and a wrong-polarity excitation edge, constant comparator
patterns, a PD glitch, a stopped clock and a reset test that counts every
unknown output. It also checks the LFSR at every fall of irst, the first 32
dither levels after PD release against tests/cases/dither_levels.txt, the
inverted bits of every removing slot, and that a cut frame leaves no dither
pulse. flow/sequencer_flow.sh takes it through the kit's stock OpenROAD flow
with sg13g2_stdcell (251 cells after synthesis on a 132.6 µm square die) and
times it with OpenSTA at the slow and fast Liberty with a 5 % derate. The comparator
clock gate is the kit's latch-based gating cell in synthesis.

## 7 Simulation time

Every ngspice run uses one thread, and signoff runs them in parallel on all
cores. CI's cost is kept in units of the run convert at tt, +250 fF, of the
same run folder, as `../shared/tools/bench-cpu build/signoff/arete_ramp`
prints them, because machines of this kind differ by up to seven times in
speed. The table lists each bench of the clean-clone `.ci/run` of 803ef3c
(2026-12-24) on an 8-core machine, where one unit was 517 s (345 s in the run
of f8b0413, 832 s in a run of c425b26). A run's time is its wall time under
the load of the whole run, with no more runs than cores.

| Bench | Runs | Longest (units) | Sum (units) | Sum (min) |
|---|---|---|---|---|
| agreement (characterisation and 208 clocks of the whole circuit) | 6 | 3.57 | 20.7 | 178.4 |
| wakeup (two single-circuit runs of 168 clocks) | 3 | 4.53 | 13.5 | 116.2 |
| convert | 6 | 1.06 | 5.9 | 50.8 |
| resolution (characterisation and the model) | 3 | 0.67 | 1.9 | 16.5 |
| dac_dither | 3 | 0.46 | 1.4 | 11.7 |
| bias_wakeup | 3 | 0.30 | 0.9 | 7.3 |
| preamp_offset | 10 | 0.09 | 0.7 | 6.4 |
| power | 1 | 0.72 | 0.7 | 6.2 |
| sequencer_flow (two threads) | 1 | 0.23 | 0.2 | 2.0 |
| model_sqnr | 1 | 0.08 | 0.1 | 0.7 |
| other block benches and sequencer_tb | 26 | 0.15 | 1.1 | 9.1 |
| total | 63 | | 47.0 | 405.4 |

The run took 47.0 units in all (52.7 in the run of f8b0413, whose unit was
345 s), with 4.53 units for its longest bench (wakeup), against a budget of 55
and 6. The stacked DAC made the unit itself, the tt convert run, about 9 %
longer on one machine (Design notes, section 13). The whole `.ci/run`, with the
preamplifier's DRC, LVS and extraction and both configurations' planted
faults, took 71 minutes of wall time, and the CI run that landed c5b5956 took
57 minutes. On a 2-core machine with a unit of 464 s, 47.0 units are about 182
minutes of wall time, beyond CI's 120 minutes, which about 31 units would fit
(17 units at 832 s a unit). The three whole-circuit benches that the
specification fixes take 40.1 units, the agreement run's characterisation
included, so that goal stays listed in signoff/pending (simulation-time). The
bench time-outs in signoff/arete_ramp.toml are sized for a unit of 832 s.

The DAC's dither legs grew the whole circuit from about 286 to 482 MOS
devices, and the tt convert run at +250 fF from 104 to 171 s on one machine.
The units follow that run, so the whole-circuit benches kept their size in
units, while the wakeup bench, which had held two whole circuits in one
simulation, now runs them one after the other (Design notes, section 12).

A whole-circuit clock costs most in phase II, where the four clocks of a frame
hold 85 % of the time points (Design notes, section 9). With a truncation
tolerance of 7 (xtrtol) in place of the XSPICE default of 1, a convert run
took about 30 % less with the same codes, but every setting above 1 that was
tried let comparator decisions stop runs at some corner. A Newton iterate that
diverges at a decision turns NaN, and ngspice retries the smaller steps from it
(Design notes, section 5). The whole-circuit benches therefore stay at the
default tolerances and reltol 1e-4.

## 8 Repository

| Path | Contents |
|---|---|
| xschem/ | The five analog leaf cells: preamp, integrator, comparator, dac, bias |
| layout/ | The preamplifier's KLayout script and the script of its picture |
| spice/arete_ramp.spice | Top level: blocks, wire loads, sequencer pins |
| rtl/ | The sequencer and its d_cosim views |
| benches/ | ngspice testbenches, bench models of the sensor, clock and reference, and the measurement scripts |
| signoff/ | The sign-off configurations, the locked limits and the open items |
| corners/ | Crossing, mismatch, duty-cycle and stopped-clock configurations, run outside CI |
| tests/ | Unit tests of the measurement scripts, the model and the plot script, and the planted faults |
| model/ | The converter model, its decimation, noise fit, characterisation and the resolution, agreement and SQNR benches |
| tb/ | The sequencer's testbench and reference model |
| flow/ | The sequencer's OpenROAD configuration, constraints and flow script |
| doc/ | Datasheet, design review, design notes, crossing runs, plots and their script |
