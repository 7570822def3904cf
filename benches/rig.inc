* ============================================================================
* rig.inc : conversion test rig at 200 kS/s
* ============================================================================
* Shared by convert.sp, mismatch.sp and codes.sp.  The including deck
* supplies the cells, the code and start sources (codes_*.inc), the `seq`
* d_cosim model and the analysis.

.include "$ROOT/benches/seq.inc"

* --- DAC and its load --------------------------------------------------------------
xdac   out vr vcm vcmh ib1 ib2
+      rst t1v t2v t1x t2x tj b1r b2r b1v b2v b1o b2o b3o b3v
+      hav hax hai hao hbv hbx hbi hbo hr cs cx wi
+      vdd 0  heal_dac
cload  out 0  150f
