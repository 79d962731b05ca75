Arete-Ramp whole circuit for the model agreement
* ---------------------------------------------------------------------------
* agreement.sp  Whole circuit, 24 codes after the integrator reset
* ---------------------------------------------------------------------------

.include benches/lib/sensor.spice
.include spice/arete_ramp.spice

.param tclk  = 781.25n
.param tpd   = 1u
* irst falls on clock 14 and the 24th code after it is read on clock 206.3
* at every corner, since the sequencer's timing follows CLK and EXC alone;
* the run ends 1.7 clocks later.
.param tstop = {208 * tclk}

* Supplies, clock, reference
vdda   vdda   0  {vdd}
vddd   vddd   0  {vddd}
xclk   clk    clock level={vddd}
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
.save v(clk) v(strobe) v(valid) v(code3) v(code2) v(code1) v(code0) v(xdut.irst)
+     v(xdut.xcore.intp) v(xdut.xcore.intn)
.tran 50n {tstop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata agreement.txt v(clk) v(strobe) v(valid) v(code3) v(code2) v(code1) v(code0) v(xdut.irst)
+ v(xdut.xcore.intp) v(xdut.xcore.intn)
.endc

.end
