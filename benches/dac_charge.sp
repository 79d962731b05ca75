DAC charge per pulse and per four-pulse burst
* ---------------------------------------------------------------------------
* dac_charge.sp  DAC pulse charge, burst symmetry and idle charge
* ---------------------------------------------------------------------------

.param tc    = 781.25n
.param edge  = 3n
.param frame = {8*tc}
.param fa    = {3*frame}
.param fb    = {4*frame}
.param fc    = {5*frame}
.param tpd   = {6*frame + 0.2u}

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------
vdda   vdda  0  {vdd}

* 1 uA sink in place of the bias block, off in power-down
iref   ib    0  pwl(0 1u {tpd} 1u {tpd + 20n} 0)
rref   ib    0  1g

* ---------------------------------------------------------------------------
* Summing-node stand-ins
* ---------------------------------------------------------------------------
* A bench source at VDDA/2 behind 100 ohm holds each output in place of the
* integrator's virtual ground, so its current is the DAC charge.
vsump  hp    0  {vdd/2}
rsump  hp    outp 100
vsumn  hn    0  {vdd/2}
rsumn  hn    outn 100

* vcm from the Thevenin equivalent of the bias divider
vvcm   hc    0  {vdd/2}
rvcm   hc    vcm  75k
cvcm   vcm   0    10p

* ---------------------------------------------------------------------------
* Controls
* ---------------------------------------------------------------------------
* on repeats every frame, dir every three frames: burst A (+ + + +), burst B
* (- - - -) and a filler (- + - +), so A and B both follow a + pulse and only
* B has a dir change at its first on edge. Sign + is dir low (charge into outp).
von    ond   0  pwl(0 0 {edge} 0
+                  {4.5*tc} 0 {4.5*tc+edge} {vdd} {5*tc} {vdd} {5*tc+edge} 0
+                  {5.5*tc} 0 {5.5*tc+edge} {vdd} {6*tc} {vdd} {6*tc+edge} 0
+                  {6.5*tc} 0 {6.5*tc+edge} {vdd} {7*tc} {vdd} {7*tc+edge} 0
+                  {7.5*tc} 0 {7.5*tc+edge} {vdd} {8*tc} {vdd} {8*tc+edge} 0) r={edge}
ron    ond   on   100

vdir   dird  0  pwl(0 0 {edge} 0
+                  {12.5*tc} 0     {12.5*tc+edge} {vdd}
+                  {21.5*tc} {vdd} {21.5*tc+edge} 0
+                  {22.5*tc} 0     {22.5*tc+edge} {vdd}
+                  {23.5*tc} {vdd} {23.5*tc+edge} 0
+                  {24*tc+edge} 0) r={edge}
rdir   dird  dir  100

* Power-down is asserted early in a phase I, while on is low.
vpd    pdd   0  pwl(0 0 {tpd} 0 {tpd+edge} {vdd})
rpd    pdd   pd   100

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
xdut   vdda 0 on dir pd ib vcm outp outn dac

.options method=gear reltol=1e-4
.save i(vdda) i(vsump) i(vsumn) v(xdut.dirx) v(xdut.ond)
.tran 1n {tpd + 3.2u}

* ---------------------------------------------------------------------------
* Charge into each output
* ---------------------------------------------------------------------------
.meas tran qp_one   integ i(vsump) from={fa+4.4*tc} to={fa+5.4*tc}
.meas tran qn_one   integ i(vsumn) from={fa+4.4*tc} to={fa+5.4*tc}
.meas tran qp_a     integ i(vsump) from={fa+4.4*tc} to={fb+0.4*tc}
.meas tran qn_a     integ i(vsumn) from={fa+4.4*tc} to={fb+0.4*tc}
.meas tran qp_b     integ i(vsump) from={fb+4.4*tc} to={fc+0.4*tc}
.meas tran qn_b     integ i(vsumn) from={fb+4.4*tc} to={fc+0.4*tc}
.meas tran qp_idle  integ i(vsump) from={fc+0.4*tc} to={fc+4.4*tc}
.meas tran qn_idle  integ i(vsumn) from={fc+0.4*tc} to={fc+4.4*tc}
.meas tran tdirx    when v(xdut.dirx)='vdd/2' rise=1 td={fb+4.4*tc}
.meas tran tond     when v(xdut.ond)='vdd/2'  rise=1 td={fb+4.4*tc}
.meas tran ivdd     avg   i(vdda)  from={fa} to={fc}
.meas tran ivdd_pd  avg   i(vdda)  from={tpd+1u} to={tpd+3u}

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* A pulse moves the differential charge (qp - qn)/2, in fC.
.meas tran q_pulse         param='(qp_one - qn_one)/2*1e15'
.meas tran q_burst_pos     param='(qp_a - qn_a)/2*1e15'
.meas tran q_burst_neg     param='(qp_b - qn_b)/2*1e15'
.meas tran burst_diff_pct  param='200*(abs(q_burst_pos) - abs(q_burst_neg))/(abs(q_burst_pos) + abs(q_burst_neg))'
.meas tran q_idle_outp     param='qp_idle*1e15'
.meas tran q_idle_outn     param='qn_idle*1e15'
.meas tran on_lag_ns       param='(tond - tdirx)*1e9'
.meas tran idd_ua          param='-ivdd*1e6'
.meas tran idd_pd_ua       param='-ivdd_pd*1e6'

.end
