preamp_noise
* ---------------------------------------------------------------------------
* preamp_noise.sp  preamplifier input noise at 80 kHz
* ---------------------------------------------------------------------------

.include benches/lib/sensor.spice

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
* Sensor, series input source and static controls
* ---------------------------------------------------------------------------
* This is an estimate: the switches are held static (rst low, swap low, chop
* high), so the chopper's noise folding is not simulated.
xs        sensp     sensn     rotor     sensor     dcap=0
xe        rotor     exc       excitation delay=1
vdiff     diff      0         dc 0 ac 1
einp      sensp     inp       diff      0          0.5
einn      inn       sensn     diff      0          0.5

vrst      rst_drive 0         0
rrst      rst_drive rst       100
vswap     swap_drive 0        0
rswap     swap_drive swap     100
vchop     chop_drive 0        {vdd}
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
* Operating point holders
* ---------------------------------------------------------------------------
* With rst low the inputs and the CMFB node have no DC path, so the operating
* point is held by DC-only loops through 1 GH inductors, which are open at the
* analysis frequency and noiseless.
lhold_p   inp       vcmi      1g
lhold_n   inn       vcmi      1g
bcmfb     cmfb_hold 0         v = max(0.2, min(v(vdda), v(ib) + 2*((v(outp)+v(outn))/2 - v(vcm))))
lcmfb     cmfb_hold xdut.ctl  1g

* ---------------------------------------------------------------------------
* Noise gain probes
* ---------------------------------------------------------------------------
* A differential test current into the inputs and a copy of C_f give the
* capacitance on each input node. Both are silent in the noise analysis.
iinjp     0         inp       dc 0 ac 0
iinjn     inn       0         dc 0 ac 0
vcref     cref      0         dc 0 ac 1
xcref     cref      0         cap_cmim w=20u l=20u m=1

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.control
* input node capacitance over C_f
* C_f hangs on von and vop, so its current is taken there rather than after
* the demodulator, whose drop under the resistor load would bias the result.
alter @vdiff[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac lin 1 80k 80k
let omega = 2*pi*frequency
let cf = mag(i(vcref))/omega
let vg = (v(inp) - v(inn))/2
let vo = (v(xdut.von) - v(xdut.vop))/2
let noise_gain = real((1/j(omega*cf) + vo)/vg)

alter @vdiff[acmag] = 1
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
* noise, choppers static
noise v(outp,outn) vdiff lin 1 80k 80k
setplot noise1

* Input-referred noise is the output noise over the noise gain C_in/C_f measured above.
* en_sensor_80k refers the same noise to vdiff, which sees only C_sensor/C_f.
let noise_gain = ac1.noise_gain
let gain_sensor = onoise_spectrum/inoise_spectrum
let en_80k = 1e9*onoise_spectrum/noise_gain
let en_sensor_80k = 1e9*inoise_spectrum
print en_80k noise_gain en_sensor_80k gain_sensor
.endc

.end
