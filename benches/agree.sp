HEAL conversions for the model's agreement: endpoints and the worst code
* ============================================================================
* agree.sp : endpoints and the model's worst code, whole circuit
* ============================================================================
* Run by model/agree.py through the corner's header and netlist, so the
* drawn blocks are simulated as extracted. Codes as in codes_agree.inc;
* the repeated last code only closes the window of the one before it.

.include "$ROOT/cells/heal_th.spice"
.include "$ROOT/cells/heal_dac.spice"
.include "$ROOT/benches/rig.inc"
.include "$ROOT/benches/codes_agree.inc"
.model seq d_cosim(simulation="ivlng" delay=0.1n
+                  sim_args=["$ROOT/build/rtl/heal_seq_cosim.vvp"])
.option method=gear reltol=1e-3 vntol=1e-6 abstol=1e-12

.control
set wr_singlescale
set wr_vecnames
save v(out) v(busy) v(valid) v(vdd) i(vdd) v(vr_s) i(vvr) v(vcm_s) i(vvcm)
+    v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
tran 0.5n 25.35u 0 2n uic
let vdd_v = v(vdd)
let vdd_i = i(vdd)
let vr_v = v(vr_s)
let vr_i = i(vvr)
let vcm_v = v(vcm_s)
let vcm_i = i(vvcm)
wrdata agree.txt v(out) v(busy) v(valid) vdd_v vdd_i vr_v vr_i vcm_v vcm_i
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
.endc
.end
