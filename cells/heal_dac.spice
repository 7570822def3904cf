* ============================================================================
* heal_dac.spice : HEAL analog top, core and track-and-hold
* ============================================================================
* C3's top plate is wired to X: only its bottom plate is switched (to OUT1
* during the passes, to Vcm in O2).

.subckt heal_dac out vr vcm vcmh ib1 ib2
+ rst t1v t2v t1x t2x tj b1r b2r b1v b2v b1o b2o b3o b3v
+ hav hax hai hao hbv hbx hbi hbo hr cs cx wi
+ vdd vss

* --- DAC core -----------------------------------------------------------------
* OTA1's chopper follows cs and cx of the sequencer.
xota1  vcm x vcm x out1 ib1 g_cs gb_cs g_cx gb_cx vdd vss  heal_ota
xcaps  c1t c1b c2t c2b x c3b vss  heal_caps
xsw    c1t c1b c2t c2b c3b x out1 vr vcm
+      g_rst g_t1v gb_t1v g_t2v gb_t2v g_t1x g_t2x g_tj
+      g_b1r gb_b1r g_b2r gb_b2r g_b1v g_b2v
+      g_b1o gb_b1o g_b2o gb_b2o g_b3o gb_b3o g_b3v vdd vss  heal_sw

* --- switch drivers ----------------------------------------------------------
xdrst   rst  g_rst  gb_rst  vdd vss  heal_drv
xdt1v   t1v  g_t1v  gb_t1v  vdd vss  heal_drv
xdt2v   t2v  g_t2v  gb_t2v  vdd vss  heal_drv
xdt1x   t1x  g_t1x  gb_t1x  vdd vss  heal_drv
xdt2x   t2x  g_t2x  gb_t2x  vdd vss  heal_drv
xdtj    tj   g_tj   gb_tj   vdd vss  heal_drv
xdb1r   b1r  g_b1r  gb_b1r  vdd vss  heal_drv
xdb2r   b2r  g_b2r  gb_b2r  vdd vss  heal_drv
xdb1v   b1v  g_b1v  gb_b1v  vdd vss  heal_drv
xdb2v   b2v  g_b2v  gb_b2v  vdd vss  heal_drv
xdb1o   b1o  g_b1o  gb_b1o  vdd vss  heal_drv
xdb2o   b2o  g_b2o  gb_b2o  vdd vss  heal_drv
xdb3o   b3o  g_b3o  gb_b3o  vdd vss  heal_drv
xdb3v   b3v  g_b3v  gb_b3v  vdd vss  heal_drv
xdcs    cs   g_cs   gb_cs   vdd vss  heal_drv
xdcx    cx   g_cx   gb_cx   vdd vss  heal_drv

* --- track-and-hold -----------------------------------------------------------
xth    out1 out vcm vcmh ib2 hav hax hai hao hbv hbx hbi hbo hr wi vdd vss  heal_th

* --- estimated wiring between blocks -------------------------------------------
cwout1 out1 vss  40f
cwx    x    vss  15f

.ends heal_dac
