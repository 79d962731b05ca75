Arete-Ramp analog core over three frames
* ---------------------------------------------------------------------------
* frames.sp  Analog core over frames with fixed DAC decisions
* ---------------------------------------------------------------------------

.include benches/lib/sensor.spice
.include spice/arete_ramp.spice

.param tc    = 781.25n
.param edge  = 2n
.param frame = {8*tc}
.param t0    = 1u
.param f1    = {t0 + frame}
.param f2    = {t0 + 2*frame}
* The run ends after the first strobe of frame 2, which reads its phase I.
.param tstop = {f2 + 4.45*tc}
.param fdcap = 250

* Decision levels
* dir high removes positive residue, as the comparator's output does. The
* pattern per frame is remove, add, remove, remove for a positive fdcap and
* the mirror for a negative one, so the residue stays within two counts.
.param rem   = {fdcap >= 0 ? vdd : 0}
.param add   = {vdd - rem}

* ---------------------------------------------------------------------------
* Supply, reference, sensor
* ---------------------------------------------------------------------------
vdda   vdda   0  {vdd}
vpd    pdd    0  0
* pd is driven through 100 ohm, because through 1 kohm the ss_cold run
* stopped at a comparator strobe with trouble at node pd once the DAC legs
* were added (Design notes, section 12).
rpd    pdd    pd 100
xref   vdda   ibias pd reference

* The first excitation edge rises at 5.5 clocks of frame 0.
xexc   rotor  exc excitation delay={t0 + 5.5*tc - 2.5n}
xsen   inp    inn rotor sensor dcap={fdcap}

* ---------------------------------------------------------------------------
* Controls as the sequencer drives them, through 100 ohm with 2 ns edges
* ---------------------------------------------------------------------------
* Frame 0 holds the integrator in reset and has no DAC pulse. The
* preamplifier is reset until 5 clocks into frame 0, then from 4.5 to 5
* clocks of each frame.
vrst   rstd   0  pwl(0 {vdd} {t0 + 5*tc} {vdd} {t0 + 5*tc + edge} 0
+                    {f1 + 4.5*tc} 0 {f1 + 4.5*tc + edge} {vdd} {f1 + 5*tc} {vdd} {f1 + 5*tc + edge} 0
+                    {f2 + 4.5*tc} 0 {f2 + 4.5*tc + edge} {vdd} {f2 + 5*tc} {vdd} {f2 + 5*tc + edge} 0)
rrst   rstd   rst 100
virst  irstd  0  pwl(0 {vdd} {f1} {vdd} {f1 + edge} 0)
rirst  irstd  irst 100
vph1   ph1d   0  pwl(0 0
+                    {t0} 0 {t0 + edge} {vdd} {t0 + 4*tc} {vdd} {t0 + 4*tc + edge} 0
+                    {f1} 0 {f1 + edge} {vdd} {f1 + 4*tc} {vdd} {f1 + 4*tc + edge} 0
+                    {f2} 0 {f2 + edge} {vdd} {f2 + 4*tc} {vdd} {f2 + 4*tc + edge} 0)
rph1   ph1d   ph1 100
vchop  chopd  0  pulse(0 {vdd} {t0 + 7.5*tc} {edge} {edge} {frame - edge} {2*frame})
rchop  chopd  chop 100
vswap  swapd  0  pulse(0 {vdd} {f1 + 4.5*tc} {edge} {edge} {2*frame - edge} {4*frame})
rswap  swapd  swap 100

* Comparator clock on the rising edges 4 to 7 of each frame
vcclk  cclkd  0  pwl(0 0
+                    {t0 + 4*tc} 0 {t0 + 4*tc + edge} {vdd} {t0 + 4.5*tc} {vdd} {t0 + 4.5*tc + edge} 0
+                    {t0 + 5*tc} 0 {t0 + 5*tc + edge} {vdd} {t0 + 5.5*tc} {vdd} {t0 + 5.5*tc + edge} 0
+                    {t0 + 6*tc} 0 {t0 + 6*tc + edge} {vdd} {t0 + 6.5*tc} {vdd} {t0 + 6.5*tc + edge} 0
+                    {t0 + 7*tc} 0 {t0 + 7*tc + edge} {vdd} {t0 + 7.5*tc} {vdd} {t0 + 7.5*tc + edge} 0
+                    {f1 + 4*tc} 0 {f1 + 4*tc + edge} {vdd} {f1 + 4.5*tc} {vdd} {f1 + 4.5*tc + edge} 0
+                    {f1 + 5*tc} 0 {f1 + 5*tc + edge} {vdd} {f1 + 5.5*tc} {vdd} {f1 + 5.5*tc + edge} 0
+                    {f1 + 6*tc} 0 {f1 + 6*tc + edge} {vdd} {f1 + 6.5*tc} {vdd} {f1 + 6.5*tc + edge} 0
+                    {f1 + 7*tc} 0 {f1 + 7*tc + edge} {vdd} {f1 + 7.5*tc} {vdd} {f1 + 7.5*tc + edge} 0
+                    {f2 + 4*tc} 0 {f2 + 4*tc + edge} {vdd} {f2 + 4.5*tc} {vdd} {f2 + 4.5*tc + edge} 0
+                    {f2 + 5*tc} 0 {f2 + 5*tc + edge} {vdd} {f2 + 5.5*tc} {vdd} {f2 + 5.5*tc + edge} 0
+                    {f2 + 6*tc} 0 {f2 + 6*tc + edge} {vdd} {f2 + 6.5*tc} {vdd} {f2 + 6.5*tc + edge} 0
+                    {f2 + 7*tc} 0 {f2 + 7*tc + edge} {vdd} {f2 + 7.5*tc} {vdd} {f2 + 7.5*tc + edge} 0)
rcclk  cclkd  cmp_clk 100

* DAC pulses from 4.5 to 5, 5.5 to 6, 6.5 to 7 and 7.5 to 8 clocks of frames
* 1 and 2, dir changing with on as the sequencer registers both together
von    ond    0  pwl(0 0
+                    {f1 + 4.5*tc} 0 {f1 + 4.5*tc + edge} {vdd} {f1 + 5*tc} {vdd} {f1 + 5*tc + edge} 0
+                    {f1 + 5.5*tc} 0 {f1 + 5.5*tc + edge} {vdd} {f1 + 6*tc} {vdd} {f1 + 6*tc + edge} 0
+                    {f1 + 6.5*tc} 0 {f1 + 6.5*tc + edge} {vdd} {f1 + 7*tc} {vdd} {f1 + 7*tc + edge} 0
+                    {f1 + 7.5*tc} 0 {f1 + 7.5*tc + edge} {vdd} {f2} {vdd} {f2 + edge} 0
+                    {f2 + 4.5*tc} 0 {f2 + 4.5*tc + edge} {vdd} {f2 + 5*tc} {vdd} {f2 + 5*tc + edge} 0
+                    {f2 + 5.5*tc} 0 {f2 + 5.5*tc + edge} {vdd} {f2 + 6*tc} {vdd} {f2 + 6*tc + edge} 0
+                    {f2 + 6.5*tc} 0 {f2 + 6.5*tc + edge} {vdd} {f2 + 7*tc} {vdd} {f2 + 7*tc + edge} 0
+                    {f2 + 7.5*tc} 0 {f2 + 7.5*tc + edge} {vdd} {tstop} {vdd})
ron    ond    dac_on 100
vdir   dird   0  pwl(0 0
+                    {f1 + 4.5*tc} 0     {f1 + 4.5*tc + edge} {rem}
+                    {f1 + 5.5*tc} {rem} {f1 + 5.5*tc + edge} {add}
+                    {f1 + 6.5*tc} {add} {f1 + 6.5*tc + edge} {rem}
+                    {f2 + 5.5*tc} {rem} {f2 + 5.5*tc + edge} {add}
+                    {f2 + 6.5*tc} {add} {f2 + 6.5*tc + edge} {rem})
rdir   dird   dac_dir 100

* ---------------------------------------------------------------------------
* Analog core of the macro
* ---------------------------------------------------------------------------
* The dither legs stay off, since the legs are measured on their own.
xdut   vdda 0 ibias pd exc inp inn cmp cmp_clk irst dac_dir dac_on ph1 chop swap rst
+      0 0 0 0 0 0 0 0
+      arete_ramp_core
ccmp   cmp    0  20f

* At reltol 1e-4, 7e-5 and 5e-5 this bench stopped on a time step too small
* at a comparator decision at some corner and sign, so it runs at 3e-5.
.options method=gear reltol=3e-5 rshunt=1e12
.save v(xdut.intp) v(xdut.intn) v(xdut.xcmp.strobe) v(irst)
.tran 50n {tstop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata frames.txt v(xdut.intp) v(xdut.intn) v(xdut.xcmp.strobe) v(irst)
.endc

.end
