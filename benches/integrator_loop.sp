* integrator_loop: integrator OTA differential and common-mode loop gain
* ---------------------------------------------------------------------------
* integrator_loop.sp  Integrator OTA loop gain and phase margins
* ---------------------------------------------------------------------------

* Supplies and bias
vsupply   supply  0       {vdd}
rsupply   supply  vdda    1
iint      ib      0       5u
vref      vref    0       {vdd/2}
rref      vref    vcm     2k
cref      vcm     0       20p

* Static controls, chop high so the crossed chopper switches are in the loop
vph1      ph1     0       {vdd}
vchop     chop    0       {vdd}
virst     irst    0       0
vpd       pd      0       0
vclk      clk     0       0
vpd_cmp   pd_cmp  0       {vdd}

* Preamplifier outputs at their common mode
vpre      pre     0       {vdd/2}
rprep     pre     inp     5k
rpren     pre     inn     5k

* Integrator with the comparator as load. The comparator is held in power-down,
* which sets its latch for the operating point and leaves its input pair as it
* is between strobes.
xdut      vdda 0 inp inn ph1 chop irst pd ib vcm sump sumn outp outn integrator
xcmp      vdda 0 outp outn clk pd_cmp decision comparator

* Differential break in series with each C_int at its summing-node plate.
* Each source sits across the 55 mOhm series resistor of the kit's cap_cmim,
* which it replaces by an ideal series injection.
vbreakp   sump    xdut.xc1.1  dc 0 ac 0
vbreakn   sumn    xdut.xc2.1  dc 0 ac 0
iinjp     0       sump        dc 0 ac 0
iinjn     0       sumn        dc 0 ac 0

* Common-mode break between the sense divider and the CMFB gates, across the
* small series resistor placed there for this purpose
vsense    xdut.sensegate xdut.sense dc 0 ac 0

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(sump) v(sumn) v(xdut.xc1.1) v(xdut.xc2.1) i(vbreakp) i(vbreakn) v(xdut.sense) v(xdut.sensegate)

* Differential, voltage injection
alter vbreakp acmag = 0.5
alter vbreakn acmag = -0.5
ac dec 40 1 1g
let returned  = v(xdut.xc1.1) - v(xdut.xc2.1)
let forward   = v(sump) - v(sumn)
let loop_v    = -returned / forward

* Differential, current injection
alter vbreakp acmag = 0
alter vbreakn acmag = 0
alter iinjp acmag = 0.5
alter iinjn acmag = -0.5
ac dec 40 1 1g
let into_return  = (i(vbreakp) - i(vbreakn)) / 2
let into_forward = 0.5 - into_return
let loop_i       = into_return / into_forward

* Combined differential loop gain
let loop_dm  = (ac1.loop_v * loop_i - 1) / (ac1.loop_v + loop_i + 2)
let mag_dm   = abs(loop_dm)
let phase_dm = 180 / pi * cph(loop_dm)
meas ac ugf_dm when mag_dm = 1 fall = 1
meas ac phase_at_dm find phase_dm at = ugf_dm
* A phase above zero at the crossover means the broken loop has a
* right-half-plane pole, where a phase margin is not defined, so it reads 0.
let pm_dm    = 180 + phase_at_dm
if phase_at_dm > 0
  echo differential loop phase above 0 at the crossover
  let pm_dm = 0
end
print pm_dm

* Common mode, voltage injection at the CMFB gates
alter iinjp acmag = 0
alter iinjn acmag = 0
alter vsense acmag = 1
ac dec 40 1 1g
let loop_cm  = -v(xdut.sense) / v(xdut.sensegate)
let mag_cm   = abs(loop_cm)
let phase_cm = 180 / pi * cph(loop_cm)
meas ac ugf_cm when mag_cm = 1 fall = 1
meas ac phase_at_cm find phase_cm at = ugf_cm
let pm_cm    = 180 + phase_at_cm
if phase_at_cm > 0
  echo common-mode loop phase above 0 at the crossover
  let pm_cm = 0
end
print pm_cm

* Cascode headroom at the operating point: the least Vds - Vdsat of the
* first-stage, tail and sink cascodes, in mV
op
let marg_m3  = @n.xdut.xm3.nsg13_lv_nmos[vds]  - @n.xdut.xm3.nsg13_lv_nmos[vdss]
let marg_m4  = @n.xdut.xm4.nsg13_lv_nmos[vds]  - @n.xdut.xm4.nsg13_lv_nmos[vdss]
let marg_m7c = @n.xdut.xm7c.nsg13_lv_nmos[vds] - @n.xdut.xm7c.nsg13_lv_nmos[vdss]
let marg_m10c = @n.xdut.xm10c.nsg13_lv_nmos[vds] - @n.xdut.xm10c.nsg13_lv_nmos[vdss]
let marg_m11c = @n.xdut.xm11c.nsg13_lv_nmos[vds] - @n.xdut.xm11c.nsg13_lv_nmos[vdss]
let cascode_margin = 1000 * min(min(min(marg_m3, marg_m4), marg_m7c), min(marg_m10c, marg_m11c))
print cascode_margin
.endc
.end
