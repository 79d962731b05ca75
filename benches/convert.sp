Arete-Ramp convert bench
* ---------------------------------------------------------------------------
* convert.sp  Whole-circuit conversion after power-down release
* ---------------------------------------------------------------------------

.include benches/lib/sensor.spice
.include spice/arete_ramp.spice

.param dcap  = 250
.param tclk  = 781.25n
.param duty  = 0.5
.param tpd   = 1u
.param tstop = {72 * tclk}

* Supplies, clock, reference
vdda   vdda   0  {vdd}
vddd   vddd   0  {vddd}
xclk   clk    clock level={vddd} duty={duty}
vpd    pd_src 0  pwl(0 {vddd} {tpd} {vddd} {tpd + 2n} 0)
rpd    pd_src pd 1k
xref   vdda   ibias pd reference

* Sensor
* The excitation edges sit half a clock after a CLK rising edge, so the
* sequencer aligns them to 5.5 clocks of its frame.
xexc   rotor  exc  excitation delay={3.5 * tclk - 2.5n}
xsen   inp    inn  rotor sensor dcap={dcap}

xdut   vdda vddd 0 ibias pd clk exc inp inn code3 code2 code1 code0 strobe valid arete_ramp

* Output pins loaded as by the next chip
cload3 code3  0 50f
cload2 code2  0 50f
cload1 code1  0 50f
cload0 code0  0 50f
cloads strobe 0 50f
cloadv valid  0 50f

* rshunt keeps nodes that a switch or a latch leaves floating defined, and
* looser tolerances stopped runs at comparator decisions (Design notes,
* sections 5 and 9).
.options method=gear reltol=1e-4 rshunt=1e12
.save v(clk) v(pd) v(strobe) v(valid) v(code3) v(code2) v(code1) v(code0)
+     v(xdut.xcore.intp) v(xdut.xcore.intn) v(xdut.xcore.vcm) v(xdut.xcore.xcmp.strobe)
+     v(xdut.dac_dir) v(xdut.dith_on_a) v(xdut.dith_a0) v(xdut.dith_a1) v(xdut.dith_a2)
+     v(xdut.dith_on_b) v(xdut.dith_b0) v(xdut.dith_b1) v(xdut.dith_b2)
.tran 50n {tstop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata convert.txt v(clk) v(pd) v(strobe) v(valid) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.xcore.intp) v(xdut.xcore.intn) v(xdut.xcore.vcm) v(xdut.xcore.xcmp.strobe)
+ v(xdut.dac_dir) v(xdut.dith_on_a) v(xdut.dith_a0) v(xdut.dith_a1) v(xdut.dith_a2)
+ v(xdut.dith_on_b) v(xdut.dith_b0) v(xdut.dith_b1) v(xdut.dith_b2)
.endc

.end
