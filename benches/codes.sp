HEAL endpoint and one-bit conversions back to back at 200 kS/s
* ============================================================================
* codes.sp : endpoints and one-bit codes, whole circuit
* ============================================================================
* Codes as listed in codes_superpose.inc: 0, 1023 and the ten one-bit
* codes, each converted after another code.  heal.superpose sums the
* one-bit steps into every code's output.
* heal_seq runs in Icarus through d_cosim; its enables reach the switch
* drivers through bridges with 0.2 ns edges.

.include "$ROOT/cells/heal_th.spice"
.include "$ROOT/cells/heal_dac.spice"
.include "$ROOT/benches/rig.inc"
.include "$ROOT/benches/codes_superpose.inc"
.model seq d_cosim(simulation="ivlng" delay=0.1n
+                  sim_args=["$ROOT/build/rtl/heal_seq_cosim.vvp"])
* reltol 1e-3 let each swap lose some 0.2 fC of the hold capacitor's charge
* to Newton's current tolerance (0.1 LSB after a half-scale step up at tt);
* 3e-4 leaves 0.03 LSB, 1e-4 none, at 1.6 times the run time.
.option method=gear reltol=3e-4 vntol=1e-6 abstol=1e-12

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdac.out1) v(xdac.x) v(busy) v(valid) v(vdd) i(vdd) v(vr_s) i(vvr) v(vcm_s) i(vvcm) v(vcmh_s) i(vvcmh)
+    v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
tran 0.5n 70.35u 0 2n uic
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
wrdata codes.txt v(out) out1 x v(busy) v(valid) vdd_v vdd_i vr_v vr_i vcm_v vcm_i vcmh_v vcmh_i
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
.endc
.end
