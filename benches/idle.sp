HEAL first conversion after reset and a long idle, whole circuit
* ============================================================================
* idle.sp : 512 after reset and an idle, then the endpoints
* ============================================================================
* Codes as listed in codes_idle.inc, every one later by the parameter
* `idle` (the row sets it). Through the idle the clock stops and X2 has no
* DC path, so the leakage into it drives OTA2's output to ground within
* about 0.8 ms at ff_1v32_105 and 6 ms at typical.
* heal_seq runs in Icarus through d_cosim; its enables reach the switch
* drivers through bridges with 0.2 ns edges.

.include "$ROOT/cells/heal_th.spice"
.include "$ROOT/cells/heal_dac.spice"
.include "$ROOT/benches/rig.inc"
.include "$ROOT/benches/codes_idle.inc"
.model seq d_cosim(simulation="ivlng" delay=0.1n
+                  sim_args=["$ROOT/build/rtl/heal_seq_cosim.vvp"])
* The 1 us step limit lets the quiet idle pass in long steps. It reads
* the first conversion 0.05 LSB higher than the 2 ns limit of the other
* whole-circuit decks (tt, 20 us idle: 0.086 against 0.037 LSB).
.option method=gear reltol=3e-4 vntol=1e-6 abstol=1e-12

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdac.out1) v(xdac.x) v(busy) v(valid) v(vdd) i(vdd) v(vr_s) i(vvr) v(vcm_s) i(vvcm) v(vcmh_s) i(vvcmh)
+    v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
+    v(xdac.xth.x2) v(xdac.xth.oh)
tran 0.5n $&run_to 0 1u uic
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
let oh = v(xdac.xth.oh)
wrdata idle.txt v(out) out1 x v(busy) v(valid) vdd_v vdd_i vr_v vr_i vcm_v vcm_i vcmh_v vcmh_i
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) x2 oh
.endc
.end
