* ============================================================================
* core_sw.inc : heal_sw with its fourteen drivers, enables as ports
* ============================================================================
* The same wiring as in heal_dac, for the switch and injection benches.

.subckt core_sw c1t c1b c2t c2b c3b x out vr vcm
+ rst t1v t2v t1x t2x tj b1r b2r b1v b2v b1o b2o b3o b3v vdd vss
xsw    c1t c1b c2t c2b c3b x out vr vcm
+      g_rst g_t1v gb_t1v g_t2v gb_t2v g_t1x g_t2x g_tj
+      g_b1r gb_b1r g_b2r gb_b2r g_b1v g_b2v
+      g_b1o gb_b1o g_b2o gb_b2o g_b3o gb_b3o g_b3v vdd vss  heal_sw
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
.ends core_sw
