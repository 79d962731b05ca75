Arete-Ramp wakeup bench
* ---------------------------------------------------------------------------
* wakeup.sp  Wake-up against a circuit never powered down
* ---------------------------------------------------------------------------

.include benches/lib/sensor.spice
.include spice/arete_ramp.spice

.param dcap  = 200
.param tclk  = 781.25n
.param tref  = 0.6u
.param twake = 4u
.param tstop = {168 * tclk}

* Supplies and clock
vdda   vdda   0  {vdd}
vddd   vddd   0  {vddd}
xclk   clk    clock level={vddd}

* Power-down of both circuits
* The reference is released while EXC is low and aligns on the falling edge at
* 8.99 us. The circuit under test is released while EXC is high and aligns on
* the rising edge at 15.24 us, so their chop signs start opposite. Released at
* 0.5 us, the reference stopped the ss_cold run on a time step too small at a
* comparator decision at 40.95 us (Design notes, section 9).
vpd    pd_src   0  pwl(0 {vddd} {tref} {vddd} {tref + 2n} 0)
rpd    pd_src   pd   1k
vpdb   pdb_src  0  pwl(0 {vddd} {twake} {vddd} {twake + 2n} 0)
rpdb   pdb_src  pd_b 1k
xref   vdda  ibias   pd   reference
xrefb  vdda  ibias_b pd_b reference

* One rotor drives both sensors
xexc   rotor  exc    excitation delay={3.5 * tclk - 2.5n}
xsen   inp    inn    rotor sensor dcap={dcap}
xsenb  inp_b  inn_b  rotor sensor dcap={dcap}

xdut   vdda vddd 0 ibias pd clk exc inp inn code3 code2 code1 code0 strobe valid
+      ibias_b pd_b inp_b inn_b code3_b code2_b code1_b code0_b strobe_b valid_b
+      arete_ramp_pair

* rshunt keeps nodes that a switch or a latch leaves floating defined, and
* looser tolerances stopped runs at comparator decisions (Design notes,
* sections 5 and 9).
.options method=gear reltol=1e-4 rshunt=1e12
.save v(clk) v(pd_b) v(strobe) v(valid) v(code3) v(code2) v(code1) v(code0)
+     v(strobe_b) v(valid_b) v(code3_b) v(code2_b) v(code1_b) v(code0_b)
+     v(xdut.xfirst.prep) v(xdut.xfirst.pren) v(xdut.xsecond.prep) v(xdut.xsecond.pren)
.tran 50n {tstop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata wakeup.txt v(clk) v(pd_b) v(strobe) v(valid) v(code3) v(code2) v(code1) v(code0)
+ v(strobe_b) v(valid_b) v(code3_b) v(code2_b) v(code1_b) v(code0_b)
+ v(xdut.xfirst.prep) v(xdut.xfirst.pren) v(xdut.xsecond.prep) v(xdut.xsecond.pren)
.endc

.end
