Arete-Ramp power-down pulse bench
* ---------------------------------------------------------------------------
* pd_pulse.sp  Two-clock PD pulse during conversion
* ---------------------------------------------------------------------------

.include benches/lib/sensor.spice
.include spice/arete_ramp.spice

.param dcap  = 250
.param tclk  = 781.25n
.param tpd   = 1u
.param pulse = {64 * tclk + 1u}
.param tstop = {150 * tclk}

* Supplies, clock, reference
* PD rises for two clocks once VALID is high, in the middle of a conversion,
* and the sequencer must align again and raise VALID as after any release.
vdda   vdda   0  {vdd}
vddd   vddd   0  {vddd}
xclk   clk    clock level={vddd} duty=0.5
vpd    pd_src 0  pwl(0 {vddd} {tpd} {vddd} {tpd + 2n} 0
+                    {pulse} 0 {pulse + 2n} {vddd} {pulse + 2*tclk} {vddd} {pulse + 2*tclk + 2n} 0)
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

* Options of the convert bench
.options method=gear reltol=1e-4 rshunt=1e12
.save v(clk) v(pd) v(strobe) v(valid) v(code3) v(code2) v(code1) v(code0)
+     v(xdut.xcore.intp) v(xdut.xcore.intn)
.tran 50n {tstop}

* VALID before the pulse, its fall, and its second rise after the pulse
.meas tran valid_first  when v(valid)={vddd/2} rise=1
.meas tran valid_drop   when v(valid)={vddd/2} fall=1
.meas tran valid_again  when v(valid)={vddd/2} rise=2
.meas tran pulse_end    param={pulse + 2*tclk}
.meas tran valid_after_us param={(valid_again - pulse_end) * 1e6}
.meas tran run_end_us   param={tstop * 1e6}

.end
