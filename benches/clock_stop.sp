Arete-Ramp clock stop bench
* ---------------------------------------------------------------------------
* clock_stop.sp  Whole-circuit conversion across a stopped clock
* ---------------------------------------------------------------------------

.include benches/lib/sensor.spice
.include spice/arete_ramp.spice

.param dcap      = 250
.param tclk      = 781.25n
.param tpd       = 1u
.param hold_edge = {52.5 * tclk}
.param hold      = {13.5 * tclk}
.param tstop     = {128 * tclk}

* Supplies, reference
vdda   vdda   0  {vdd}
vddd   vddd   0  {vddd}
vpd    pd_src 0  pwl(0 {vddd} {tpd} {vddd} {tpd + 2n} 0)
rpd    pd_src pd 1k
xref   vdda   ibias pd reference

* Clock held low
* CLK stops at the falling edge 6.5 of the second frame with VALID high, in a
* DAC pulse, and restarts 13.5 clocks (10.55 us) later on its own grid, so the
* excitation edges stay half a clock after a rising edge. The gate switches
* only while the grid is low.
vgrid  grid   0  pulse(0 {vddd} 0 2n 2n {tclk/2 - 2n} {tclk})
bgate  drive  0  v = (time < {hold_edge + tclk/4} || time > {hold_edge + hold - tclk/4}) ? v(grid) : 0
rclk   drive  clk 100

* Sensor
xexc   rotor  exc  excitation delay={3.5 * tclk - 2.5n}
xsen   inp    inn  rotor sensor dcap={dcap}

xdut   vdda vddd 0 ibias pd clk exc inp inn code3 code2 code1 code0 strobe valid arete_ramp

* Output pins
cload3 code3  0 50f
cload2 code2  0 50f
cload1 code1  0 50f
cload0 code0  0 50f
cloads strobe 0 50f
cloadv valid  0 50f

* Options of the convert bench
.options method=gear reltol=1e-4 rshunt=1e12
.save v(clk) v(pd) v(strobe) v(valid) v(code3) v(code2) v(code1) v(code0)
+     v(xdut.xcore.intp) v(xdut.xcore.intn)
+     v(xdut.dac_dir) v(xdut.dith_on_a) v(xdut.dith_a0) v(xdut.dith_a1) v(xdut.dith_a2)
+     v(xdut.dith_on_b) v(xdut.dith_b0) v(xdut.dith_b1) v(xdut.dith_b2)
.tran 50n {tstop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata clock_stop.txt v(clk) v(pd) v(strobe) v(valid) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.xcore.intp) v(xdut.xcore.intn)
+ v(xdut.dac_dir) v(xdut.dith_on_a) v(xdut.dith_a0) v(xdut.dith_a1) v(xdut.dith_a2)
+ v(xdut.dith_on_b) v(xdut.dith_b0) v(xdut.dith_b1) v(xdut.dith_b2)
.endc

.end
