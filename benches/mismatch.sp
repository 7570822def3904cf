HEAL conversion with C2 equal to C1 and 0.5 % below it, side by side
* ============================================================================
* mismatch.sp : the five-code conversion at two C2/C1 ratios
* ============================================================================
* Two DACs run from one sequencer: the first with C2 = C1, the second
* with C2 = 0.995 * C1 (a 15 fF cap_cmim across C1 only).

.include "$ROOT/cells/heal_th.spice"
.include "$ROOT/cells/heal_dac.spice"
.include "$ROOT/benches/rig.inc"
.include "$ROOT/benches/codes_mismatch.inc"
.model seq d_cosim(simulation="ivlng" delay=0.1n
+                  sim_args=["$ROOT/build/rtl/heal_seq_cosim.vvp"])
* reltol 1e-3 let each swap lose some 0.2 fC of the hold capacitor's charge
* to Newton's current tolerance (0.1 LSB after a half-scale step up at tt);
* 3e-4 leaves 0.03 LSB, 1e-4 none, at 1.6 times the run time.
.option method=gear reltol=3e-4 vntol=1e-6 abstol=1e-12

* --- second DAC, C2 = 0.995 C1 -------------------------------------------------
* Same enables, its own references, so that the two DACs do not load
* each other's Vr and Vcm.  ngspice's reset would drop the co-simulation,
* so both ratios run side by side in one transient.
vvr2   vr2_s   0  {vr}
rvr2   vr2_s   vr2 100
vvcm2  vcm2_s  0  {vcm}
rvcm2  vcm2_s  vcm2 100
vvcmh2 vcmh2_s 0  {vcm}
rvcmh2 vcmh2_s vcmh2 100
iib21  ib21    0  10u
cib21  ib21    0  1p
iib22  ib22    0  10u
cib22  ib22    0  1p
xdac2  out2 vr2 vcm2 vcmh2 ib21 ib22
+      rst t1v t2v t1x t2x tj b1r b2r b1v b2v b1o b2o b3o b3v
+      hav hax hai hao hbv hbx hbi hbo hr cs cx wi
+      vdd 0  heal_dac
cload2 out2 0  150f

* --- ratio trim -----------------------------------------------------------------
* 15 fF across C1 of both DACs and across C2 of the first only.
xc1x   xdac.c1t  xdac.c1b   cap_cmim w=3.16u l=3.16u
xc2x   xdac.c2t  xdac.c2b   cap_cmim w=3.16u l=3.16u
xc1x2  xdac2.c1t xdac2.c1b  cap_cmim w=3.16u l=3.16u

.control
set wr_singlescale
set wr_vecnames
save v(out) v(out2) v(busy) v(valid) v(vdd) i(vdd) v(vr_s) i(vvr) v(vcm_s) i(vvcm)
+    v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
tran 0.5n 35.35u 0 2n uic
let vdd_v = v(vdd)
let vdd_i = i(vdd)
let vr_v = v(vr_s)
let vr_i = i(vvr)
let vcm_v = v(vcm_s)
let vcm_i = i(vvcm)
wrdata mismatch.txt v(out) v(out2) v(busy) v(valid) vdd_v vdd_i vr_v vr_i vcm_v vcm_i
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
.endc
.end
