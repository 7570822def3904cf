HEAL first result after a full-scale step, whole circuit
* ============================================================================
* step.sp : 992 after 0, after 1023 and its refresh, at 200 kS/s
* ============================================================================
* Codes as listed in codes_step.inc. The table also keeps the hold
* stage's X2, tops and OTA2 output, where a step's memory is made.
* heal_seq runs in Icarus through d_cosim; its enables reach the switch
* drivers through bridges with 0.2 ns edges.

.include "$ROOT/cells/heal_th.spice"
.include "$ROOT/cells/heal_dac.spice"
.include "$ROOT/benches/rig.inc"
.include "$ROOT/benches/codes_step.inc"
.model seq d_cosim(simulation="ivlng" delay=0.1n
+                  sim_args=["$ROOT/build/rtl/heal_seq_cosim.vvp"])
* reltol 1e-3 let each swap lose some 0.2 fC of the hold capacitor's charge
* to Newton's current tolerance (0.1 LSB after a half-scale step up at tt);
* 3e-4 leaves 0.03 LSB, 1e-4 none, at 1.6 times the run time.
.option method=gear reltol=3e-4 vntol=1e-6 abstol=1e-12

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdac.out1) v(xdac.x) v(xdac.xth.x2) v(xdac.xth.ta) v(xdac.xth.tb) v(xdac.xth.oh) v(busy) v(valid) v(vdd) i(vdd) v(vr_s) i(vvr) v(vcm_s) i(vvcm) v(vcmh_s) i(vvcmh)
+    v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
tran 0.5n 35.35u 0 2n uic
let vdd_v = v(vdd)
let vdd_i = i(vdd)
let vr_v = v(vr_s)
let vr_i = i(vvr)
let vcm_v = v(vcm_s)
let vcm_i = i(vvcm)
let vcmh_v = v(vcmh_s)
let vcmh_i = i(vvcmh)
let out1 = v(xdac.out1)
let x = v(xdac.x)
let x2 = v(xdac.xth.x2)
let ta = v(xdac.xth.ta)
let tb = v(xdac.xth.tb)
let oh = v(xdac.xth.oh)
wrdata step.txt v(out) out1 x x2 ta tb oh v(busy) v(valid) vdd_v vdd_i vr_v vr_i vcm_v vcm_i vcmh_v vcmh_i
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
.endc
.end
