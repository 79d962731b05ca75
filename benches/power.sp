Arete-Ramp power bench
* ---------------------------------------------------------------------------
* power.sp  Analog supply power while converting
* ---------------------------------------------------------------------------

.include benches/lib/sensor.spice
.include spice/arete_ramp.spice

.param dcap  = 250
.param tclk  = 781.25n
.param tpd   = 1u
.param tstop = {55 * tclk}

* Supplies, clock, reference
vdda   vdda   0  {vdd}
vddd   vddd   0  {vddd}
xclk   clk    clock level={vddd}
vpd    pd_src 0  pwl(0 {vddd} {tpd} {vddd} {tpd + 2n} 0)
rpd    pd_src pd 1k
xref   vdda   ibias pd reference

* Sensor
xexc   rotor  exc  excitation delay={3.5 * tclk - 2.5n}
xsen   inp    inn  rotor sensor dcap={dcap}

xdut   vdda vddd 0 ibias pd clk exc inp inn code3 code2 code1 code0 strobe valid arete_ramp

* Average over two frames once VALID is high
* Frames start at clocks 6 + 8k, 5.5 clocks before their excitation edge.
* rshunt keeps nodes that a switch or a latch leaves floating defined, and
* looser tolerances stopped runs at comparator decisions (Design notes,
* sections 5 and 9).
.options method=gear reltol=1e-4 rshunt=1e12
.save i(vdda) v(valid)
.tran 50n {tstop}
.meas tran idda avg i(vdda) from={38 * tclk} to={54 * tclk}
.meas tran pwr  param='-idda * vdd * 1e6'

.end
