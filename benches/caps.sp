heal_caps: C1, C2, C3 and top-plate parasitics at 1 MHz
* =============================================================================
* caps.sp : capacitor trio, extracted, small-signal charge measurement
* =============================================================================
* Every top plate sits at vcm on a source, as on OTA1's virtual ground.
* Instances a, b, c drive one bottom plate with 1 V AC each: the current in
* that capacitor's top source is j w C, top-to-bottom only, so wiring to
* ground does not count.  Instances d and e drive the c1t or c2t plate with
* the rest held: their current adds every other load on that top plate.

* --- a, b, c: C1, C2, C3 ------------------------------------------------------
xa    a1t a1b a2t a2b a3t a3b 0  heal_caps
va1t  a1t 0  {vcm}
va1b  a1b 0  {vcm} ac 1
va2t  a2t 0  {vcm}
va2b  a2b 0  {vcm}
va3t  a3t 0  {vcm}
va3b  a3b 0  {vcm}

xb    b1t b1b b2t b2b b3t b3b 0  heal_caps
vb1t  b1t 0  {vcm}
vb1b  b1b 0  {vcm}
vb2t  b2t 0  {vcm}
vb2b  b2b 0  {vcm} ac 1
vb3t  b3t 0  {vcm}
vb3b  b3b 0  {vcm}

xc    c1t c1b c2t c2b c3t c3b 0  heal_caps
vc1t  c1t 0  {vcm}
vc1b  c1b 0  {vcm}
vc2t  c2t 0  {vcm}
vc2b  c2b 0  {vcm}
vc3t  c3t 0  {vcm}
vc3b  c3b 0  {vcm} ac 1

* --- d, e: everything on the c1t and c2t plates -------------------------------
xd    d1t d1b d2t d2b d3t d3b 0  heal_caps
vd1t  d1t 0  {vcm} ac 1
vd1b  d1b 0  {vcm}
vd2t  d2t 0  {vcm}
vd2b  d2b 0  {vcm}
vd3t  d3t 0  {vcm}
vd3b  d3b 0  {vcm}

xe    e1t e1b e2t e2b e3t e3b 0  heal_caps
ve1t  e1t 0  {vcm}
ve1b  e1b 0  {vcm}
ve2t  e2t 0  {vcm} ac 1
ve2b  e2b 0  {vcm}
ve3t  e3t 0  {vcm}
ve3b  e3b 0  {vcm}

.control
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let c1_pf = mag(i(va1t)) / w * 1e12
let c2_pf = mag(i(vb2t)) / w * 1e12
let c3_pf = mag(i(vc3t)) / w * 1e12
let ratio_c2_c1_err_pct = (c2_pf / c1_pf - 1) * 100
let ratio_c3_c12_err_pct = (c3_pf / (c1_pf + c2_pf) - 1) * 100
let c1t_load_ff = mag(i(vd1t)) / w * 1e15 - c1_pf * 1e3
let c2t_load_ff = mag(i(ve2t)) / w * 1e15 - c2_pf * 1e3
let top_load_diff_ff = c2t_load_ff - c1t_load_ff
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "c3_pf = $&c3_pf"
echo "ratio_c2_c1_err_pct = $&ratio_c2_c1_err_pct"
echo "ratio_c3_c12_err_pct = $&ratio_c3_c12_err_pct"
echo "c1t_load_ff = $&c1t_load_ff"
echo "c2t_load_ff = $&c2t_load_ff"
echo "top_load_diff_ff = $&top_load_diff_ff"
.endc

.end
