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

## 2 Results

The table gives each row of the specification with the figure of its last run.
No block is drawn yet, so no figure comes from an extracted layout, and the
model is not built yet.

All figures below come from the schematic (xschem netlists with estimated wire
loads) in the `signoff run` of this revision made on 2026-12-20 on an 8-core
machine, which CI repeats. Rows at every corner give the worst corner and the
range.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| preamp_noise | ≤ 30 nV/√Hz | 21.6 nV/√Hz (15.8 to 21.6) | ff_hot, .noise estimate with the choppers static | met |
| preamp_noise_stretch | ≤ 20 nV/√Hz | 21.6 nV/√Hz | ff_hot | stretch, missed |
| preamp_offset | ≤ 50 µV | 0.29 µV, worst of 10 seeds | tt, 10 mismatch seeds | met |
| preamp_pm | ≥ 55° | 91.7° (91.7 to 92.5) | ss_cold | met |
| preamp_cm_pm | ≥ 45° | 97.5° (97.5 to 99.4) | tt | met |
| integrator_pm | ≥ 55° | 60.7° (60.7 to 71.3) | ff_hot | met |
| integrator_cm_pm | ≥ 45° | 0° at ss_cold, 58.9° at ff_hot, 62.9° at tt | ss_cold | missed, pending |
| bias_wakeup | ≤ 20 µs | 0.27 µs (0.23 to 0.27) | ff_hot | met |
| pd_current | ≤ 0.5 µA | 0.53 µA | ff_hot | missed, pending |
| active_power | ≤ 180 µW | 99.1 µW | tt | met |
| convert_tt | 6 to 12 counts/pF | 8.33 counts/pF at −250 and +250 fF | tt | met |
| convert | 6 to 12 counts/pF | 7.0 (ss_cold, −250 fF) to 9.67 (ff_hot); ss_cold at +250 fF stopped on a time step too small | all | pending |
| wakeup_valid | ≤ 40 µs | 32.6 µs at tt and ff_hot; ss_cold stopped on a time step too small at 146 µs | all | pending |
| wakeup_sum | ≤ 5 counts | 0 counts at tt and ff_hot; ss_cold stopped as above | all | pending |
| resolution, resolution_stretch, model_agreement, model_sqnr | | model not built yet | | pending |
| sequencer_bench, sequencer_reset, flow rows | | sequencer bench and flow not built yet | | pending |
| integrator_loss (project row) | ≤ 100 ppm per frame | 121 ppm at ff_hot, 71 at tt, 75 at ss_cold | all | missed, pending |

The wakeup bench also prints the preamplifier output common mode two clocks after
the third frame's excitation edge against the circuit that never powered down
(DR-4): 0.08 mV at tt and 0.6 mV at ff_hot.

The convert runs also print the integrator's peak residue before each frame end,
0.69 to 0.84 count over the corners against the ±1 count of a working
first-order loop. The preamplifier's loaded output is 4.7 % below
1.2 V × ΔC / C_f at tt (preamp_gain), and the integrator's DAC step is 1.1 % below
its nominal 0.1395 V (integrator_step). Both lower the conversion gain below the
plan's 8.5 counts/pF. The mean of 24 codes resolves the gain only to about
0.17 counts/pF, because the residue carries up to one count between frames.

## 3 Use

Two commands set up a fresh machine and run the design:

| Command | What it does |
|---|---|
| `make` | Installs the Python packages, builds the netlists from xschem and the sequencer's d_cosim view, then runs one typical whole-circuit conversion at dcap = +100 fF and prints its codes and their mean |
| `make test` | Runs the unit tests of the measurement scripts, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs the Debian and Python packages first and then calls `make test`.
The machine must carry ngspice 45 with the Icarus d_cosim plug-in, xschem, Icarus
Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`.

`signoff` is a required tool. It runs the benches at the locked corners and holds
each figure to the specification's limits. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is
listed in signoff/pending, which CI prints.

## 4 Simulation time

A whole-circuit run is slow because each of its 250 or so PSP transistors costs
about 8 µs of CPU per iteration, and the comparator and DAC edges need many
short steps. The CPU times below were read in the `signoff run` of 2026-12-20
on the 8-core machine, with eight runs sharing the cores, so a run alone is
somewhat faster. Both miss the plan's budget and stay listed in
signoff/pending.

| Run | CPU time | Plan's budget |
|---|---|---|
| convert, one run of 24 codes after wake-up (181 µs) | 14.7 to 15.5 min (12.1 min for `make demo` with the cores less loaded) | 4 min |
| wakeup, two whole circuits (152 µs) | 25 to 26 min | 8 min |
| whole `signoff run` | 42 min wall on 8 cores (37 min in the `.ci/run` of a clean clone) | |

Every bench uses one thread, and signoff runs them in parallel on all cores.

## 5 Repository

| Path | Contents |
|---|---|
| xschem/ | The five analog leaf cells: preamp, integrator, comparator, dac, bias |
| spice/arete_ramp.spice | Top level: blocks, wire loads, sequencer pins |
| rtl/ | The sequencer and its d_cosim views |
| benches/ | ngspice testbenches, bench models of the sensor, clock and reference, and the measurement scripts |
| signoff/ | The sign-off configuration, the locked limits and the open items |
| tests/ | Unit tests of the measurement scripts, with their cases |
| doc/ | Design review findings and design notes |
