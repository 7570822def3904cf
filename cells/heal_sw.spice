* =============================================================================
* heal_sw.spice : DAC core switches
* =============================================================================
* C3's top is x and is wired outside this cell. Each switch takes its gate
* (g_*) and, where it has a PMOS half or a dummy, the inverted gate (gb_*)
* from its own heal_drv. Resistances below are at small Vds, ss, 1.08 V,
* -20 C. Drawn in layout/heal_sw.py, the C2 switches a mirror image of the
* C1 switches; the wiring comes from extraction.
* ng is the finger count drawn: fingers up to 10 um, the width range of the
* kit's MOS models, so that the extracted view has few devices.

.subckt heal_sw c1t c1b c2t c2b c3b x out vr vcm
+ g_rst g_t1v gb_t1v g_t2v gb_t2v g_t1x g_t2x g_tj
+ g_b1r gb_b1r g_b2r gb_b2r g_b1v g_b2v
+ g_b1o gb_b1o g_b2o gb_b2o g_b3o gb_b3o g_b3v vdd vss

* --- reset: x to out ---------------------------------------------------------
* 600 ohm at 0.3 V. One finger: when off, both its ends sit 0.25 V or more
* above its gate, and it leaks some 6 pA at ff, 105 C.
xmrst  x    g_rst  out  vss  sg13_lv_nmos w=4u    l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u

* Every off switch on a top plate leaks into the holder, whose top sits
* down to 0.05 V with 0.3 V on the far side: at ff, 105 C a 0.13 um NMOS
* passes about 0.07 fC per um of width in the 150 ns that the first holder
* floats. Longer channels leak more here (the halo raises the short
* device's threshold), so the top switches are narrow and t?x is stacked.

* --- tops to vcm, with antiphase dummies -------------------------------------
* 1.8 kohm at 0.3 V, reset in 7 tau within 38 ns. The dummy is half the
* switch with both ends on the plate, so it takes back the half of the
* channel that the switch leaves on the floating top when it opens. gb
* trails g, so the dummy turns on only once the switch is off.
xmt1v  c1t  g_t1v  vcm  vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1  as=0.51p  ad=0.51p  ps=3.68u   pd=3.68u
xmd1v  c1t  gb_t1v c1t  vss  sg13_lv_nmos w=0.75u l=0.13u ng=1  as=0.255p ad=0.255p ps=2.18u   pd=2.18u
xmt2v  c2t  g_t2v  vcm  vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1  as=0.51p  ad=0.51p  ps=3.68u   pd=3.68u
xmd2v  c2t  gb_t2v c2t  vss  sg13_lv_nmos w=0.75u l=0.13u ng=1  as=0.255p ad=0.255p ps=2.18u   pd=2.18u

* --- tops to x ---------------------------------------------------------------
* Two 4 um devices in series, 1.2 kohm at 0.3 V: the transfer still
* settles in 10 tau within 40 ns at ss, and the stack cuts the leak of the
* largest switch on the plate by 2.7. Each close and open leaves charge on
* x, the same in every slot. Two 2 um fingers each: one 4 um finger leaks a
* fifth more (its threshold is lower).
xmt1x  x    g_t1x  m1x  vss  sg13_lv_nmos w=4u    l=0.13u ng=2  as=1.36p  ad=0.76p  ps=9.36u   pd=4.76u
xmt1y  m1x  g_t1x  c1t  vss  sg13_lv_nmos w=4u    l=0.13u ng=2  as=1.36p  ad=0.76p  ps=9.36u   pd=4.76u
xmt2x  x    g_t2x  m2x  vss  sg13_lv_nmos w=4u    l=0.13u ng=2  as=1.36p  ad=0.76p  ps=9.36u   pd=4.76u
xmt2y  m2x  g_t2x  c2t  vss  sg13_lv_nmos w=4u    l=0.13u ng=2  as=1.36p  ad=0.76p  ps=9.36u   pd=4.76u

* --- join: C1 top to C2 top --------------------------------------------------
* 2.7 kohm at 0.3 V, share tau 4.7 ns at ss: 10 tau in its 50 ns quarter,
* and what is left cancels between the passes to first order. 1 um, not
* 1.5: it is a third of the holder's leak at ff, 105 C (0.31 to 0.28 fC).
* One finger, so both plates see the same junction.
xmtj   c1t  g_tj   c2t  vss  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

* --- bottoms to vr -----------------------------------------------------------
* 800 ohm at 0.8 V
xnb1r  c1b  g_b1r  vr   vss  sg13_lv_nmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
xpb1r  c1b  gb_b1r vr   vdd  sg13_lv_pmos w=8u    l=0.13u ng=1  as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u
xnb2r  c2b  g_b2r  vr   vss  sg13_lv_nmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
xpb2r  c2b  gb_b2r vr   vdd  sg13_lv_pmos w=8u    l=0.13u ng=1  as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u

* --- bottoms to vcm ----------------------------------------------------------
* 87 ohm at 0.3 V, in series with t?x during a transfer
xmb1v  c1b  g_b1v  vcm  vss  sg13_lv_nmos w=24u   l=0.13u ng=3  as=5.76p  ad=5.76p  ps=33.44u  pd=33.44u
xmb2v  c2b  g_b2v  vcm  vss  sg13_lv_nmos w=24u   l=0.13u ng=3  as=5.76p  ad=5.76p  ps=33.44u  pd=33.44u
* 300 ohm at 0.3 V
xmb3v  c3b  g_b3v  vcm  vss  sg13_lv_nmos w=8u    l=0.13u ng=2  as=2.72p  ad=1.52p  ps=17.36u  pd=8.76u

* --- bottoms to out ----------------------------------------------------------
* Sized at their worst point near 0.58 V: 770 ohm for C1 and C2, 450 ohm
* for C3 (530 and 300 ohm at 0.54 V). Wide fingers matter at ss because
* a narrow NMOS has a higher threshold.
xnb1o  c1b  g_b1o  out  vss  sg13_lv_nmos w=72u   l=0.13u ng=8  as=16.38p ad=13.68p ps=93.64u  pd=75.04u
xpb1o  c1b  gb_b1o out  vdd  sg13_lv_pmos w=72u   l=0.13u ng=8  as=16.38p ad=13.68p ps=93.64u  pd=75.04u
xnb2o  c2b  g_b2o  out  vss  sg13_lv_nmos w=72u   l=0.13u ng=8  as=16.38p ad=13.68p ps=93.64u  pd=75.04u
xpb2o  c2b  gb_b2o out  vdd  sg13_lv_pmos w=72u   l=0.13u ng=8  as=16.38p ad=13.68p ps=93.64u  pd=75.04u
xnb3o  c3b  g_b3o  out  vss  sg13_lv_nmos w=120u  l=0.13u ng=12 as=25.8p  ad=22.8p  ps=145.16u pd=124.56u
xpb3o  c3b  gb_b3o out  vdd  sg13_lv_pmos w=120u  l=0.13u ng=12 as=25.8p  ad=22.8p  ps=145.16u pd=124.56u

.ends heal_sw
