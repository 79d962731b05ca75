# ---------------------------------------------------------------------------
# constraint.sdc  Sequencer clocks, port budgets and exceptions
# ---------------------------------------------------------------------------

current_design sequencer

set clk_period 781.25

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]

# cmp_clk is clk gated by compare_enable and forwarded to the comparator.
# It is created combinational so that its latency is traced through the
# gate alone and never through the enable's register. OpenSTA infers a
# gating check only where the gated clock reaches a register, and cmp_clk
# reaches none, so the enable of a plain AND gate is left untimed. A kit
# clock-gating cell carries its own setup and hold checks.
#
# The clock is created on the gate's output and not on the port, because
# OpenSTA times no path into a pin that defines a clock. The port is then
# timed as clock-as-data against its own budget below. The comparator's
# latency stops at the gate, short of the output buffer (about 0.15 ns at
# the slow Liberty), which the decision budget's margin on cmp covers.
create_generated_clock -name cmp_clk -combinational -source [get_ports clk] [get_pins compare_gate/GCLK]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ---------------------------------------------------------------------------
# Derates, loads and drivers
# ---------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

set controls {rst swap chop ph1 dac_on dac_dir dith_on_a dith_a[*] dith_on_b dith_b[*] irst}
set macro_outputs {code[*] strobe valid}

set_load 0.010 [get_ports $controls]
set_load 0.020 [get_ports $macro_outputs]
set_load 0.010 [get_ports cmp_clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk pd exc}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports cmp]

# ---------------------------------------------------------------------------
# Port budgets
# ---------------------------------------------------------------------------

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Every control and macro output must settle within 10 ns of the clock edge
# that launches it, rising or falling, so each budget is given against both
# edges.
set settle 10.0
set output_budget [expr {$clk_period / 2.0 - $settle}]
set outputs [concat $controls $macro_outputs]

set_output_delay {*}$outside -max $output_budget [get_ports $outputs]
set_output_delay {*}$outside -min 0.0            [get_ports $outputs]
set_output_delay {*}$outside -clock_fall -add_delay -max $output_budget [get_ports $outputs]
set_output_delay {*}$outside -clock_fall -add_delay -min 0.0            [get_ports $outputs]

# The comparator decides on the rising edge of its clock and is sampled on
# the falling edge of clk. Its decision may take up to 350 ns (the decision
# time row), and it may move right after its clock edge.
set_input_delay -clock cmp_clk -max 350.0 [get_ports cmp]
set_input_delay -clock cmp_clk -min 0.0   [get_ports cmp]

# Each cmp_clk edge must follow its clk edge within the same 10 ns settle,
# so cmp still arrives about 30 ns before the falling edge that samples it.
# The pin may also lead the registers' clock by as much, because the
# comparator's SR latch holds cmp through the falling edge and nothing in
# the sequencer needs a hold margin from it.
set_output_delay {*}$outside -max $output_budget [get_ports cmp_clk]
set_output_delay {*}$outside -min $settle        [get_ports cmp_clk]
set_output_delay {*}$outside -clock_fall -add_delay -max $output_budget [get_ports cmp_clk]
set_output_delay {*}$outside -clock_fall -add_delay -min $settle        [get_ports cmp_clk]

# ---------------------------------------------------------------------------
# Asynchronous inputs
# ---------------------------------------------------------------------------

# PD resets every register asynchronously and is released through a
# two-stage synchronizer, and EXC is sampled by its own synchronizer. Both
# keep a 20 ns bound from the pin, well inside the quarter-clock window in
# which the system places the excitation edge, and have no hold check.
set asynchronous {pd exc}
set_input_delay {*}$outside 0.0 [get_ports $asynchronous]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports $asynchronous]
set_false_path -hold -from [get_ports $asynchronous]
