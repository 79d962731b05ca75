Arete-Ramp wakeup bench
* ---------------------------------------------------------------------------
* wakeup.sp  Whole-circuit wake-up at one PD release time
* ---------------------------------------------------------------------------

.include benches/lib/sensor.spice
.include spice/arete_ramp.spice

.param dcap    = 200
.param tclk    = 781.25n
.param release = 4u
.param tstop   = {168 * tclk}

* Supplies and clock
vdda   vdda   0  {vdd}
vddd   vddd   0  {vddd}
xclk   clk    clock level={vddd}

* Power-down
* The reference run is released at 0.6 us while EXC is low and aligns on the
* falling edge at 8.99 us. The circuit under test is released at 4 us while
* EXC is high and aligns on the rising edge at 15.24 us, so their chop signs
* start opposite. Released at 0.5 us, the reference stopped an ss_cold run on
* a time step too small at a comparator decision (Design notes, section 9).
vpd    pd_src 0  pwl(0 {vddd} {release} {vddd} {release + 2n} 0)
rpd    pd_src pd 1k
xref   vdda   ibias pd reference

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

* rshunt keeps nodes that a switch or a latch leaves floating defined, and
* looser tolerances stopped runs at comparator decisions (Design notes,
* sections 5 and 9).
.options method=gear reltol=1e-4 rshunt=1e12
.save v(clk) v(pd) v(strobe) v(valid) v(code3) v(code2) v(code1) v(code0)
+     v(xdut.xcore.prep) v(xdut.xcore.pren)
.tran 50n {tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wakeup_run.txt v(clk) v(pd) v(strobe) v(valid) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.xcore.prep) v(xdut.xcore.pren)
.endc

.end
