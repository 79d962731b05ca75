DAC charge into the integrator, burst symmetry and settling
* ---------------------------------------------------------------------------
* dac_charge.sp  DAC bursts into the integrator, charge and settling
* ---------------------------------------------------------------------------

.include benches/lib/sensor.spice

.param tc    = 781.25n
.param edge  = 1.5n
.param frame = {8*tc}
.param t0    = 1u
.param fa    = {t0 + frame}
.param fb    = {t0 + 2*frame}
.param fc    = {t0 + 3*frame}
.param count = 0.093
.param tol   = {0.02*count}

* ---------------------------------------------------------------------------
* Supply, reference and bias as in the top level
* ---------------------------------------------------------------------------
vdda   vdda   0  {vdd}
vpd    pdd    0  0
rpd    pdd    pd 100
xref   vdda   ibias pd reference
xbias  vdda 0 ibias pd ib_pre ib_int ib_dac vcm vcmi bias

* The preamplifier's bias sink drains a resistor in place of its diode.
rpre   vdda   ib_pre 100k

* Top-level wire loads
xw_sump  sump   0  cparasitic c=15f
xw_sumn  sumn   0  cparasitic c=15f
xw_intp  intp   0  cparasitic c=20f
xw_intn  intn   0  cparasitic c=20f
xw_vcm   vcm    0  cparasitic c=80f
xw_ibint ib_int 0  cparasitic c=30f
xw_ibdac ib_dac 0  cparasitic c=30f
xw_on    on     0  cparasitic c=15f
xw_dir   dir    0  cparasitic c=15f

* ---------------------------------------------------------------------------
* Integrator in phase II with the comparator as its load
* ---------------------------------------------------------------------------
* ph1 stays low, so the resistors end on vcm and the preamplifier outputs
* are only held at their level. The comparator waits with its clock low, as
* it does between the end of a pulse and its strobe.
vpre   pre    0  {vdd/2}
rprep  pre    inp 2k
rpren  pre    inn 2k
rph1   ph1    0  100
rchop  chop   0  100
virst  irstd  0  pwl(0 {vdd} {t0 + 2*tc} {vdd} {t0 + 2*tc + edge} 0)
rirst  irstd  irst 100
rclk   clk    0  100

xint   vdda 0 inp inn ph1 chop irst pd ib_int vcm sump sumn intp intn integrator
xcmp   vdda 0 intp intn clk pd cmp comparator

* ---------------------------------------------------------------------------
* DAC, its charge read in 0 V meters at the summing nodes
* ---------------------------------------------------------------------------
xdac   vdda 0 on dir dith dith dith dith dith dith dith dith pd ib_dac vcm dacp dacn dac
vmp    dacp   sump 0
vmn    dacn   sumn 0

* Pulses from 4.5 to 5, 5.5 to 6, 6.5 to 7 and 7.5 to 8 clocks of frames 0
* to 2. dir changes on the rising edge of on, as the sequencer registers
* both on the same clock edge. Frame 0 (- - - +) leaves the residue at -2
* counts, burst A (+ + + +) follows a + pulse, and burst B (- - - -) changes
* dir at its first edge. Sign + is dir low, charge into sump.
von    ond    0  pwl(0 0
+                     {t0 + 4.5*tc} 0 {t0 + 4.5*tc + edge} {vdd} {t0 + 5.0*tc} {vdd} {t0 + 5.0*tc + edge} 0
+                     {t0 + 5.5*tc} 0 {t0 + 5.5*tc + edge} {vdd} {t0 + 6.0*tc} {vdd} {t0 + 6.0*tc + edge} 0
+                     {t0 + 6.5*tc} 0 {t0 + 6.5*tc + edge} {vdd} {t0 + 7.0*tc} {vdd} {t0 + 7.0*tc + edge} 0
+                     {t0 + 7.5*tc} 0 {t0 + 7.5*tc + edge} {vdd} {t0 + 8.0*tc} {vdd} {t0 + 8.0*tc + edge} 0
+                     {fa + 4.5*tc} 0 {fa + 4.5*tc + edge} {vdd} {fa + 5.0*tc} {vdd} {fa + 5.0*tc + edge} 0
+                     {fa + 5.5*tc} 0 {fa + 5.5*tc + edge} {vdd} {fa + 6.0*tc} {vdd} {fa + 6.0*tc + edge} 0
+                     {fa + 6.5*tc} 0 {fa + 6.5*tc + edge} {vdd} {fa + 7.0*tc} {vdd} {fa + 7.0*tc + edge} 0
+                     {fa + 7.5*tc} 0 {fa + 7.5*tc + edge} {vdd} {fa + 8.0*tc} {vdd} {fa + 8.0*tc + edge} 0
+                     {fb + 4.5*tc} 0 {fb + 4.5*tc + edge} {vdd} {fb + 5.0*tc} {vdd} {fb + 5.0*tc + edge} 0
+                     {fb + 5.5*tc} 0 {fb + 5.5*tc + edge} {vdd} {fb + 6.0*tc} {vdd} {fb + 6.0*tc + edge} 0
+                     {fb + 6.5*tc} 0 {fb + 6.5*tc + edge} {vdd} {fb + 7.0*tc} {vdd} {fb + 7.0*tc + edge} 0
+                     {fb + 7.5*tc} 0 {fb + 7.5*tc + edge} {vdd} {fb + 8.0*tc} {vdd} {fb + 8.0*tc + edge} 0)
ron    ond    on 100
vdir   dird   0  pwl(0 0
+                     {t0 + 4.5*tc} 0     {t0 + 4.5*tc + edge} {vdd}
+                     {t0 + 7.5*tc} {vdd} {t0 + 7.5*tc + edge} 0
+                     {fb + 4.5*tc} 0     {fb + 4.5*tc + edge} {vdd})
rdir   dird   dir 100

* Dither legs idle
vdith  dithd  0  0
rdith  dithd  dith 100

.options method=gear reltol=1e-4
.save v(intp) v(intn) i(vmp) i(vmn) v(xdac.dirx) v(xdac.ond)

.control
set num_threads=1
* The 5 ns ceiling keeps the 1 ns print step from capping every time step.
tran 1n 22.6u 0 5n

* Frame times, as in the parameters above
let tc    = 781.25n
let fa    = 1u + 8*tc
let fb    = fa + 8*tc
let fc    = fb + 8*tc
let count = 0.093
let tol   = 0.02*count
let vd    = v(intp) - v(intn)

* Charge into each summing node
let ta1 = fa + 4.4*tc
let ta2 = fa + 5.4*tc
let ta3 = fb + 0.4*tc
let tb1 = fb + 4.4*tc
let tb3 = fc + 0.4*tc
meas tran qp_one  integ i(vmp) from=$&ta1 to=$&ta2
meas tran qn_one  integ i(vmn) from=$&ta1 to=$&ta2
meas tran qp_a    integ i(vmp) from=$&ta1 to=$&ta3
meas tran qn_a    integ i(vmn) from=$&ta1 to=$&ta3
meas tran qp_b    integ i(vmp) from=$&tb1 to=$&tb3
meas tran qn_b    integ i(vmn) from=$&tb1 to=$&tb3
meas tran qp_idle integ i(vmp) from=$&ta3 to=$&tb1
meas tran qn_idle integ i(vmn) from=$&ta3 to=$&tb1

* Output steps and settling after the last pulse of each burst
let tfa = fa + 3.5*tc
let tfb = fb + 3.5*tc
let tfc = fc + 3.5*tc
meas tran out_before find vd at=$&tfa
meas tran out_a      find vd at=$&tfb
meas tran out_b      find vd at=$&tfc
let err_a = abs(vd - out_a)
let err_b = abs(vd - out_b)
meas tran end_a when err_a=$&tol cross=last from=$&fb to=$&tfb
meas tran end_b when err_b=$&tol cross=last from=$&fc to=$&tfc

* dir inside the DAC settles before its delayed on rises, at burst B's
* first edge where dir changes
let half = 0.5*vecmax(v(xdac.ond))
meas tran tdirx when v(xdac.dirx)=$&half cross=1 from=$&tb1
meas tran tond  when v(xdac.ond)=$&half rise=1 from=$&tb1

* Figures
let on_lag_ns      = (tond - tdirx)*1e9
let q_pulse        = (qp_one - qn_one)/2*1e15
let q_burst_pos    = (qp_a - qn_a)/2*1e15
let q_burst_neg    = -(qp_b - qn_b)/2*1e15
let burst_diff_pct = 200*(q_burst_pos - q_burst_neg)/(q_burst_pos + q_burst_neg)
let burst_mismatch_pct = abs(burst_diff_pct)
let q_idle         = (qp_idle - qn_idle)/2*1e15
let steps_pos      = (out_a - out_before)/count
let steps_neg      = (out_a - out_b)/count
let settle_pos_ns  = (end_a - fb)*1e9
let settle_neg_ns  = (end_b - fc)*1e9
let settle_ns      = max(settle_pos_ns, settle_neg_ns)
echo "q_pulse = $&q_pulse"
echo "q_burst_pos = $&q_burst_pos"
echo "q_burst_neg = $&q_burst_neg"
echo "burst_diff_pct = $&burst_diff_pct"
echo "burst_mismatch_pct = $&burst_mismatch_pct"
echo "q_idle = $&q_idle"
echo "steps_pos = $&steps_pos"
echo "steps_neg = $&steps_neg"
echo "settle_pos_ns = $&settle_pos_ns"
echo "settle_neg_ns = $&settle_neg_ns"
echo "settle_ns = $&settle_ns"
echo "on_lag_ns = $&on_lag_ns"
.endc

.end
