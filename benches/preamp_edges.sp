preamp_edges
* ---------------------------------------------------------------------------
* preamp_edges.sp  input excursion at the excitation edges
* ---------------------------------------------------------------------------

.include benches/lib/sensor.spice

.param dcap       = 250
.param tclk       = 781.25n
.param tframe     = 6.25u
.param tedge      = {5.5*tclk}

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
xe        rotor     exc       excitation delay={tedge}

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
* Analysis
* ---------------------------------------------------------------------------
* Edges 1 to 4 are a falling and a rising edge with swap high, then the same
* with swap low. Edge 0 follows the first reset and is left out. in_headroom
* is the supply less the highest input, which the PMOS pair and its tail
* source need.
.options method=gear reltol=1e-4
.save v(inp) v(inn) v(xdut.tb1) v(xdut.tb2)
.tran 1n {4*tframe + tedge + 1u} 0 2n

* Window of each edge
.param w0 = -50n
.param w1 = 1u
.param te1 = {tedge + 1*tframe}
.param te2 = {tedge + 2*tframe}
.param te3 = {tedge + 3*tframe}
.param te4 = {tedge + 4*tframe}

* Inputs
.meas tran inp_min1 min v(inp) from={te1+w0} to={te1+w1}
.meas tran inn_min1 min v(inn) from={te1+w0} to={te1+w1}
.meas tran inp_max1 max v(inp) from={te1+w0} to={te1+w1}
.meas tran inn_max1 max v(inn) from={te1+w0} to={te1+w1}
.meas tran inp_min2 min v(inp) from={te2+w0} to={te2+w1}
.meas tran inn_min2 min v(inn) from={te2+w0} to={te2+w1}
.meas tran inp_max2 max v(inp) from={te2+w0} to={te2+w1}
.meas tran inn_max2 max v(inn) from={te2+w0} to={te2+w1}
.meas tran inp_min3 min v(inp) from={te3+w0} to={te3+w1}
.meas tran inn_min3 min v(inn) from={te3+w0} to={te3+w1}
.meas tran inp_max3 max v(inp) from={te3+w0} to={te3+w1}
.meas tran inn_max3 max v(inn) from={te3+w0} to={te3+w1}
.meas tran inp_min4 min v(inp) from={te4+w0} to={te4+w1}
.meas tran inn_min4 min v(inn) from={te4+w0} to={te4+w1}
.meas tran inp_max4 max v(inp) from={te4+w0} to={te4+w1}
.meas tran inn_max4 max v(inn) from={te4+w0} to={te4+w1}

* Baseline capacitor top plates
.meas tran tb1_min1 min v(xdut.tb1) from={te1+w0} to={te1+w1}
.meas tran tb2_min1 min v(xdut.tb2) from={te1+w0} to={te1+w1}
.meas tran tb1_min2 min v(xdut.tb1) from={te2+w0} to={te2+w1}
.meas tran tb2_min2 min v(xdut.tb2) from={te2+w0} to={te2+w1}
.meas tran tb1_min3 min v(xdut.tb1) from={te3+w0} to={te3+w1}
.meas tran tb2_min3 min v(xdut.tb2) from={te3+w0} to={te3+w1}
.meas tran tb1_min4 min v(xdut.tb1) from={te4+w0} to={te4+w1}
.meas tran tb2_min4 min v(xdut.tb2) from={te4+w0} to={te4+w1}

* Figures
.meas tran fall_min    param='min(min(min(inp_min1, inn_min1), inp_min3), inn_min3)'
.meas tran rise_min    param='min(min(min(inp_min2, inn_min2), inp_min4), inn_min4)'
.meas tran fall_max    param='max(max(max(inp_max1, inn_max1), inp_max3), inn_max3)'
.meas tran rise_max    param='max(max(max(inp_max2, inn_max2), inp_max4), inn_max4)'
.meas tran in_min      param='min(fall_min, rise_min)'
.meas tran in_max      param='max(fall_max, rise_max)'
.meas tran in_headroom param='vdd - in_max'
.meas tran top_min     param='min(min(min(tb1_min1, tb2_min1), min(tb1_min2, tb2_min2)), min(min(tb1_min3, tb2_min3), min(tb1_min4, tb2_min4)))'

.end
