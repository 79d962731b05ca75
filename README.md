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
A figure from the schematic comes from the xschem netlists simulated by
`signoff sim` or `signoff run` at the corner named. No block is drawn yet, so no
figure comes from an extracted layout, and the model is not built yet.

RESULTS_TABLE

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

CPU_TIMES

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
