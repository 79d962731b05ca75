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

* ---------------------------------------------------------------------------
* Each block's share
* ---------------------------------------------------------------------------
* The blocks are wired again as in the top level, each from its own supply,
* with the sequencer's power-down levels (irst high, every other control low).
vbias  vdda_bias  0  {vdd}
vpre   vdda_pre   0  {vdd}
vint   vdda_int   0  {vdd}
vcmp   vdda_cmp   0  {vdd}
vdac   vdda_dac   0  {vdd}
vlow   low_src    0  0
rlow   low_src    low  1k
vhigh  high_src   0  {vddd}
rhigh  high_src   high 1k
xref_s vdda_bias  ibias_s pd reference
xsen_s inp_s inn_s rotor sensor dcap=250
xbias_s vdda_bias 0 ibias_s pd ib_pre_s ib_int_s ib_dac_s vcm_s vcmi_s                     bias
xpre_s  vdda_pre  0 inp_s inn_s exc low low low pd ib_pre_s vcm_s vcmi_s prep_s pren_s     preamp
xint_s  vdda_int  0 prep_s pren_s low low high pd ib_int_s vcm_s sump_s sumn_s intp_s intn_s integrator
xcmp_s  vdda_cmp  0 intp_s intn_s low pd cmp_s                                         comparator
xdac_s  vdda_dac  0 low low low low low low low low low low pd ib_dac_s vcm_s sump_s sumn_s  dac

* Taken from a transient, since a failed operating point would leave
* latches undefined. The window covers two excitation periods.
* rshunt keeps nodes that a switch or a latch leaves floating defined, and
* looser tolerances stopped runs at comparator decisions (Design notes,
* sections 5 and 9).
.options method=gear reltol=1e-4 rshunt=1e12
.save i(vdda) i(vbias) i(vpre) i(vint) i(vcmp) i(vdac)
.tran 50n {tstop}
.meas tran idda avg i(vdda) from=15u to=40u
.meas tran idd  param='-idda * 1e6'
.meas tran ibias avg i(vbias) from=15u to=40u
.meas tran ipre  avg i(vpre)  from=15u to=40u
.meas tran iint  avg i(vint)  from=15u to=40u
.meas tran icmp  avg i(vcmp)  from=15u to=40u
.meas tran idac  avg i(vdac)  from=15u to=40u
.meas tran idd_bias       param='-ibias * 1e6'
.meas tran idd_preamp     param='-ipre * 1e6'
.meas tran idd_integrator param='-iint * 1e6'
.meas tran idd_comparator param='-icmp * 1e6'
.meas tran idd_dac        param='-idac * 1e6'

.end
