* ---------------------------------------------------------------------------
* arete_ramp.spice  Arete-Ramp top level
* ---------------------------------------------------------------------------

.subckt arete_ramp vdda vddd vss ibias pd clk exc inp inn code3 code2 code1 code0 strobe valid
xcore vdda vss ibias pd exc inp inn cmp cmp_clk irst dac_dir dac_on ph1 chop swap rst
+     dith_on_a dith_a2 dith_a1 dith_a0 dith_on_b dith_b2 dith_b1 dith_b0
+     arete_ramp_core
ain   [cmp exc pd clk] [d_cmp d_exc d_pd d_clk] sequencer_in
aout  [d_donb d_db2 d_db1 d_db0 d_dona d_da2 d_da1 d_da0
+      d_cmpclk d_valid d_strobe d_code3 d_code2 d_code1 d_code0 d_irst d_dir d_on d_ph1 d_chop d_swap d_rst]
+     [dith_on_b dith_b2 dith_b1 dith_b0 dith_on_a dith_a2 dith_a1 dith_a0
+      cmp_clk valid strobe code3 code2 code1 code0 irst dac_dir dac_on ph1 chop swap rst]
+     sequencer_out
aseq  [d_cmp d_exc d_pd d_clk]
+     [d_donb d_db2 d_db1 d_db0 d_dona d_da2 d_da1 d_da0
+      d_cmpclk d_valid d_strobe d_code3 d_code2 d_code1 d_code0 d_irst d_dir d_on d_ph1 d_chop d_swap d_rst]
+     sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer.vvp"]
.ends arete_ramp

* Sequencer pins
* The bridges stand for the sequencer's own pins, and every control is
* received by the transistor inverters inside the analog blocks.
.model sequencer_in  adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n
.model sequencer_out dac_bridge out_low=0 out_high={vddd} t_rise=1.5n t_fall=1.5n

* Analog blocks and wire loads
.subckt arete_ramp_core vdda vss ibias pd exc inp inn cmp
+     cmp_clk irst dac_dir dac_on ph1 chop swap rst
+     dith_on_a dith_a2 dith_a1 dith_a0 dith_on_b dith_b2 dith_b1 dith_b0

* Analog blocks
xbias  vdda vss ibias pd ib_pre ib_int ib_dac vcm vcmi                               bias
xpre   vdda vss inp inn exc rst swap chop pd ib_pre vcm vcmi prep pren              preamp
xint   vdda vss prep pren ph1 chop irst pd ib_int vcm sump sumn intp intn            integrator
xcmp   vdda vss intp intn cmp_clk pd cmp                                                 comparator
xdac   vdda vss dac_on dac_dir dith_on_a dith_a0 dith_a1 dith_a2 dith_on_b dith_b0 dith_b1 dith_b2
+      pd ib_dac vcm sump sumn                                                         dac

* Wire loads between blocks
xw_prep    prep    vss  cparasitic c=40f
xw_pren    pren    vss  cparasitic c=40f
xw_intp    intp    vss  cparasitic c=20f
xw_intn    intn    vss  cparasitic c=20f
xw_sump    sump    vss  cparasitic c=15f
xw_sumn    sumn    vss  cparasitic c=15f
xw_vcm     vcm     vss  cparasitic c=80f
xw_pd      pd      vss  cparasitic c=60f
xw_vcmi    vcmi    vss  cparasitic c=30f
xw_ibpre   ib_pre  vss  cparasitic c=30f
xw_ibint   ib_int  vss  cparasitic c=30f
xw_ibdac   ib_dac  vss  cparasitic c=30f
xw_cmp     cmp     vss  cparasitic c=10f
xw_cmpclk  cmp_clk vss  cparasitic c=15f
xw_rst     rst     vss  cparasitic c=15f
xw_swap    swap    vss  cparasitic c=15f
xw_chop    chop    vss  cparasitic c=25f
xw_ph1     ph1     vss  cparasitic c=15f
xw_irst    irst    vss  cparasitic c=15f
xw_on      dac_on  vss  cparasitic c=15f
xw_dir     dac_dir vss  cparasitic c=15f
xw_dona    dith_on_a vss cparasitic c=15f
xw_da0     dith_a0 vss  cparasitic c=15f
xw_da1     dith_a1 vss  cparasitic c=15f
xw_da2     dith_a2 vss  cparasitic c=15f
xw_donb    dith_on_b vss cparasitic c=15f
xw_db0     dith_b0 vss  cparasitic c=15f
xw_db1     dith_b1 vss  cparasitic c=15f
xw_db2     dith_b2 vss  cparasitic c=15f

.ends arete_ramp_core
