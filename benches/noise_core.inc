* ============================================================================
* noise_core.inc : core and hold stage for the model's .noise decks
* ============================================================================
* The including deck gives the enables of one state (ve_* sources), the
* inductors that hold the plates floating in that state, and its .noise.
* The hold stage's inner nodes are reached by their names in heal_th
* (xth.x2 and so on); model/noise.py checks that heal_th has each of them.

.include "$ROOT/benches/core_sw.inc"
.include "$ROOT/cells/heal_th.spice"

* --- supplies and bench feeds -----------------------------------------------
vdd    vdd   0     {vdd}
vvss   vss   0     0
vcms   vcms  0     dc {vcm} ac 1
rcm    vcms  vcm   100
vcmhs  vcmhs 0     {vcm}
rcmh   vcmhs vcmh  100
vrs    vrs   0     {vr}
rr     vrs   vr    100
ib1    ib1   0     10u
cib1   ib1   0     1p
ib2    ib2   0     10u
cib2   ib2   0     1p

* --- core and hold stage, as in heal_dac ------------------------------------
xota1  vcm   x     vcm  x     out1  ib1  vdd vss vss vdd  vdd vss  heal_ota
xcaps  c1t c1b c2t c2b x c3b vss  heal_caps
xsw    c1t c1b c2t c2b c3b x out1 vr vcm
+      e_rst e_t1v e_t2v e_t1x e_t2x e_tj e_b1r e_b2r e_b1v e_b2v e_b1o e_b2o
+      e_b3o e_b3v vdd vss  core_sw
xth    out1 out vcm vcmh ib2
+      e_hav e_hax e_hai e_hao e_hbv e_hbx e_hbi e_hbo e_hr e_wi vdd vss heal_th
cwout1 out1  vss   40f
cwx    x     vss   15f
cload  out   0     150f

* --- DC paths (bench) -------------------------------------------------------
* Ideal 1 TH inductors: shorts for the operating point, open from 1 Hz on,
* and silent. A 1 Gohm resistor from X dropped the 0.4 nA leak of X at
* ff, 105 C into a 0.4 V error of OUT1. X and X2 are the OTAs' summing
* nodes; the including deck's inductors hold plates that float in its state.
lx     x     lvx   1e12
vlvx   out1  lvx   0.25
lx2    xth.x2 lvx2 1e12
vlvx2  out   lvx2  0.25
