charge injection of the heal_sw top-plate switches
* =============================================================================
* inject.sp : charge left by the top-plate switches of heal_sw
* =============================================================================
* Five copies of one fixture differ only in their enables. Charges on C1
* and C2 are read through 0 V probes in series with their tops, and the
* charge into X through a probe in front of the X holder. The join and the
* 0-bit are each taken against a copy in which the switch under test does
* not move; the t1v step is taken across the edge, with nothing else moving.

.include "$ROOT/benches/core_sw.inc"

.param tp = 240n

* --- fixture: heal_sw with its plates, x holder and out feed -----------------
* OTA1 is not part of this bench, so X is held by 100 pF and a 100 ohm feed
* to vcm in place of a closed loop; 100 pF keeps X within 10 uV per fC.
.subckt inj_fix c1t c2t xh vcm0 rst t1v t2v t1x t2x tj b1r b2r b1v b2v
+ b1o b2o b3o b3v vdd
xsw    c1t c1b c2t c2b c3b x out vr vcm rst t1v t2v t1x t2x tj b1r b2r b1v b2v
+      b1o b2o b3o b3v vdd 0 core_sw
vq1    c1t  c1p  0
vq2    c2t  c2p  0
xc1    c1p  c1b  cap_cmim w=44.72u l=44.72u
xc2    c2p  c2b  cap_cmim w=44.72u l=44.72u
vqx    x    xh   0
xc3    xh   c3b  cap_cmim w=63.25u l=63.25u
xch    xh   0    cap_cmim w=258.2u l=258.2u
rxh    vcm0 xh   100
rout   vcm0 out  100
rcm    vcm0 vcm  100
vr0    vr0  0    {vr}
rr     vr0  vr   100
.ends inj_fix

* --- supplies ----------------------------------------------------------------
vdd    vdd   0   {vdd}
vcm0   vcm0  0   {vcm}
von    on0   0   {vdd}
ron    on0   on  100
voff   off0  0   0
roff   off0  off 100

* --- enable waveforms --------------------------------------------------------
vf20   f20   0   pulse({vdd} 0 20n 0.2n 0.2n 1u 2u)
vj     j40   0   pulse(0 {vdd} 40n 0.2n 0.2n 39.8n 2u)
vf40   f40   0   pulse({vdd} 0 40n 0.2n 0.2n 99.8n 2u)
vr40   r40   0   pulse(0 {vdd} 40n 0.2n 0.2n 99.8n 2u)
vr140  r140  0   pulse(0 {vdd} 140n 0.2n 0.2n 1u 2u)

* --- top leaves vcm: t1v opens at 20 ns --------------------------------------
rtv1   f20   tv_t1v  100
xtv    tv1t tv2t tvx vcm0 off tv_t1v off off off off off off on on off off on off vdd inj_fix

* --- join: tj cycles, tk is its reference ------------------------------------
* tops float at 20 ns, join closes at 40 ns and opens at 80 ns
rtj1   f20   tj_t1v  100
rtj2   f20   tj_t2v  100
rtj3   j40   tj_tj   100
rtk1   f20   tk_t1v  100
rtk2   f20   tk_t2v  100
xtj    tj1t tj2t tjx vcm0 off tj_t1v tj_t2v off off tj_tj off off on on off off on off vdd inj_fix
xtk    tk1t tk2t tkx vcm0 off tk_t1v tk_t2v off off off   off off on on off off on off vdd inj_fix

* --- top event: b0 is a 0-bit, b1 a 1-bit ------------------------------------
* b0: t1v opens and t1x closes at the 40 ns edge
* b1: top floating at vcm from the start, t1x closes at 40 ns
* Both open t1x and reset the top at 140 ns.
rb01   f40   b0_t1v  100
rb02   r40   b0_t1x  100
rb11   r140  b1_t1v  100
rb12   r40   b1_t1x  100
xb0    b01t b02t b0x vcm0 off b0_t1v off b0_t1x off off off off on on off off on off vdd inj_fix
xb1    b11t b12t b1x vcm0 off b1_t1v off b1_t1x off off off off on on off off on off vdd inj_fix
.ic v(b11t)={vcm}

.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8 chgtol=1e-18
.tran 1n {tp}
.save v(tv1t) i(v.xtv.vq1) i(v.xtj.vq1) i(v.xtk.vq1) i(v.xtj.vq2) i(v.xtk.vq2)
+ i(v.xb0.vqx) i(v.xb1.vqx)

.control
* --- charges on the plates and into x ---------------------------------------
* Positive charge flows into a plate or into the X holder. The top leakage
* is the slope of tv's floating top after its edge, mostly the dummy's gate
* current. tv_pair is tk's C1, whose t1v opens together with t2v.
run
let bad = 0
if time[length(time)-1] < 239n
  let bad = 1
end
set qs = ( qtv qlk qtk qj1 qk1 qj2 qk2 qb0 qb1 qxo vtv )
foreach q $qs
  let $q = 1e30
end
let dvtv = (v(tv1t)-v(tv1t)[0])*1e6
meas tran vtv  find dvtv at=30n > /dev/null
meas tran qtv  integ i(v.xtv.vq1) from=15n  to=30n > /dev/null
meas tran qlk  integ i(v.xtv.vq1) from=30n  to=60n > /dev/null
meas tran qtk  integ i(v.xtk.vq1) from=15n  to=30n > /dev/null
meas tran qj1  integ i(v.xtj.vq1) from=0    to=130n > /dev/null
meas tran qk1  integ i(v.xtk.vq1) from=0    to=130n > /dev/null
meas tran qj2  integ i(v.xtj.vq2) from=0    to=130n > /dev/null
meas tran qk2  integ i(v.xtk.vq2) from=0    to=130n > /dev/null
meas tran qb0  integ i(v.xb0.vqx) from=35n  to=135n > /dev/null
meas tran qb1  integ i(v.xb1.vqx) from=35n  to=135n > /dev/null
meas tran qxo  integ i(v.xb1.vqx) from=135n to=235n > /dev/null
foreach q $qs
  if $q > 1e29
    let bad = 1
  end
end
if bad
  echo "error: a measurement failed"
else
  let tv_left_signed_fc = qtv*1e15
  let tv_left_fc = abs(tv_left_signed_fc)
  let tv_step_uv = vtv
  let tv_pair_left_fc = qtk*1e15
  let top_leak_pa = qlk/30n*1e12
  let join_left_c1_fc = (qj1-qk1)*1e15
  let join_left_c2_fc = (qj2-qk2)*1e15
  let join_left_fc = max(abs(join_left_c1_fc), abs(join_left_c2_fc))
  let top_event_diff_signed_fc = (qb0-qb1)*1e15
  let top_event_diff_fc = abs(top_event_diff_signed_fc)
  let tx_open_fc = qxo*1e15
  let tx_cycle_fc = (qb1+qxo)*1e15
  echo "tv_left_fc = $&tv_left_fc"
  echo "tv_left_signed_fc = $&tv_left_signed_fc"
  echo "tv_step_uv = $&tv_step_uv"
  echo "tv_pair_left_fc = $&tv_pair_left_fc"
  echo "top_leak_pa = $&top_leak_pa"
  echo "join_left_fc = $&join_left_fc"
  echo "join_left_c1_fc = $&join_left_c1_fc"
  echo "join_left_c2_fc = $&join_left_c2_fc"
  echo "top_event_diff_fc = $&top_event_diff_fc"
  echo "top_event_diff_signed_fc = $&top_event_diff_signed_fc"
  echo "tx_open_fc = $&tx_open_fc"
  echo "tx_cycle_fc = $&tx_cycle_fc"
end
.endc

.end
