preamp_gain
* ---------------------------------------------------------------------------
* preamp_gain.sp  preamplifier transfer, sensor and integrator load
* ---------------------------------------------------------------------------

.include benches/lib/sensor.spice

.param dcap       = 250
.param tclk       = 781.25n
.param tframe     = 6.25u
.param cf         = 603.2f

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
vdd       vdda      0         {vdd}
vpd       pd_drive  0         0
rpd       pd_drive  pd        100
iib       ib        0         5u
vvcm      vcm_drive 0         {vdd/2}
rvcm      vcm_drive vcm       200
cvcm      vcm       0         20p
vvcmi     vcmi_drive 0        {0.3*vdd}
rvcmi     vcmi_drive vcmi     200
cvcmi     vcmi      0         20p

* ---------------------------------------------------------------------------
* Sensor and controls
* ---------------------------------------------------------------------------
xs        inp       inn       rotor     sensor     dcap={dcap}
xe        rotor     exc       excitation delay={5.5*tclk}

* The extra source holds rst high for the first 100 ns so that the operating
* point starts from a reset preamplifier.
vrst      rst_a     0         pulse(0 {vdd} {4.5*tclk} 2n 2n {0.5*tclk-2n} {tframe})
vrst_init rst_b     rst_a     pulse({vdd} 0 100n 2n 2n 1 2)
rrst      rst_b     rst       100
vswap     swap_drive 0        pulse(0 {vdd} {4.5*tclk} 2n 2n {2*tframe-2n} {4*tframe})
rswap     swap_drive swap     100
vchop     chop_drive 0        pulse(0 {vdd} {7.5*tclk} 2n 2n {tframe-2n} {2*tframe})
rchop     chop_drive chop     100

* ---------------------------------------------------------------------------
* Preamplifier and integrator input load
* ---------------------------------------------------------------------------
xdut      vdda 0 inp inn exc rst swap chop pd ib vcm vcmi outp outn preamp

xrp       outp      sum       0         rppd w=0.5u l=1851u b=0 m=1
xrn       outn      sum       0         rppd w=0.5u l=1851u b=0 m=1
xwp       outp      0         cparasitic C=50f
xwn       outn      0         cparasitic C=50f
vsum      sum_drive 0         {vdd/2}
rsum      sum_drive sum       100

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.options method=gear reltol=1e-4
.save v(outp) v(outn) v(xdut.tb1) v(xdut.tb2)
.tran 2n {4*tframe + 4*tclk} 0 5n

* Frames 1 and 2 follow a rising and a falling edge with swap high, frames 3
* and 4 the same with swap low.
.meas tran vd_rise_swap find par('v(outp)-v(outn)') at={1*tframe + 3.9*tclk}
.meas tran vd_fall_swap find par('v(outp)-v(outn)') at={2*tframe + 3.9*tclk}
.meas tran vd_rise      find par('v(outp)-v(outn)') at={3*tframe + 3.9*tclk}
.meas tran vd_fall      find par('v(outp)-v(outn)') at={4*tframe + 3.9*tclk}
.meas tran vd_expect    param='1.2*dcap*1f/cf'
.meas tran vd_ratio     param='vd_rise/vd_expect'
.meas tran vout_cm      find par('(v(outp)+v(outn))/2') at={4*tframe + 3.9*tclk}
.meas tran vtop_1       min v(xdut.tb1) from=100n
.meas tran vtop_2       min v(xdut.tb2) from=100n
.meas tran vtop_min     param='min(vtop_1, vtop_2)'

.end
