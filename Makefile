# ---------------------------------------------------------------------------
# Makefile  Arete-Ramp netlists, sequencer view, demo and tests
# ---------------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON     ?= python3
CONFIGS    := $(wildcard signoff/*.toml)
CELLS      := preamp integrator comparator dac bias
NETLISTS   := $(CELLS:%=build/netlist/%.spice)
RTL        := rtl/sequencer.sv rtl/sequencer_cosim.sv
VVP        := build/sequencer/sequencer.vvp
DEMO_DCAP  ?= 100

.PHONY: all deps build netlists sequencer flow layout plots demo test unit signoff crossings mismatch duty stopped-clock pd-pulse input-range clean

all: deps build demo

# ---------------------------------------------------------------------------
# Python packages of the measurement scripts and tests
# ---------------------------------------------------------------------------

deps:
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || \
	    $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy==2.4.6 scipy==1.17.1 pytest==9.2.0

build: netlists sequencer layout

# ---------------------------------------------------------------------------
# Netlists from xschem
# ---------------------------------------------------------------------------

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl "set top_is_subckt 1" \
	    -o $(CURDIR)/build/netlist $< >build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; exit 1; }

# ---------------------------------------------------------------------------
# Preamplifier layout from its KLayout script
# ---------------------------------------------------------------------------

KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/layout/preamp.gds

build/layout/preamp.gds: layout/preamp.py
	@mkdir -p build/layout
	klayout -zz -r layout/preamp.py -rd output=$@

PLOT_SPEC  ?= build/signoff/arete_ramp/spec
PLOT_FLAGS ?=

plots: deps build/layout/preamp.gds
	klayout -zz -r layout/preamp_png.py -rd gds=build/layout/preamp.gds -rd png=doc/preamp_layout.png
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || \
	    $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py --spec $(PLOT_SPEC) $(PLOT_FLAGS)

# ---------------------------------------------------------------------------
# Sequencer view for d_cosim
# ---------------------------------------------------------------------------

sequencer: $(VVP)

build/sequencer/sequencer.vvp: $(RTL)
	@mkdir -p build/sequencer
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ $(RTL)


# ---------------------------------------------------------------------------
# Sequencer through the stock OpenROAD flow
# ---------------------------------------------------------------------------

flow:
	bash flow/sequencer_flow.sh

# ---------------------------------------------------------------------------
# Demo conversion at typical
# ---------------------------------------------------------------------------

demo: build
	signoff sim signoff/arete_ramp.toml convert --corner tt --at dcap=$(DEMO_DCAP)
	@cat build/signoff/arete_ramp.sim.convert/spec/convert/tt*/post.log

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test: deps build unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# ---------------------------------------------------------------------------
# Recorded runs outside CI
# ---------------------------------------------------------------------------

CROSSINGS      := ss_cold_fastrc,ss_hot,ff_hot_lowv,ff_cold_slowrc,sf_cold,fs_cold
CROSSING_BENCH := preamp_loop preamp_noise integrator_loop integrator_step bias_wakeup comparator_delay dac_charge dac_dither

# At 1.08 V and 85 C the integrator's outputs are held at the largest
# excursion that the dithered loop can reach there: full scale of 2.6 counts,
# one count of residue and the largest level of 7/6 count, at most 0.24 V
# from vcm with 8.4 pF of C_int.
HOT_LOW_SUPPLY := ss_hot,ff_hot_lowv
HOT_SWING      := 0.24

# A row missed at a crossing is recorded, so the swing run still follows.
crossings: build
	-signoff sim corners/crossings.toml $(CROSSING_BENCH) --corner $(CROSSINGS) --out build/crossings
	signoff sim corners/crossings.toml integrator_loop --corner $(HOT_LOW_SUPPLY) --at swing=$(HOT_SWING) \
	    --out build/crossings_swing

mismatch: build
	signoff sim corners/mismatch.toml convert --corner tt --samples 5 --out build/mismatch

# CLK duty-cycle limits and a stopped clock
DUTY_LIMITS := 0.47,0.55

duty: build
	signoff sim corners/limits.toml convert --corner ss_cold,ff_hot --at duty=$(DUTY_LIMITS) --at dcap=250 -j 2 --out build/duty

stopped-clock: build
	signoff sim corners/limits.toml clock_stop --corner tt --out build/stopped_clock

pd-pulse: build
	signoff sim corners/limits.toml pd_pulse --corner tt,ss_cold,ff_hot --out build/pd_pulse

# Inputs near and beyond full scale, four counts a conversion
input-range: build
	signoff sim corners/limits.toml convert --corner tt,ss_cold,ff_hot --at dcap=400,600 --out build/input_range

clean:
	rm -rf build
