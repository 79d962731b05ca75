Bias currents and common-mode levels after power-down release
* ---------------------------------------------------------------------------
* bias_wakeup.sp  bias settling after power-down release
* ---------------------------------------------------------------------------

.include benches/lib/sensor.spice

.param tpd  = 2u
.param edge = 5n

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------
* The bias and its reference run from vdda, every load from vload, so the
* bias current is read apart from the currents it sinks.
vdda   vdda   0  {vdd}
vload  vload  0  {vdd}
xr     vdda   ibias pd reference

vpd    pdd    0  pwl(0 {vdd} {tpd} {vdd} {tpd+edge} 0)
rpd    pdd    pd 100

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
xdut   vdda 0 ibias pd ib_pre ib_int ib_dac vcm vcmi bias

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
* Each sink current is read in a 0 V meter between the pin and its load.
vmpre  lpre   ib_pre 0
vmint  lint   ib_int 0
vmdac  ldac   ib_dac 0

* Every consumer is its own cell with static controls: preamp and integrator
* held in reset, dac idle, comparator clock low. vcm and vcmi are read against
* their divider ratios of vdda (0.5 and 0.3) under these loads.
xs     pinp pinn rotor sensor dcap=0
rrotor rotor  0  1k
rexc   exc    0  1k
rrst   rst    vload 100
rswap  swap   0  100
rchop  chop   0  100
xpre   vload 0 pinp pinn exc rst swap chop pd lpre vcm vcmi pout pout_n preamp

rph1   ph1    vload 100
rirst  irst   vload 100
xint   vload 0 pout pout_n ph1 chop irst pd lint vcm sump sumn iout iout_n integrator

rdon   dacon  0  100
rddir  dacdir 0  100
rdith  dacdith 0 100
xdac   vload 0 dacon dacdir dacdith dacdith dacdith dacdith dacdith dacdith dacdith dacdith
+      pd ldac vcm sump sumn dac

rclk   clk    0  100
xcmp   vload 0 iout iout_n clk pd q comparator

* Top-level wire loads
xw_vcm    vcm    0  cparasitic c=80f
xw_vcmi   vcmi   0  cparasitic c=30f
xw_ibpre  ib_pre 0  cparasitic c=30f
xw_ibint  ib_int 0  cparasitic c=30f
xw_ibdac  ib_dac 0  cparasitic c=30f

.options method=gear reltol=1e-4
.save i(vmpre) i(vmint) i(vmdac) i(vdda) v(vdda) v(vcm) v(vcmi)

.control
* PD falls at 2 us
tran 2n 32u

* final values and 1 % settling
let last = length(time) - 1
let tpd  = 2u
let ipre = i(vmpre)
let iint = i(vmint)
let idac = i(vmdac)
let epre = abs(ipre/ipre[last] - 1)
let eint = abs(iint/iint[last] - 1)
let edac = abs(idac/idac[last] - 1)
let ecm  = abs(v(vcm)/v(vcm)[last] - 1)
let ecmi = abs(v(vcmi)/v(vcmi)[last] - 1)
meas tran tpre  when epre=0.01 cross=last
meas tran tint  when eint=0.01 cross=last
meas tran tdac  when edac=0.01 cross=last
meas tran tcm   when ecm=0.01 cross=last
meas tran tcmi  when ecmi=0.01 cross=last
meas tran ivdd_pd avg i(vdda) from=0.5u to=1.5u
meas tran ivdd    avg i(vdda) from=30u to=32u

* figures
let settle      = (max(max(tpre, tint), tdac) - tpd)*1e6
let settle_pre  = (tpre - tpd)*1e6
let settle_int  = (tint - tpd)*1e6
let settle_dac  = (tdac - tpd)*1e6
let vcm_settle  = (tcm - tpd)*1e6
let vcmi_settle = (tcmi - tpd)*1e6
let ib_pre_ua   = ipre[last]*1e6
let ib_int_ua   = iint[last]*1e6
let ib_dac_ua   = idac[last]*1e6
let vcm_v       = v(vcm)[last]
let vcmi_v      = v(vcmi)[last]
let vcm_error   = abs(vcm_v - 0.5*v(vdda)[last])*1e3
let vcmi_error  = abs(vcmi_v - 0.3*v(vdda)[last])*1e3
let idd_ua      = -ivdd*1e6
let idd_pd_ua   = -ivdd_pd*1e6
echo "settle = $&settle"
echo "settle_pre = $&settle_pre"
echo "settle_int = $&settle_int"
echo "settle_dac = $&settle_dac"
echo "vcm_settle = $&vcm_settle"
echo "vcmi_settle = $&vcmi_settle"
echo "ib_pre_ua = $&ib_pre_ua"
echo "ib_int_ua = $&ib_int_ua"
echo "ib_dac_ua = $&ib_dac_ua"
echo "vcm_v = $&vcm_v"
echo "vcmi_v = $&vcmi_v"
echo "vcm_error = $&vcm_error"
echo "vcmi_error = $&vcmi_error"
echo "idd_ua = $&idd_ua"
echo "idd_pd_ua = $&idd_pd_ua"
.endc

.end
