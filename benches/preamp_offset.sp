preamp_offset
* ---------------------------------------------------------------------------
* preamp_offset.sp  residual chopped offset at dcap = 0
* ---------------------------------------------------------------------------

.include benches/lib/sensor.spice

.param dcap       = 0
.param frames     = 34
.param tclk       = 781.25n
.param tframe     = 6.25u
.param noise_gain = 9.4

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
* The demodulated output is weighted by the ph1 window, in which the
* integrator takes it, and averaged over frames 2 to 33 (16 chopper periods,
* 8 swap cycles). It is referred to the amplifier input through the noise
* gain C_in / C_f, which the preamp_noise testbench gives as 9.4 at typical.
* The ph1 window and its product are measurement elements only.
vph1      ph1       0         pulse(0 1 0 0.1n 0.1n {4*tclk-0.1n} {tframe})
bwindow   window    0         v = (v(outp) - v(outn))*v(ph1)

.options method=gear reltol=1e-4
.save v(window)
.tran 2n {frames*tframe} 0 5n

.meas tran window_integral integ v(window) from={2*tframe} to={frames*tframe}
.meas tran vd_mean param='window_integral/((frames - 2)*4*tclk)'
.meas tran offset  param='1e6*abs(vd_mean)/noise_gain'

.end
