HEAL hold stage alone, the acceptance codes' levels back to back
* ============================================================================
* hold.sp : heal_th from the sequencer, IN from a source at OUT1's levels
* ============================================================================
* The same code list and phase timing as held.sp, with IN stepped to
* each code's ideal level in its first pass (hold_input.inc) through
* OTA1's closed-loop output resistance and wire load. It gives the hold
* stage's own share of the held-output figures in a fraction of the run
* time.

.include "$ROOT/cells/heal_th.spice"
.include "$ROOT/benches/seq.inc"
.include "$ROOT/benches/codes_held.inc"
.include "$ROOT/benches/hold_input.inc"
.model seq d_cosim(simulation="ivlng" delay=0.1n
+                  sim_args=["$ROOT/build/rtl/heal_seq_cosim.vvp"])
.option method=gear reltol=1e-3 vntol=1e-6 abstol=1e-12

* --- IN, as OTA1 drives it ---------------------------------------------------------
rin    in_s    in  500
cin    in      0   40f

* --- hold stage and its load ---------------------------------------------------------
xth    in out vcm vcmh ib2 hav hax hai hao hbv hbx hbi hbo hr wi vdd 0  heal_th
cload  out 0  150f

.control
set wr_singlescale
set wr_vecnames
save v(out) v(in) v(busy) v(valid) v(vdd) i(vdd) v(vr_s) i(vvr) v(vcm_s) i(vvcm) v(vcmh_s) i(vvcmh)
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
wrdata hold.txt v(out) v(in) v(busy) v(valid) vdd_v vdd_i vr_v vr_i vcm_v vcm_i vcmh_v vcmh_i
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
.endc
.end
