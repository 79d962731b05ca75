Arete-Ramp powerdown bench
* ---------------------------------------------------------------------------
* powerdown.sp  Analog supply current in power-down
* ---------------------------------------------------------------------------

.include benches/lib/sensor.spice
.include spice/arete_ramp.spice

.param tclk  = 781.25n
.param tstop = 40u

* PD stays high while CLK and EXC keep running, as in a sleeping system.
vdda   vdda   0  {vdd}
vddd   vddd   0  {vddd}
xclk   clk    clock level={vddd}
vpd    pd_src 0  {vddd}
rpd    pd_src pd 1k
xref   vdda   ibias pd reference

xexc   rotor  exc  excitation delay={3.5 * tclk - 2.5n}
xsen   inp    inn  rotor sensor dcap=250

xdut   vdda vddd 0 ibias pd clk exc inp inn code3 code2 code1 code0 strobe valid arete_ramp

* Taken from a transient, since a failed operating point would leave
* latches undefined. The window covers two excitation periods.
* rshunt keeps nodes that a switch or a latch leaves floating defined, and
* reltol 3e-4 is the loosest that got past every comparator strobe.
.options method=gear reltol=3e-4 rshunt=1e12
.save i(vdda)
.tran 50n {tstop}
.meas tran idda avg i(vdda) from=15u to=40u
.meas tran idd  param='-idda * 1e6'

.end
