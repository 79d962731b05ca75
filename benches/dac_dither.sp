DAC dither legs: levels, residual and strobe settling
* ---------------------------------------------------------------------------
* dac_dither.sp  DAC dither legs into the integrator
* ---------------------------------------------------------------------------

.include benches/lib/sensor.spice

.param tc    = 781.25n
.param edge  = 1.5n
.param frame = {8*tc}
.param t0    = 1u
.param f0    = {t0}
.param f1    = {t0 + frame}
.param f2    = {t0 + 2*frame}
.param f3    = {t0 + 3*frame}
.param f4    = {t0 + 4*frame}

* The model's characterisation reads the legs and one count alone, which
* frames 0 and 1 hold, so with legs_only = 1 the run stops after them.
.param legs_only = 0
.csparam legs_only_run = {legs_only}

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
xw_sump  sump      0  cparasitic c=15f
xw_sumn  sumn      0  cparasitic c=15f
xw_intp  intp      0  cparasitic c=20f
xw_intn  intn      0  cparasitic c=20f
xw_vcm   vcm       0  cparasitic c=80f
xw_ibint ib_int    0  cparasitic c=30f
xw_ibdac ib_dac    0  cparasitic c=30f
xw_on    on        0  cparasitic c=15f
xw_dir   dir       0  cparasitic c=15f
xw_dona  dith_on_a 0  cparasitic c=15f
xw_da0   dith_a0   0  cparasitic c=15f
xw_da1   dith_a1   0  cparasitic c=15f
xw_da2   dith_a2   0  cparasitic c=15f
xw_donb  dith_on_b 0  cparasitic c=15f
xw_db0   dith_b0   0  cparasitic c=15f
xw_db1   dith_b1   0  cparasitic c=15f
xw_db2   dith_b2   0  cparasitic c=15f

* ---------------------------------------------------------------------------
* Integrator in phase II with the comparator as its load
* ---------------------------------------------------------------------------
* ph1 stays low, so the resistors end on vcm and the preamplifier outputs
* are only held at their level.
vpre   pre    0  {vdd/2}
rprep  pre    inp 2k
rpren  pre    inn 2k
rph1   ph1    0  100
rchop  chop   0  100
virst  irstd  0  pwl(0 {vdd} {t0 + 2*tc} {vdd} {t0 + 2*tc + edge} 0)
rirst  irstd  irst 100

xint   vdda 0 inp inn ph1 chop irst pd ib_int vcm sump sumn intp intn integrator
xcmp   vdda 0 intp intn clk pd cmp comparator
xdac   vdda 0 on dir dith_on_a dith_a0 dith_a1 dith_a2 dith_on_b dith_b0 dith_b1 dith_b2
+      pd ib_dac vcm sump sumn dac

* ---------------------------------------------------------------------------
* DAC and dither controls
* ---------------------------------------------------------------------------
* Pulses fill the CLK-low half of a clock, and each sign line changes as
* its pulse rises, since the sequencer registers both on one edge. Bits are
* listed a2 a1 a0. A leg with its bit high moves the output down, as the
* main pulse does with dir high.
*
* Frame 0, slots 4.5 to 7.5   set A alone at 111, 011, 101, 110
* Frame 1, slots 0.5 to 3.5   set B alone at 000, 100, 010, 001
* Frame 1, slots 4.5 to 7.5   main pulses, dir 1, 0, 0, 1
* Frame 2                     the same pulses, set A at 111, 000, 000, 111
* Frame 3                     the same pulses, set B at 111, 000, 000, 111
* Frame 4                     dir 0, 1, 0, 1, set A at 000, 111, 000, 111,
*                             set B at 111, 000 in slots 5.5 and 6.5
*
* Slots 5.5 and 6.5 of frame 4 move the output by 1 + 14/6 counts. The
* comparator is clocked on the rising edges 4 to 7 of frame 4 only, to keep
* its kickback out of the charge readings.
von    ond    0  pwl(0 0
+                    {f1 + 4.5*tc} 0 {f1 + 4.5*tc + edge} {vdd} {f1 + 5.0*tc} {vdd} {f1 + 5.0*tc + edge} 0
+                    {f1 + 5.5*tc} 0 {f1 + 5.5*tc + edge} {vdd} {f1 + 6.0*tc} {vdd} {f1 + 6.0*tc + edge} 0
+                    {f1 + 6.5*tc} 0 {f1 + 6.5*tc + edge} {vdd} {f1 + 7.0*tc} {vdd} {f1 + 7.0*tc + edge} 0
+                    {f1 + 7.5*tc} 0 {f1 + 7.5*tc + edge} {vdd} {f1 + 8.0*tc} {vdd} {f1 + 8.0*tc + edge} 0
+                    {f2 + 4.5*tc} 0 {f2 + 4.5*tc + edge} {vdd} {f2 + 5.0*tc} {vdd} {f2 + 5.0*tc + edge} 0
+                    {f2 + 5.5*tc} 0 {f2 + 5.5*tc + edge} {vdd} {f2 + 6.0*tc} {vdd} {f2 + 6.0*tc + edge} 0
+                    {f2 + 6.5*tc} 0 {f2 + 6.5*tc + edge} {vdd} {f2 + 7.0*tc} {vdd} {f2 + 7.0*tc + edge} 0
+                    {f2 + 7.5*tc} 0 {f2 + 7.5*tc + edge} {vdd} {f2 + 8.0*tc} {vdd} {f2 + 8.0*tc + edge} 0
+                    {f3 + 4.5*tc} 0 {f3 + 4.5*tc + edge} {vdd} {f3 + 5.0*tc} {vdd} {f3 + 5.0*tc + edge} 0
+                    {f3 + 5.5*tc} 0 {f3 + 5.5*tc + edge} {vdd} {f3 + 6.0*tc} {vdd} {f3 + 6.0*tc + edge} 0
+                    {f3 + 6.5*tc} 0 {f3 + 6.5*tc + edge} {vdd} {f3 + 7.0*tc} {vdd} {f3 + 7.0*tc + edge} 0
+                    {f3 + 7.5*tc} 0 {f3 + 7.5*tc + edge} {vdd} {f3 + 8.0*tc} {vdd} {f3 + 8.0*tc + edge} 0
+                    {f4 + 4.5*tc} 0 {f4 + 4.5*tc + edge} {vdd} {f4 + 5.0*tc} {vdd} {f4 + 5.0*tc + edge} 0
+                    {f4 + 5.5*tc} 0 {f4 + 5.5*tc + edge} {vdd} {f4 + 6.0*tc} {vdd} {f4 + 6.0*tc + edge} 0
+                    {f4 + 6.5*tc} 0 {f4 + 6.5*tc + edge} {vdd} {f4 + 7.0*tc} {vdd} {f4 + 7.0*tc + edge} 0
+                    {f4 + 7.5*tc} 0 {f4 + 7.5*tc + edge} {vdd} {f4 + 8.0*tc} {vdd} {f4 + 8.0*tc + edge} 0)
ron    ond    on 100
vdir   dird   0  pwl(0 0
+                    {f1 + 4.5*tc} 0 {f1 + 4.5*tc + edge} {vdd}
+                    {f1 + 5.5*tc} {vdd} {f1 + 5.5*tc + edge} 0
+                    {f1 + 7.5*tc} 0 {f1 + 7.5*tc + edge} {vdd}
+                    {f2 + 5.5*tc} {vdd} {f2 + 5.5*tc + edge} 0
+                    {f2 + 7.5*tc} 0 {f2 + 7.5*tc + edge} {vdd}
+                    {f3 + 5.5*tc} {vdd} {f3 + 5.5*tc + edge} 0
+                    {f3 + 7.5*tc} 0 {f3 + 7.5*tc + edge} {vdd}
+                    {f4 + 4.5*tc} {vdd} {f4 + 4.5*tc + edge} 0
+                    {f4 + 5.5*tc} 0 {f4 + 5.5*tc + edge} {vdd}
+                    {f4 + 6.5*tc} {vdd} {f4 + 6.5*tc + edge} 0
+                    {f4 + 7.5*tc} 0 {f4 + 7.5*tc + edge} {vdd})
rdir   dird   dir 100

vona   onad   0  pwl(0 0
+                    {f0 + 4.5*tc} 0 {f0 + 4.5*tc + edge} {vdd} {f0 + 5.0*tc} {vdd} {f0 + 5.0*tc + edge} 0
+                    {f0 + 5.5*tc} 0 {f0 + 5.5*tc + edge} {vdd} {f0 + 6.0*tc} {vdd} {f0 + 6.0*tc + edge} 0
+                    {f0 + 6.5*tc} 0 {f0 + 6.5*tc + edge} {vdd} {f0 + 7.0*tc} {vdd} {f0 + 7.0*tc + edge} 0
+                    {f0 + 7.5*tc} 0 {f0 + 7.5*tc + edge} {vdd} {f0 + 8.0*tc} {vdd} {f0 + 8.0*tc + edge} 0
+                    {f2 + 4.5*tc} 0 {f2 + 4.5*tc + edge} {vdd} {f2 + 5.0*tc} {vdd} {f2 + 5.0*tc + edge} 0
+                    {f2 + 5.5*tc} 0 {f2 + 5.5*tc + edge} {vdd} {f2 + 6.0*tc} {vdd} {f2 + 6.0*tc + edge} 0
+                    {f2 + 6.5*tc} 0 {f2 + 6.5*tc + edge} {vdd} {f2 + 7.0*tc} {vdd} {f2 + 7.0*tc + edge} 0
+                    {f2 + 7.5*tc} 0 {f2 + 7.5*tc + edge} {vdd} {f2 + 8.0*tc} {vdd} {f2 + 8.0*tc + edge} 0
+                    {f4 + 4.5*tc} 0 {f4 + 4.5*tc + edge} {vdd} {f4 + 5.0*tc} {vdd} {f4 + 5.0*tc + edge} 0
+                    {f4 + 5.5*tc} 0 {f4 + 5.5*tc + edge} {vdd} {f4 + 6.0*tc} {vdd} {f4 + 6.0*tc + edge} 0
+                    {f4 + 6.5*tc} 0 {f4 + 6.5*tc + edge} {vdd} {f4 + 7.0*tc} {vdd} {f4 + 7.0*tc + edge} 0
+                    {f4 + 7.5*tc} 0 {f4 + 7.5*tc + edge} {vdd} {f4 + 8.0*tc} {vdd} {f4 + 8.0*tc + edge} 0)
rona   onad   dith_on_a 100
va0    a0d    0  pwl(0 0
+                    {f0 + 4.5*tc} 0 {f0 + 4.5*tc + edge} {vdd}
+                    {f0 + 7.5*tc} {vdd} {f0 + 7.5*tc + edge} 0
+                    {f2 + 4.5*tc} 0 {f2 + 4.5*tc + edge} {vdd}
+                    {f2 + 5.5*tc} {vdd} {f2 + 5.5*tc + edge} 0
+                    {f2 + 7.5*tc} 0 {f2 + 7.5*tc + edge} {vdd}
+                    {f4 + 4.5*tc} {vdd} {f4 + 4.5*tc + edge} 0
+                    {f4 + 5.5*tc} 0 {f4 + 5.5*tc + edge} {vdd}
+                    {f4 + 6.5*tc} {vdd} {f4 + 6.5*tc + edge} 0
+                    {f4 + 7.5*tc} 0 {f4 + 7.5*tc + edge} {vdd})
ra0    a0d    dith_a0 100
va1    a1d    0  pwl(0 0
+                    {f0 + 4.5*tc} 0 {f0 + 4.5*tc + edge} {vdd}
+                    {f0 + 6.5*tc} {vdd} {f0 + 6.5*tc + edge} 0
+                    {f0 + 7.5*tc} 0 {f0 + 7.5*tc + edge} {vdd}
+                    {f2 + 5.5*tc} {vdd} {f2 + 5.5*tc + edge} 0
+                    {f2 + 7.5*tc} 0 {f2 + 7.5*tc + edge} {vdd}
+                    {f4 + 4.5*tc} {vdd} {f4 + 4.5*tc + edge} 0
+                    {f4 + 5.5*tc} 0 {f4 + 5.5*tc + edge} {vdd}
+                    {f4 + 6.5*tc} {vdd} {f4 + 6.5*tc + edge} 0
+                    {f4 + 7.5*tc} 0 {f4 + 7.5*tc + edge} {vdd})
ra1    a1d    dith_a1 100
va2    a2d    0  pwl(0 0
+                    {f0 + 4.5*tc} 0 {f0 + 4.5*tc + edge} {vdd}
+                    {f0 + 5.5*tc} {vdd} {f0 + 5.5*tc + edge} 0
+                    {f0 + 6.5*tc} 0 {f0 + 6.5*tc + edge} {vdd}
+                    {f2 + 5.5*tc} {vdd} {f2 + 5.5*tc + edge} 0
+                    {f2 + 7.5*tc} 0 {f2 + 7.5*tc + edge} {vdd}
+                    {f4 + 4.5*tc} {vdd} {f4 + 4.5*tc + edge} 0
+                    {f4 + 5.5*tc} 0 {f4 + 5.5*tc + edge} {vdd}
+                    {f4 + 6.5*tc} {vdd} {f4 + 6.5*tc + edge} 0
+                    {f4 + 7.5*tc} 0 {f4 + 7.5*tc + edge} {vdd})
ra2    a2d    dith_a2 100

vonb   onbd   0  pwl(0 0
+                    {f1 + 0.5*tc} 0 {f1 + 0.5*tc + edge} {vdd} {f1 + 1.0*tc} {vdd} {f1 + 1.0*tc + edge} 0
+                    {f1 + 1.5*tc} 0 {f1 + 1.5*tc + edge} {vdd} {f1 + 2.0*tc} {vdd} {f1 + 2.0*tc + edge} 0
+                    {f1 + 2.5*tc} 0 {f1 + 2.5*tc + edge} {vdd} {f1 + 3.0*tc} {vdd} {f1 + 3.0*tc + edge} 0
+                    {f1 + 3.5*tc} 0 {f1 + 3.5*tc + edge} {vdd} {f1 + 4.0*tc} {vdd} {f1 + 4.0*tc + edge} 0
+                    {f3 + 4.5*tc} 0 {f3 + 4.5*tc + edge} {vdd} {f3 + 5.0*tc} {vdd} {f3 + 5.0*tc + edge} 0
+                    {f3 + 5.5*tc} 0 {f3 + 5.5*tc + edge} {vdd} {f3 + 6.0*tc} {vdd} {f3 + 6.0*tc + edge} 0
+                    {f3 + 6.5*tc} 0 {f3 + 6.5*tc + edge} {vdd} {f3 + 7.0*tc} {vdd} {f3 + 7.0*tc + edge} 0
+                    {f3 + 7.5*tc} 0 {f3 + 7.5*tc + edge} {vdd} {f3 + 8.0*tc} {vdd} {f3 + 8.0*tc + edge} 0
+                    {f4 + 5.5*tc} 0 {f4 + 5.5*tc + edge} {vdd} {f4 + 6.0*tc} {vdd} {f4 + 6.0*tc + edge} 0
+                    {f4 + 6.5*tc} 0 {f4 + 6.5*tc + edge} {vdd} {f4 + 7.0*tc} {vdd} {f4 + 7.0*tc + edge} 0)
ronb   onbd   dith_on_b 100
vb0    b0d    0  pwl(0 0
+                    {f1 + 3.5*tc} 0 {f1 + 3.5*tc + edge} {vdd}
+                    {f3 + 5.5*tc} {vdd} {f3 + 5.5*tc + edge} 0
+                    {f3 + 7.5*tc} 0 {f3 + 7.5*tc + edge} {vdd}
+                    {f4 + 6.5*tc} {vdd} {f4 + 6.5*tc + edge} 0)
rb0    b0d    dith_b0 100
vb1    b1d    0  pwl(0 0
+                    {f1 + 2.5*tc} 0 {f1 + 2.5*tc + edge} {vdd}
+                    {f1 + 3.5*tc} {vdd} {f1 + 3.5*tc + edge} 0
+                    {f3 + 4.5*tc} 0 {f3 + 4.5*tc + edge} {vdd}
+                    {f3 + 5.5*tc} {vdd} {f3 + 5.5*tc + edge} 0
+                    {f3 + 7.5*tc} 0 {f3 + 7.5*tc + edge} {vdd}
+                    {f4 + 6.5*tc} {vdd} {f4 + 6.5*tc + edge} 0)
rb1    b1d    dith_b1 100
vb2    b2d    0  pwl(0 0
+                    {f1 + 1.5*tc} 0 {f1 + 1.5*tc + edge} {vdd}
+                    {f1 + 2.5*tc} {vdd} {f1 + 2.5*tc + edge} 0
+                    {f3 + 4.5*tc} 0 {f3 + 4.5*tc + edge} {vdd}
+                    {f3 + 5.5*tc} {vdd} {f3 + 5.5*tc + edge} 0
+                    {f3 + 7.5*tc} 0 {f3 + 7.5*tc + edge} {vdd}
+                    {f4 + 6.5*tc} {vdd} {f4 + 6.5*tc + edge} 0)
rb2    b2d    dith_b2 100

vclk   clkd   0  pwl(0 0
+                    {f4 + 4*tc} 0 {f4 + 4*tc + edge} {vdd} {f4 + 4.5*tc} {vdd} {f4 + 4.5*tc + edge} 0
+                    {f4 + 5*tc} 0 {f4 + 5*tc + edge} {vdd} {f4 + 5.5*tc} {vdd} {f4 + 5.5*tc + edge} 0
+                    {f4 + 6*tc} 0 {f4 + 6*tc + edge} {vdd} {f4 + 6.5*tc} {vdd} {f4 + 6.5*tc + edge} 0
+                    {f4 + 7*tc} 0 {f4 + 7*tc + edge} {vdd} {f4 + 7.5*tc} {vdd} {f4 + 7.5*tc + edge} 0)
rclk   clkd   clk 100

* ss_cold stopped at a comparator decision with the default truncation
* tolerance, which a tolerance of 1 holds off as in the whole-circuit
* benches (Design notes, sections 5 and 9).
.options method=gear reltol=1e-4 trtol=1
.save v(intp) v(intn) v(clk) v(xcmp.strobe)

.control
set num_threads=1

* Frame times, as in the parameters above
let tc   = 781.25n
let f0   = 1u
let f1   = f0 + 8*tc
let f2   = f1 + 8*tc
let f3   = f2 + 8*tc
let f4   = f3 + 8*tc
let legs_only = legs_only_run

* A 5 ns ceiling misread the ringing at the strobe by up to 0.03 count at
* ff_hot, and 2 ns agrees with 0.5 ns within 0.001 count.
if legs_only > 0
  let t_end = f2 + 0.5*tc
  tran 1n $&t_end 0 2n
else
  tran 1n 31.9u 0 2n
end
let vd   = v(intp) - v(intn)
let half = 0.5*vecmax(v(clk))

* Settled outputs, 0.45 clock after a rising edge
let t = f0 + 4.45*tc
meas tran out_a0 find vd at=$&t
let t = f0 + 5.45*tc
meas tran out_a1 find vd at=$&t
let t = f0 + 6.45*tc
meas tran out_a2 find vd at=$&t
let t = f0 + 7.45*tc
meas tran out_a3 find vd at=$&t
let t = f1 + 0.45*tc
meas tran out_a4 find vd at=$&t
let t = f1 + 1.45*tc
meas tran out_b1 find vd at=$&t
let t = f1 + 2.45*tc
meas tran out_b2 find vd at=$&t
let t = f1 + 3.45*tc
meas tran out_b3 find vd at=$&t
let t = f1 + 4.45*tc
meas tran out_r0 find vd at=$&t
let t = f1 + 5.45*tc
meas tran out_r1 find vd at=$&t
let t = f1 + 6.45*tc
meas tran out_r2 find vd at=$&t
let t = f1 + 7.45*tc
meas tran out_r3 find vd at=$&t
let t = f2 + 0.45*tc
meas tran out_r4 find vd at=$&t
* Main pulse and set levels
let count_v    = ((out_r2 - out_r1) + (out_r3 - out_r2) - (out_r1 - out_r0) - (out_r4 - out_r3))/4
let level_a111 = out_a1 - out_a0
let level_a011 = out_a2 - out_a1
let level_a101 = out_a3 - out_a2
let level_a110 = out_a4 - out_a3
let level_b000 = out_b1 - out_a4
let level_b100 = out_b2 - out_b1
let level_b010 = out_b3 - out_b2
let level_b001 = out_r0 - out_b3

* Each leg is half the difference of two levels that differ in its bit
* alone, the weight that the model gives it.
let dither_a0_v = (level_a111 - level_a110)/2
let dither_a1_v = (level_a111 - level_a101)/2
let dither_a2_v = (level_a111 - level_a011)/2
let dither_b0_v = (level_b001 - level_b000)/2
let dither_b1_v = (level_b010 - level_b000)/2
let dither_b2_v = (level_b100 - level_b000)/2
let dither_span = 2*(abs(dither_a0_v) + abs(dither_a1_v) + abs(dither_a2_v))/count_v

* Figures
echo "count_v = $&count_v"
echo "dither_a0_v = $&dither_a0_v"
echo "dither_a1_v = $&dither_a1_v"
echo "dither_a2_v = $&dither_a2_v"
echo "dither_b0_v = $&dither_b0_v"
echo "dither_b1_v = $&dither_b1_v"
echo "dither_b2_v = $&dither_b2_v"
echo "dither_span = $&dither_span"

if legs_only = 0
  let t = f2 + 4.45*tc
  meas tran out_sa0 find vd at=$&t
  let t = f2 + 6.45*tc
  meas tran out_sa1 find vd at=$&t
  let t = f3 + 0.45*tc
  meas tran out_sa2 find vd at=$&t
  let t = f3 + 4.45*tc
  meas tran out_sb0 find vd at=$&t
  let t = f3 + 6.45*tc
  meas tran out_sb1 find vd at=$&t
  let t = f4 + 0.45*tc
  meas tran out_sb2 find vd at=$&t

  * Charge left by an injected and removed level, against the same pulses
  * without dither
  let residual_a_pos = ((out_sa1 - out_sa0) - (out_r2 - out_r0))/count_v
  let residual_a_neg = ((out_sa2 - out_sa1) - (out_r4 - out_r2))/count_v
  let residual_b_pos = ((out_sb1 - out_sb0) - (out_r2 - out_r0))/count_v
  let residual_b_neg = ((out_sb2 - out_sb1) - (out_r4 - out_r2))/count_v
  let residual = max(max(abs(residual_a_pos), abs(residual_a_neg)), max(abs(residual_b_pos), abs(residual_b_neg)))

  * Strobe settling after the two slots of 1 + 14/6 counts
  let t = f4 + 5.75*tc
  meas tran clk_down when v(clk)=$&half rise=1 from=$&t
  meas tran strobe_down when v(xcmp.strobe)=$&half rise=1 from=$&clk_down
  let t = f4 + 6.75*tc
  meas tran clk_up when v(clk)=$&half rise=1 from=$&t
  meas tran strobe_up when v(xcmp.strobe)=$&half rise=1 from=$&clk_up
  let t_down = clk_down + 0.45*tc
  let t_up   = clk_up + 0.45*tc

  * Read 2 ns before the strobe's midpoint, because the comparator's
  * kickback moves the output from the strobe's rise on, and a time given
  * through $& keeps only six digits.
  let seen_down = strobe_down - 2n
  let seen_up   = strobe_up - 2n
  meas tran out_strobe_down find vd at=$&seen_down
  meas tran out_settled_down find vd at=$&t_down
  meas tran out_strobe_up find vd at=$&seen_up
  meas tran out_settled_up find vd at=$&t_up
  let settle_down  = abs(out_settled_down - out_strobe_down)/count_v
  let settle_up    = abs(out_settled_up - out_strobe_up)/count_v
  let settle_worst = max(settle_down, settle_up)
  let strobe_ns    = max(strobe_down - clk_down, strobe_up - clk_up)*1e9
  let late         = (strobe_down gt t_down) + (strobe_up gt t_up)

  echo "residual_a_pos = $&residual_a_pos"
  echo "residual_a_neg = $&residual_a_neg"
  echo "residual_b_pos = $&residual_b_pos"
  echo "residual_b_neg = $&residual_b_neg"
  echo "residual = $&residual"
  echo "strobe_ns = $&strobe_ns"
  * A strobe after the settled reading would measure nothing, so the figure
  * is left out and its row fails.
  if late gt 0
    echo "settle_worst not measured: a strobe comes after its settled reading"
  else
    echo "settle_down = $&settle_down"
    echo "settle_up = $&settle_up"
    echo "settle_worst = $&settle_worst"
  end
end
.endc

.end
