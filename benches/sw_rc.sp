heal_sw: plate node capacitance and b?o on-resistance, C1 side against C2 side
* =============================================================================
* sw_rc.sp : core switches alone, small-signal at 1 MHz
* =============================================================================
* Instances a to d hold every switch open, as when a top plate floats:
* each g_* at 0 and each gb_* at vdd through 100 ohm, so the dummies are on.
* One plate node each takes 1 V AC on its bias, all else at AC ground: the
* imaginary part of its admittance is every capacitance on that node.
* Instances e and f close b1o and b2o at 0.58 V, their worst point; the
* real part of the admittance seen from c1b or c2b is 1/R.

* --- supplies and gates --------------------------------------------------------
vdd     vdd     0       {vdd}
vg0     g0      0       0
vg1     g1      0       {vdd}
rg0     g0      goff    100
rg1     g1      gboff   100
rgon    g1      gon     100
rgbon   g0      gbon    100

.param vb = 0.58

* --- a, b, c, d: one plate node driven, every switch open ----------------------
xa  a1t a1b a2t a2b a3b ax aout avr avcm
+   goff goff gboff goff gboff goff goff goff
+   goff gboff goff gboff goff goff
+   goff gboff goff gboff goff gboff goff vdd 0  heal_sw
va1t  a1t  0 {vcm} ac 1
va1b  a1b  0 {vr}
va2t  a2t  0 {vcm}
va2b  a2b  0 {vr}
va3b  a3b  0 {vr}
vax   ax   0 {vcm}
vaout aout 0 {vcm}
vavr  avr  0 {vr}
vavcm avcm 0 {vcm}

xb  b1t b1b b2t b2b b3b bx bout bvr bvcm
+   goff goff gboff goff gboff goff goff goff
+   goff gboff goff gboff goff goff
+   goff gboff goff gboff goff gboff goff vdd 0  heal_sw
vb1t  b1t  0 {vcm}
vb1b  b1b  0 {vr}
vb2t  b2t  0 {vcm} ac 1
vb2b  b2b  0 {vr}
vb3b  b3b  0 {vr}
vbx   bx   0 {vcm}
vbout bout 0 {vcm}
vbvr  bvr  0 {vr}
vbvcm bvcm 0 {vcm}

xc  c1t c1b c2t c2b c3b cx cout cvr cvcm
+   goff goff gboff goff gboff goff goff goff
+   goff gboff goff gboff goff goff
+   goff gboff goff gboff goff gboff goff vdd 0  heal_sw
vc1t  c1t  0 {vcm}
vc1b  c1b  0 {vr} ac 1
vc2t  c2t  0 {vcm}
vc2b  c2b  0 {vr}
vc3b  c3b  0 {vr}
vcx   cx   0 {vcm}
vcout cout 0 {vcm}
vcvr  cvr  0 {vr}
vcvcm cvcm 0 {vcm}

xd  d1t d1b d2t d2b d3b dx dout dvr dvcm
+   goff goff gboff goff gboff goff goff goff
+   goff gboff goff gboff goff goff
+   goff gboff goff gboff goff gboff goff vdd 0  heal_sw
vd1t  d1t  0 {vcm}
vd1b  d1b  0 {vr}
vd2t  d2t  0 {vcm}
vd2b  d2b  0 {vr} ac 1
vd3b  d3b  0 {vr}
vdx   dx   0 {vcm}
vdout dout 0 {vcm}
vdvr  dvr  0 {vr}
vdvcm dvcm 0 {vcm}

* --- e, f: b1o and b2o closed, bottom and out at 0.58 V ------------------------
xe  e1t e1b e2t e2b e3b ex eout evr evcm
+   goff goff gboff goff gboff goff goff goff
+   goff gboff goff gboff goff goff
+   gon gbon gon gbon goff gboff goff vdd 0  heal_sw
ve1t  e1t  0 {vcm}
ve1b  e1b  0 {vb} ac 1
ve2t  e2t  0 {vcm}
ve2b  e2b  0 {vb}
ve3b  e3b  0 {vr}
vex   ex   0 {vcm}
veout eout 0 {vb}
vevr  evr  0 {vr}
vevcm evcm 0 {vcm}

xf  f1t f1b f2t f2b f3b fx fout fvr fvcm
+   goff goff gboff goff gboff goff goff goff
+   goff gboff goff gboff goff goff
+   gon gbon gon gbon goff gboff goff vdd 0  heal_sw
vf1t  f1t  0 {vcm}
vf1b  f1b  0 {vb}
vf2t  f2t  0 {vcm}
vf2b  f2b  0 {vb} ac 1
vf3b  f3b  0 {vr}
vfx   fx   0 {vcm}
vfout fout 0 {vb}
vfvr  fvr  0 {vr}
vfvcm fvcm 0 {vcm}

.control
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let c1t_ff = imag(-i(va1t)) / w * 1e15
let c2t_ff = imag(-i(vb2t)) / w * 1e15
let c1b_ff = imag(-i(vc1b)) / w * 1e15
let c2b_ff = imag(-i(vd2b)) / w * 1e15
let top_diff_ff = c2t_ff - c1t_ff
let bot_diff_ff = c2b_ff - c1b_ff
let plate_diff_ff = max(abs(top_diff_ff), abs(bot_diff_ff))
let r_b1o_ohm = 1 / real(-i(ve1b))
let r_b2o_ohm = 1 / real(-i(vf2b))
echo "c1t_ff = $&c1t_ff"
echo "c2t_ff = $&c2t_ff"
echo "c1b_ff = $&c1b_ff"
echo "c2b_ff = $&c2b_ff"
echo "top_diff_ff = $&top_diff_ff"
echo "bot_diff_ff = $&bot_diff_ff"
echo "plate_diff_ff = $&plate_diff_ff"
echo "r_b1o_ohm = $&r_b1o_ohm"
echo "r_b2o_ohm = $&r_b2o_ohm"
.endc

.end
