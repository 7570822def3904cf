HEAL .noise of the o2 state for the model
* ============================================================================
* noise_o2.sp : the core in O2 (C1 || C2 in feedback, Chb tracking OUT1):
* the noise across Chb when its top freezes
* ============================================================================
* The enables of the state model/noise.py gives this deck; model/noise.py
* checks them against model/sequence.py before the run.

.include "$ROOT/benches/noise_core.inc"

* --- enables ----------------------------------------------------------------
ve_rst  e_rst  0  {0}
ve_t1v  e_t1v  0  {0}
ve_t2v  e_t2v  0  {0}
ve_t1x  e_t1x  0  {vdd}
ve_t2x  e_t2x  0  {vdd}
ve_tj   e_tj   0  {0}
ve_b1r  e_b1r  0  {0}
ve_b2r  e_b2r  0  {0}
ve_b1v  e_b1v  0  {0}
ve_b2v  e_b2v  0  {0}
ve_b1o  e_b1o  0  {vdd}
ve_b2o  e_b2o  0  {vdd}
ve_b3o  e_b3o  0  {0}
ve_b3v  e_b3v  0  {vdd}
ve_hav  e_hav  0  {0}
ve_hax  e_hax  0  {vdd}
ve_hai  e_hai  0  {0}
ve_hao  e_hao  0  {vdd}
ve_hbv  e_hbv  0  {vdd}
ve_hbx  e_hbx  0  {0}
ve_hbi  e_hbi  0  {vdd}
ve_hbo  e_hbo  0  {0}
ve_hr   e_hr   0  {0}
ve_wi   e_wi   0  {0}

* --- plates that float in this state (bench) --------------------------------
lxr    xth.xr vcm   1e12

.control
noise v(xth.bb,xth.tb) vcms dec 40 1 1e+10 1
let total = onoise_total * 1e6
echo "o2_total_uv = $&total"
setplot noise1
write o2.raw
op
let level1 = v(out1)
let level = v(out)
echo "o2_out1_v = $&level1"
echo "o2_out_v = $&level"
.endc
.end
