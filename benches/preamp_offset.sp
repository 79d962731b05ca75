preamp_offset
* ---------------------------------------------------------------------------
* preamp_offset.sp  residual chopped offset at dcap = 0
* ---------------------------------------------------------------------------

.include benches/lib/sensor.spice

.param dcap       = 0
.param frames     = 34
.param tclk       = 781.25n
.param tframe     = 6.25u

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
* Noise gain probes
* ---------------------------------------------------------------------------
* The noise gain C_in / C_f is measured in the same run by a small-signal
* analysis with rst low, for which the holders below set the operating point.
* Each input is held by a source that closes the differential loop at DC, so
* a mismatch offset cannot push the outputs to a rail, and ctl by a copy of
* the CMFB. Every holder is 1 GH, open at 80 kHz, in series with a resistor
* that stays at 1 POhm through the transient and is set to 1 MOhm for the
* small-signal analysis. Holders left in through the transient stopped some
* seeds at their first time step.
bholdp    hold_p    0         v = v(vcmi) + (v(xdut.von) - v(xdut.vop))/2
bholdn    hold_n    0         v = v(vcmi) - (v(xdut.von) - v(xdut.vop))/2
lhold_p   hold_p    hmid_p    1g
lhold_n   hold_n    hmid_n    1g
rhold_p   hmid_p    inp       1e15
rhold_n   hmid_n    inn       1e15
bcmfb     cmfb_hold 0         v = max(0.2, min(v(vdda), v(ib) + 2*((v(xdut.von)+v(xdut.vop))/2 - v(vcm))))
lcmfb     cmfb_hold cmfb_mid  1g
rcmfb     cmfb_mid  xdut.ctl  1e15

iinjp     0         inp       dc 0 ac 0
iinjn     inn       0         dc 0 ac 0
vcref     cref      0         dc 0 ac 1
xcref     cref      0         cap_cmim w=20u l=20u m=1

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
* The demodulated output is weighted by the ph1 window, in which the
* integrator takes it, and averaged over frames 2 to 33 (16 chopper periods,
* 8 swap cycles). The ph1 window and its product are measurement elements only.
vph1      ph1       0         pulse(0 1 0 0.1n 0.1n {4*tclk-0.1n} {tframe})
bwindow   window    0         v = (v(outp) - v(outn))*v(ph1)

.options method=gear reltol=1e-4
.save v(window) v(inp) v(inn) v(xdut.von) v(xdut.vop) i(vcref)

.control
* frames 2 to 33 of 34
tran 2n 212.5u 0 25n
meas tran window_integral integ v(window) from=12.5u to=212.5u
let vd_mean = window_integral/(32*4*781.25n)

* A run that stopped early gives no figure.
let tend = time[length(time)-1]
if tend < 212.4u
  echo "transient stopped at $&tend s"
  quit
end

* noise gain with rst low, swap and chop static
* C_f hangs on von and vop, so its current is taken there rather than after
* the demodulator, whose drop under the resistor load would bias the result.
alter @vrst_init[pulse] = [ 0 0 100n 2n 2n 1 2 ]
alter rhold_p = 1meg
alter rhold_n = 1meg
alter rcmfb = 1meg
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac lin 1 80k 80k
let omega = 2*pi*frequency
let cf = mag(i(vcref))/omega
let vg = (v(inp) - v(inn))/2
let vo = (v(xdut.von) - v(xdut.vop))/2
let noise_gain = real((1/j(omega*cf) + vo)/vg)

let vd_mean = tran1.vd_mean
let offset = 1e6*abs(vd_mean)/noise_gain
print vd_mean noise_gain offset
.endc

.end
