* integrator_step: integrator phase I and phase II steps and residue hold
* ---------------------------------------------------------------------------
* integrator_step.sp  Integrator steps, residue loss and swing
* ---------------------------------------------------------------------------

* Frame timing: frame k starts at t0 + k frames, a clock is 781.25 ns and a
* frame is 6.25 us. Frame 0 integrates and takes one DAC pulse, frames 1 to 6
* hold the residue with chop toggling, frame 7 integrates again and frame 8
* integrates for two clocks, which takes the outputs to vcm +- 0.3 V.
.param tclk  = 781.25n
.param frame = {8*tclk}
.param t0    = 2.5u
.param vdiff = 0.5
.param rint  = 940k
.param cint  = 8.4p
.param idac  = 1u

* Supplies and bias
vsupply   supply  0       {vdd}
rsupply   supply  vdda    1
iint      ib      0       5u
vref      vref    0       {vdd/2}
rref      vref    vcm     2k
cref      vcm     0       20p

* Preamplifier outputs at vcm +- 0.25 V
vpre_p    prep    0       {vdd/2 + vdiff/2}
vpre_n    pren    0       {vdd/2 - vdiff/2}
rpre_p    prep    inp     2k
rpre_n    pren    inn     2k

* Controls through 100 Ohm with 2 ns edges
vph1      ph1_s   0       pwl(0 0 {t0} 0 {t0 + 2n} {vdd} {t0 + 4*tclk} {vdd} {t0 + 4*tclk + 2n} 0
+                             {t0 + 7*frame} 0 {t0 + 7*frame + 2n} {vdd}
+                             {t0 + 7*frame + 4*tclk} {vdd} {t0 + 7*frame + 4*tclk + 2n} 0
+                             {t0 + 8*frame} 0 {t0 + 8*frame + 2n} {vdd}
+                             {t0 + 8*frame + 2*tclk} {vdd} {t0 + 8*frame + 2*tclk + 2n} 0)
rph1      ph1_s   ph1     100
vchop     chop_s  0       pulse(0 {vdd} {t0 + 7.5*tclk} 2n 2n {frame - 2n} {2*frame})
rchop     chop_s  chop    100
virst     irst_s  0       pwl(0 {vdd} {t0 - 0.5*tclk} {vdd} {t0 - 0.5*tclk + 2n} 0)
rirst     irst_s  irst    100
vpd       pd      0       0

* The comparator strobes once, at clock 4 of frame 0, and otherwise waits
* with its clock low as a load. Its strobes in phase II move a held residue
* too (a kickback, not a loss), so they are left out of the hold.
vclk      clk_s   0       pwl(0 0 {t0 + 4*tclk} 0 {t0 + 4*tclk + 2n} {vdd}
+                             {t0 + 4.5*tclk} {vdd} {t0 + 4.5*tclk + 2n} 0)
rclk      clk_s   clk     100

* DAC pulse from 4.5 to 5 clocks, out of sump and into sumn
idac      sump    sumn    pulse(0 {idac} {t0 + 4.5*tclk} 2n 2n {tclk/2 - 2n} 1)

xdut      vdda 0 inp inn ph1 chop irst pd ib vcm sump sumn outp outn integrator
xcmp      vdda 0 outp outn clk pd decision comparator

* Differential and common-mode output probes, measurement only
bdiff     diff    0       v = v(outp) - v(outn)
bcm       cm      0       v = (v(outp) + v(outn)) / 2

* Without its own ceiling the 1 ns print step also caps the time step. The
* 50 ns ceiling changed no figure.
.options method=gear reltol=1e-5 vntol=1u abstol=1p
.tran 1n {t0 + 9*frame} 0 50n
.save v(diff) v(cm) v(outp) v(outn) v(decision) i(vsupply)

* Phase I and phase II of frame 0
.meas tran out_start   find v(diff) at = {t0}
.meas tran out_phase1  find v(diff) at = {t0 + 4.25*tclk}
.meas tran out_phase2  find v(diff) at = {t0 + 7*tclk}
.meas tran cm_start    find v(cm)   at = {t0}
.meas tran cm_phase1   find v(cm)   at = {t0 + 4.25*tclk}
.meas tran phase1      param = 'out_phase1 - out_start'
.meas tran phase1_calc param = '4 * tclk * vdiff / (rint * cint)'
.meas tran phase1_cm   param = 'cm_phase1 - cm_start'
.meas tran dac_step    param = 'out_phase1 - out_phase2'
.meas tran dac_calc    param = '2 * idac * tclk / (2 * cint)'
.meas tran decision_1  find v(decision) at = {t0 + 4.25*tclk}

* Residue hold over four frames of equal chop state
.meas tran held_1      find v(diff) at = {t0 + frame + 3.5*tclk}
.meas tran held_5      find v(diff) at = {t0 + 5*frame + 3.5*tclk}
.meas tran loss_per_frame param = '(held_1 - held_5) / (4 * held_1)'
.meas tran loss_ppm    param = 'abs(loss_per_frame) * 1e6'

* Full swing, frame 8 should add half of what frame 7 added
.meas tran swing_7a    find v(diff) at = {t0 + 7*frame}
.meas tran swing_7b    find v(diff) at = {t0 + 7*frame + 4.25*tclk}
.meas tran swing_8a    find v(diff) at = {t0 + 8*frame}
.meas tran swing_8b    find v(diff) at = {t0 + 8*frame + 2.25*tclk}
.meas tran swing_ratio param = '2 * (swing_8b - swing_8a) / (swing_7b - swing_7a)'
.meas tran outp_max    max  v(outp) from = {t0 + 8*frame} to = {t0 + 9*frame}
.meas tran outn_min    min  v(outn) from = {t0 + 8*frame} to = {t0 + 9*frame}
.meas tran cm_swing    find v(cm)   at = {t0 + 8*frame + 2.25*tclk}
.meas tran supply_current avg i(vsupply) from = {t0 + 5.5u} to = {t0 + 36.5u}

.end
