* comparator_delay: comparator clock-to-q delay and decision sign
* ---------------------------------------------------------------------------
* comparator_delay.sp  Comparator delay, decision sign and power-down
* ---------------------------------------------------------------------------

.include benches/lib/sensor.spice

.param tclk  = 781.25n
.param small = 1m
.param large = 0.1

* Supplies, one per comparator to separate their currents
vsupply_s supply_s 0      {vdd}
rsupply_s supply_s vdda_s 1
vsupply_l supply_l 0      {vdd}
rsupply_l supply_l vdda_l 1
vsupply_d supply_d 0      {vdd}
rsupply_d supply_d vdda_d 1

* Clock and power-down
xc        clk      clock  level={vdd}
vpd_low   pd_low   0      0
vpd_high  pd_high  0      {vdd}

* Differential inputs of +-1 mV and +-0.1 V around vdd/2 through 1 kOhm. The
* sign changes at every falling clock edge, negative for the decision at 1 clock
* and positive at 2 clocks.
vin_sp    in_sp    0      pulse({vdd/2 - small/2} {vdd/2 + small/2} {1.5*tclk} 2n 2n {tclk - 2n} {2*tclk})
vin_sn    in_sn    0      pulse({vdd/2 + small/2} {vdd/2 - small/2} {1.5*tclk} 2n 2n {tclk - 2n} {2*tclk})
vin_lp    in_lp    0      pulse({vdd/2 - large/2} {vdd/2 + large/2} {1.5*tclk} 2n 2n {tclk - 2n} {2*tclk})
vin_ln    in_ln    0      pulse({vdd/2 + large/2} {vdd/2 - large/2} {1.5*tclk} 2n 2n {tclk - 2n} {2*tclk})
rin_sp    in_sp    inp_s  1k
rin_sn    in_sn    inn_s  1k
rin_lp    in_lp    inp_l  1k
rin_ln    in_ln    inn_l  1k

xsmall    vdda_s 0 inp_s inn_s clk pd_low  q_s comparator
xlarge    vdda_l 0 inp_l inn_l clk pd_low  q_l comparator
xdown     vdda_d 0 inp_l inn_l clk pd_high q_d comparator

.options method=gear reltol=1e-4
.tran 0.1n {6.5*tclk} 0 1n
.save v(clk) v(q_s) v(q_l) v(q_d) v(xsmall.strobe) i(vsupply_s) i(vsupply_l) i(vsupply_d)

* Strobe delay after the rising clock edge at 2 clocks
.meas tran strobe_delay trig v(clk) val = {vdd/2} rise = 3 targ v(xsmall.strobe) val = {vdd/2} rise = 3

* Rising q at 2 clocks, falling q at 3 clocks
.meas tran delay_rise_1mv  trig v(clk) val = {vdd/2} rise = 3 targ v(q_s) val = {vdd/2} rise = 1 td = {1.9*tclk}
.meas tran delay_fall_1mv  trig v(clk) val = {vdd/2} rise = 4 targ v(q_s) val = {vdd/2} fall = 1 td = {2.9*tclk}
.meas tran delay_rise_100mv trig v(clk) val = {vdd/2} rise = 3 targ v(q_l) val = {vdd/2} rise = 1 td = {1.9*tclk}
.meas tran delay_fall_100mv trig v(clk) val = {vdd/2} rise = 4 targ v(q_l) val = {vdd/2} fall = 1 td = {2.9*tclk}

* Latest decision after its clock edge, which the sequencer registers at the
* falling edge 390 ns later
.meas tran decision_ns param = 'max(max(delay_rise_1mv, delay_fall_1mv), max(delay_rise_100mv, delay_fall_100mv)) * 1e9'

* Decisions, 1 for inp > inn, read late in the clock
.meas tran q_at_neg_1mv   find v(q_s) at = {1.4*tclk}
.meas tran q_at_pos_1mv   find v(q_s) at = {2.4*tclk}
.meas tran q_at_neg2_1mv  find v(q_s) at = {3.4*tclk}
.meas tran q_at_pos2_1mv  find v(q_s) at = {4.4*tclk}
.meas tran q_at_neg_100mv find v(q_l) at = {1.4*tclk}
.meas tran q_at_pos_100mv find v(q_l) at = {2.4*tclk}
.meas tran sign_neg_1mv   param = 'q_at_neg_1mv / vdd'
.meas tran sign_pos_1mv   param = 'q_at_pos_1mv / vdd'
.meas tran sign_neg_100mv param = 'q_at_neg_100mv / vdd'
.meas tran sign_pos_100mv param = 'q_at_pos_100mv / vdd'

* Average supply current over four clocks, and power-down
.meas tran current_1mv avg i(vsupply_s) from = {2*tclk} to = {6*tclk}
.meas tran current_pd  avg i(vsupply_d) from = {2*tclk} to = {6*tclk}
.meas tran q_pd_max    max v(q_d)       from = {tclk}   to = {6*tclk}

.end
