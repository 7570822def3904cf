* ============================================================================
* heal_dac.spice : HEAL analog top, core and track-and-hold
* ============================================================================
* C3's top plate is wired to X: only its bottom plate is switched (to OUT1
* during the passes, to Vcm in O2).

.subckt heal_dac out vr vcm ib1 ib2
+ rst t1v t2v t1x t2x tj b1r b2r b1v b2v b1o b2o b3o b3v
+ hav hax hai hao hbv hbx hbi hbo
+ vdd vss

* --- DAC core -----------------------------------------------------------------
xota1  vcm x out1 ib1 vdd vss  heal_ota
xcaps  c1t c1b c2t c2b x c3b vss  heal_caps
xsw    c1t c1b c2t c2b c3b x out1 vr vcm
+      rst t1v t2v t1x t2x tj b1r b2r b1v b2v b1o b2o b3o b3v
+      vdd vss  heal_sw

* --- track-and-hold -----------------------------------------------------------
xth    out1 out vcm ib2 hav hax hai hao hbv hbx hbi hbo vdd vss  heal_th

* --- estimated wiring between blocks -------------------------------------------
cwout1 out1 vss  40f
cwx    x    vss  15f

.ends heal_dac
