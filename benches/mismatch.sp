HEAL conversion with C2 equal to C1 and 0.5 % below it
* ============================================================================
* mismatch.sp : the five-code conversion at two C2/C1 ratios
* ============================================================================
* 15 fF cap_cmim units across C1 and across C2 make C2 = C1 in the first
* run; the second run shrinks the one across C2 to nothing, so that
* C2 = 0.995 * C1.

.include "$ROOT/cells/heal_th.spice"
.include "$ROOT/cells/heal_dac.spice"
.include "$ROOT/benches/rig.inc"
.model seq d_cosim(simulation="ivlng" delay=0.1n
+                  sim_args=["$ROOT/build/rtl/heal_seq_cosim.vvp"])
.option method=gear reltol=1e-3 vntol=1e-6 abstol=1e-12

* --- ratio trim -----------------------------------------------------------------
.param c2_extra_w=3.16u
xc1x   xdac.c1t xdac.c1b  cap_cmim w=3.16u l=3.16u
xc2x   xdac.c2t xdac.c2b  cap_cmim w={c2_extra_w} l=3.16u

.control
set wr_singlescale
set wr_vecnames
save v(out) v(busy) v(valid) v(vdd) i(vdd) v(vr_s) i(vvr) v(vcm_s) i(vvcm)
+    v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
tran 0.5n 25.5u 0 2n uic
let vdd_v = v(vdd)
let vdd_i = i(vdd)
let vr_v = v(vr_s)
let vr_i = i(vvr)
let vcm_v = v(vcm_s)
let vcm_i = i(vvcm)
wrdata equal.txt v(out) v(busy) v(valid) vdd_v vdd_i vr_v vr_i vcm_v vcm_i
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
alterparam c2_extra_w=0.001u
reset
tran 0.5n 25.5u 0 2n uic
let vdd_v = v(vdd)
let vdd_i = i(vdd)
let vr_v = v(vr_s)
let vr_i = i(vvr)
let vcm_v = v(vcm_s)
let vcm_i = i(vvcm)
wrdata skewed.txt v(out) v(busy) v(valid) vdd_v vdd_i vr_v vr_i vcm_v vcm_i
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
.endc
.end
