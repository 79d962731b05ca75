DAC current settling after power-down release
* ---------------------------------------------------------------------------
* dac_settle.sp  DAC source and sink currents after power-down release
* ---------------------------------------------------------------------------

.include benches/lib/sensor.spice

.param tpd  = 1u
.param edge = 5n

* ---------------------------------------------------------------------------
* Supply, reference and bias as in the top level
* ---------------------------------------------------------------------------
vdda   vdda   0  {vdd}
vpd    pdd    0  pwl(0 {vdd} {tpd} {vdd} {tpd + edge} 0)
rpd    pdd    pd 100
xref   vdda   ibias pd reference
xbias  vdda 0 ibias pd ib_pre ib_int ib_dac vcm vcmi bias

* The other blocks' bias sinks drain resistors in place of their diodes.
rpre   vdda   ib_pre 100k
rint   vdda   ib_int 100k

xw_vcm   vcm    0  cparasitic c=80f
xw_ibdac ib_dac 0  cparasitic c=30f

* ---------------------------------------------------------------------------
* DAC held on, its outputs at the summing-node level
* ---------------------------------------------------------------------------
* on stays high and dir low, so the source feeds outp and the sink drains
* outn, each read in the bench source that holds the output. The dither
* legs stay idle.
ron    on     vdda 100
rdir   dir    0    100
rdith  dith   0    100
xdac   vdda 0 on dir dith dith dith dith dith dith dith dith pd ib_dac vcm outp outn dac
vsrc   outp   0  {vdd/2}
vsnk   outn   0  {vdd/2}

.options method=gear reltol=1e-4
.save i(vsrc) i(vsnk) i(vdda)

.control
set num_threads=1
tran 10n 41u

* Final values and the last crossing of a 1 % band
let tpd   = 1u
let last  = length(time) - 1
let isrc  = i(vsrc)
let isnk  = -i(vsnk)
let esrc  = abs(isrc/isrc[last] - 1)
let esnk  = abs(isnk/isnk[last] - 1)
meas tran tsrc when esrc=0.01 cross=last
meas tran tsnk when esnk=0.01 cross=last

* Figures
let dac_settle_src = (tsrc - tpd)*1e6
let dac_settle_snk = (tsnk - tpd)*1e6
let dac_settle     = max(dac_settle_src, dac_settle_snk)
let isrc_ua        = isrc[last]*1e6
let isnk_ua        = isnk[last]*1e6
echo "dac_settle = $&dac_settle"
echo "dac_settle_src = $&dac_settle_src"
echo "dac_settle_snk = $&dac_settle_snk"
echo "isrc_ua = $&isrc_ua"
echo "isnk_ua = $&isnk_ua"
.endc

.end
