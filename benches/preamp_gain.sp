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
* Feedback capacitor copy
* ---------------------------------------------------------------------------
* A copy of C_f gives its value at the corner, so that the gain error is
* taken against 1.2 V x dcap / C_f of this run rather than the typical C_f.
vcref     cref      0         dc 0 ac 1
xcref     cref      0         cap_cmim w=20u l=20u m=1

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
* dcap and the typical C_f carried into the control block as node voltages
vdcap     dcap_value 0        {dcap}
vcf       cf_value  0         {cf*1e15}

.options method=gear reltol=1e-4

.control
tran 2n 28.125u 0 5n

* Frames 1 and 2 follow a rising and a falling edge with swap high, frames 3
* and 4 the same with swap low. Each is read 3.9 clocks after its frame start.
let vd  = v(outp) - v(outn)
let vcm_out = (v(outp) + v(outn))/2
meas tran vd_rise_swap find vd at=9.296875u
meas tran vd_fall_swap find vd at=15.546875u
meas tran vd_rise      find vd at=21.796875u
meas tran vd_fall      find vd at=28.046875u
meas tran vout_cm      find vcm_out at=28.046875u
meas tran vtop_1       min v(xdut.tb1) from=100n
meas tran vtop_2       min v(xdut.tb2) from=100n
let dcap_f    = v(dcap_value)[0]*1e-15
let vd_expect = 1.2*dcap_f/(v(cf_value)[0]*1e-15)
let vd_ratio  = vd_rise/vd_expect
let vtop_min  = min(vtop_1, vtop_2)

* C_f of this corner from its copy
ac lin 1 80k 80k
let cf_run       = mag(i(vcref))/(2*pi*frequency)
let vd_expect_cf = 1.2*tran1.dcap_f/cf_run
let ratio_rise   = tran1.vd_rise/vd_expect_cf
let ratio_fall   = tran1.vd_fall/vd_expect_cf
let gain_error   = 100*max(abs(ratio_rise - 1), abs(ratio_fall - 1))

let vd_rise_swap = tran1.vd_rise_swap
let vd_fall_swap = tran1.vd_fall_swap
let vd_rise      = tran1.vd_rise
let vd_fall      = tran1.vd_fall
let vd_expect    = tran1.vd_expect
let vd_ratio     = tran1.vd_ratio
let vout_cm      = tran1.vout_cm
let vtop_min     = tran1.vtop_min
print vd_rise_swap vd_fall_swap vd_rise vd_fall vd_expect vd_ratio vout_cm vtop_min
print cf_run ratio_rise ratio_fall gain_error
.endc

.end
