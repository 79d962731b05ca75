Arete-Ramp DAC current noise and passive values for the model
* ---------------------------------------------------------------------------
* passives.sp  DAC and dither-leg noise, copies of R, C_int and C_f
* ---------------------------------------------------------------------------

.include benches/lib/sensor.spice

* Device sizes of the copies, as drawn in the cells
.param r_w   = 0.5u
.param r_l   = 1829.11u
.param ci_w  = 61.05u
.param ci_l  = 61.05u
.param cf_w  = 20u
.param cf_l  = 20u

* ---------------------------------------------------------------------------
* DAC with its bias, on and sourcing into outp
* ---------------------------------------------------------------------------
vdda   vdda   0  dc {vdd} ac 0
vpd    pdd    0  0
rpd    pdd    pd 100
xref   vdda   ibias pd reference
xbias  vdda 0 ibias pd ib_pre ib_int ib_dac vcm vcmi bias
rpre   vdda   ib_pre 100k
rint   vdda   ib_int 100k
vvcm   vcmd   0  {vdd/2}

* on high and dir low hold one pulse's state: source into outp, sink from outn.
* The dither legs' sign bits are low as well, and their sets are off until
* the control block turns set A on for its own noise.
von    ond    0  {vdd}
ron    ond    on 100
vdir   dird   0  0
rdir   dird   dir 100
vona   onad   0  0
rona   onad   dith_on_a 100
vonb   onbd   0  0
ronb   onbd   dith_on_b 100
vbits  bitsd  0  0
rbits  bitsd  bits 100
xdac   vdda 0 on dir dith_on_a bits bits bits dith_on_b bits bits bits pd ib_dac vcm dacp dacn
+      dac

* The outputs end on a stiff vcm through 0 V meters, as on the integrator's
* virtual ground. The CCVS reads half the differential current, noiselessly.
vmp    dacp   vcmd 0
vmn    dacn   vcmd 0
hdiff  idiff  0  vmp 0.5
hdifn  idiff2 idiff vmn -0.5
rload  idiff2 0  1g

* ---------------------------------------------------------------------------
* Copies of R, C_int and C_f
* ---------------------------------------------------------------------------
vrtest rtest  0  1
xrcopy rtest  0  0 rppd w={r_w} l={r_l} b=0 m=1
vcint  cint_n 0  dc 0 ac 1
xccopy cint_n 0  cap_cmim w={ci_w} l={ci_l} m=1
vcf    cf_n   0  dc 0 ac 1
xcfcopy cf_n  0  cap_cmim w={cf_w} l={cf_l} m=1

.csparam vhigh = {vdd}

.control
op
let dac_current = (i(vmp) - i(vmn))/2
let r_int = 1/abs(i(vrtest))
echo "dac_current = $&dac_current"
echo "r_int = $&r_int"

ac lin 1 80k 80k
let c_int = mag(i(vcint))/(2*pi*frequency)
let c_f = mag(i(vcf))/(2*pi*frequency)
echo "c_int = $&c_int"
echo "c_f = $&c_f"

* The DAC's current noise in A/rtHz, static switches (an estimate)
noise v(idiff2) vdda dec 5 1 1meg
setplot noise1
wrdata dac_noise.txt onoise_spectrum

* Set A of the dither legs alone at full weight, the main DAC dumping to vcm,
* static switches (an estimate). Set B is a copy of it.
alter von dc = 0
alter vona dc = $&vhigh
noise v(idiff2) vdda dec 5 1 1meg
setplot noise3
wrdata dither_noise.txt onoise_spectrum
.endc

.end
