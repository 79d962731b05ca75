preamp_loop
* ---------------------------------------------------------------------------
* preamp_loop.sp  differential and common-mode loop gain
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
* Sensor and static controls
* ---------------------------------------------------------------------------
xs        inp       inn       rotor     sensor     dcap=0
xe        rotor     exc       excitation delay=1

vrst      rst_drive 0         0
rrst      rst_drive rst       100
vswap     swap_drive 0        0
rswap     swap_drive swap     100
* chop held high, demodulator switches in series with the load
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
* analysis frequencies.
lhold_p   inp       vcmi      1g
lhold_n   inn       vcmi      1g
bcmfb     cmfb_hold 0         v = max(0.2, min(v(vdda), v(ib) + 2*((v(outp)+v(outn))/2 - v(vcm))))
lcmfb     cmfb_hold xdut.ctl  1g

* ---------------------------------------------------------------------------
* Loop probes
* ---------------------------------------------------------------------------
* Each loop is opened in its feedback capacitor branch. A test current goes
* into the summing node, and the return current is the part of the capacitor
* current set by the amplifier output, found from a copy of that capacitor.
iinjp     0         inp       dc 0 ac 0
iinjn     inn       0         dc 0 ac 0
iinjc     0         xdut.ctl  dc 0 ac 0
vcref     cref      0         dc 0 ac 1
xcref     cref      0         cap_cmim w=20u l=20u m=1
vccm      ccm       0         dc 0 ac 1
xccm      ccm       0         cap_cmim w=8u l=8u m=1

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.control
* differential loop
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac dec 40 1k 1g
let omega = 2*pi*frequency
let cf = mag(i(vcref))/omega
let ret = j(omega*cf)*(v(xdut.von) - v(xdut.vop))/2
let t_dm = -ret/(1 + ret)
let tdb = db(t_dm)
let tph = 180/pi*cph(t_dm)
meas ac f_dm when tdb=0 fall=1
meas ac ph_dm find tph at=f_dm
let pm_dm = 180 + ph_dm

* common-mode loop
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @iinjc[acmag] = 1
ac dec 40 1k 1g
let omega = 2*pi*frequency
let ccm = mag(i(vccm))/omega
let ret = j(omega*ccm)*(v(xdut.von) + v(xdut.vop))
let t_cm = -ret/(1 + ret)
let tdb = db(t_cm)
let tph = 180/pi*cph(t_cm)
meas ac f_cm when tdb=0 fall=1
meas ac ph_cm find tph at=f_cm
let pm_cm = 180 + ph_cm

let pm_dm = ac1.pm_dm
print pm_dm pm_cm
.endc

.end
