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

* Output excursion of the swing points, V from vcm on each side
.param swing = 0.36
.csparam swing_level = {swing}

* DC return across each C_int for the swing points, open until then
rholdp    outn    sump    1e15
rholdn    outp    sumn    1e15

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(sump) v(sumn) v(xdut.xc1.1) v(xdut.xc2.1) i(vbreakp) i(vbreakn) v(xdut.sense) v(xdut.sensegate)
save v(vref) v(outp) v(outn)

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

* Cascode headroom over the output range and input common mode, in mV. The
* outputs are held at vcm +- swing with the loop closed: 100 MOhm across each
* C_int gives the loop a DC return, and a DC current into each summing node
* sets the differential output through it, while the OTA holds its own summing
* nodes and the CMFB its own output common mode, as with a held residue. vpre
* moves the input common mode through R, as the preamplifier's output level
* does. Every op starts a new plot, so the running results live in const.
set home = $curplot
let level = v(vref)
setplot const
let mid_level = 0
let swing     = swing_level
let r_hold    = 100e6
let cascode_margin_swing = 1000
let out_low   = 0
let out_high  = 0
setplot $home
let const.mid_level = level
alter rholdp = $&r_hold
alter rholdn = $&r_hold
foreach side 1 -1
  foreach shift -0.05 0 0.05
    let i_hold = $side * swing / r_hold
    let i_back = -i_hold
    let v_in   = mid_level + $shift
    alter iinjp dc = $&i_hold
    alter iinjn dc = $&i_back
    alter vpre dc = $&v_in
    op
    let marg_m3  = @n.xdut.xm3.nsg13_lv_nmos[vds]  - @n.xdut.xm3.nsg13_lv_nmos[vdss]
    let marg_m4  = @n.xdut.xm4.nsg13_lv_nmos[vds]  - @n.xdut.xm4.nsg13_lv_nmos[vdss]
    let marg_m7c = @n.xdut.xm7c.nsg13_lv_nmos[vds] - @n.xdut.xm7c.nsg13_lv_nmos[vdss]
    let marg_m10c = @n.xdut.xm10c.nsg13_lv_nmos[vds] - @n.xdut.xm10c.nsg13_lv_nmos[vdss]
    let marg_m11c = @n.xdut.xm11c.nsg13_lv_nmos[vds] - @n.xdut.xm11c.nsg13_lv_nmos[vdss]
    let point   = 1000 * min(min(min(marg_m3, marg_m4), marg_m7c), min(marg_m10c, marg_m11c))
    let level_p = v(outp) - mid_level
    let level_n = v(outn) - mid_level
    echo swing $side shift $shift: margin $&point mV, outp $&level_p V, outn $&level_n V
    let const.cascode_margin_swing = min(cascode_margin_swing, point)
    let const.out_low  = min(min(out_low, level_p), level_n)
    let const.out_high = max(max(out_high, level_p), level_n)
  end
end

* Least output excursion reached, V from vcm, and the least margin, mV
let out_low  = const.out_low
let out_high = const.out_high
let cascode_margin_swing = const.cascode_margin_swing
print out_low out_high
print cascode_margin_swing
.endc
.end
