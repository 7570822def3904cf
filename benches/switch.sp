switch resistance, time constants and break-before-make of heal_sw
* =============================================================================
* switch.sp : heal_sw on-resistance, RC and break-before-make
* =============================================================================
* Instance r closes one switch at a time and measures it at small Vds.
* Instance d toggles all fourteen drivers at one edge for the
* break-before-make gap and the driver energy.

.include "$ROOT/benches/core_sw.inc"

.param tp = 80n

* --- supplies and references -------------------------------------------------
vdd     vdd     0       {vdd}
vcm0    vcm0    0       {vcm}
rcm     vcm0    vcm     100
vr0     vr0     0       {vr}
rr      vr0     vr      100

* --- r: one switch closed at a time ------------------------------------------
ven_rst  en_rst  0  0
ven_t1v  en_t1v  0  0
ven_t2v  en_t2v  0  0
ven_t1x  en_t1x  0  0
ven_t2x  en_t2x  0  0
ven_tj   en_tj   0  0
ven_b1r  en_b1r  0  0
ven_b2r  en_b2r  0  0
ven_b1v  en_b1v  0  0
ven_b2v  en_b2v  0  0
ven_b1o  en_b1o  0  0
ven_b2o  en_b2o  0  0
ven_b3o  en_b3o  0  0
ven_b3v  en_b3v  0  0
rer_rst  en_rst  e_rst  100
rer_t1v  en_t1v  e_t1v  100
rer_t2v  en_t2v  e_t2v  100
rer_t1x  en_t1x  e_t1x  100
rer_t2x  en_t2x  e_t2x  100
rer_tj   en_tj   e_tj   100
rer_b1r  en_b1r  e_b1r  100
rer_b2r  en_b2r  e_b2r  100
rer_b1v  en_b1v  e_b1v  100
rer_b2v  en_b2v  e_b2v  100
rer_b1o  en_b1o  e_b1o  100
rer_b2o  en_b2o  e_b2o  100
rer_b3o  en_b3o  e_b3o  100
rer_b3v  en_b3v  e_b3v  100
xr      r_c1t r_c1b r_c2t r_c2b r_c3b r_x r_out r_vr r_vcm
+       e_rst e_t1v e_t2v e_t1x e_t2x e_tj e_b1r e_b2r e_b1v e_b2v
+       e_b1o e_b2o e_b3o e_b3v vdd 0 core_sw
rrcm    vcm0    r_vcm   100
rrr     vr0     r_vr    100
vf_c1t  f_c1t   0       {vcm}
vf_c1b  f_c1b   0       {vcm}
vf_c2t  f_c2t   0       {vcm}
vf_c2b  f_c2b   0       {vcm}
vf_c3b  f_c3b   0       {vcm}
vf_x    f_x     0       {vcm}
vf_out  f_out   0       {vcm}
rf_c1t  f_c1t   r_c1t   100
rf_c1b  f_c1b   r_c1b   100
rf_c2t  f_c2t   r_c2t   100
rf_c2b  f_c2b   r_c2b   100
rf_c3b  f_c3b   r_c3b   100
rf_x    f_x     r_x     100
rf_out  f_out   r_out   100
xcr1    r_c1t   r_c1b   cap_cmim w=44.72u l=44.72u
xcr2    r_c2t   r_c2b   cap_cmim w=44.72u l=44.72u
xcr3    r_x     r_c3b   cap_cmim w=63.25u l=63.25u

* --- d: every driver toggles at 20 ns and back at 60 ns ----------------------
* Group p starts closed and opens at 20 ns while group q closes, and the
* reverse at 60 ns. Each group holds large and small switches.
vep     ep0     0       pulse({vdd} 0 20n 0.2n 0.2n 39.8n {tp})
veq     eq0     0       pulse(0 {vdd} 20n 0.2n 0.2n 39.8n {tp})
rep1    ep0     ep_rst  100
rep2    ep0     ep_t2v  100
rep3    ep0     ep_t2x  100
rep4    ep0     ep_b1r  100
rep5    ep0     ep_b2v  100
rep6    ep0     ep_b1o  100
rep7    ep0     ep_b3o  100
req1    eq0     eq_t1v  100
req2    eq0     eq_t1x  100
req3    eq0     eq_tj   100
req4    eq0     eq_b2r  100
req5    eq0     eq_b1v  100
req6    eq0     eq_b2o  100
req7    eq0     eq_b3v  100
xd      d1t d1b d2t d2b d3b dx dout vr vcm
+       ep_rst eq_t1v ep_t2v eq_t1x ep_t2x eq_tj ep_b1r eq_b2r eq_b1v ep_b2v
+       ep_b1o eq_b2o ep_b3o eq_b3v vddd 0 core_sw
vddd    vddd    0       {vdd}

* plates held at vcm so that the operating point has no floating node
rd1t    vcm0    d1t     100
rd2t    vcm0    d2t     100
rd1b    vcm0    d1b     100
rd2b    vcm0    d2b     100
rd3b    vcm0    d3b     100
rdx     vcm0    dx      100
rdout   vcm0    dout    100
xcd1    d1t     d1b     cap_cmim w=44.72u l=44.72u
xcd2    d2t     d2b     cap_cmim w=44.72u l=44.72u
xcd3    dx      d3b     cap_cmim w=63.25u l=63.25u

.option method=gear reltol=1e-4
.tran 10p {tp}

.control
* --- resistances at small Vds ------------------------------------------------
* Each switch is closed alone with its plate side 2 mV off the other side;
* r is the pin-to-pin voltage over the feed current. A closed gate below
* 90 % of vdd means that the operating point failed.
op
let vx = v(vdd)
set vdd0 = "$&vx"
let vx = v(vcm0)
set lc = "$&vx"
let vx = v(vr0)
set lr = "$&vx"
set lm = 0.54
set rbad = 0
set names = ( tj  t1v t2v t1x t2x rst b1v b2v b3v b1r b2r b1o b2o b3o )
set pins  = ( c1t c1t c2t c1t c2t x   c1b c2b c3b c1b c2b c1b c2b c3b )
set sides = ( c2t vcm vcm x   x   out vcm vcm vcm vr  vr  out out out )
set levs  = ( $lc $lc $lc $lc $lc $lc $lc $lc $lc $lr $lr $lm $lm $lm )
set offs  = ( 2m  2m  2m  2m  2m  2m  2m  2m  2m  -2m -2m 2m  2m  2m  )
set kk = 1
foreach n $names
  set p = $pins[$kk]
  set q = $sides[$kk]
  set lev = $levs[$kk]
  set off = $offs[$kk]
  foreach f c1t c1b c2t c2b c3b x out
    alter vf_$f dc = $lev
  end
  let vx = $lev + $off
  alter vf_$p dc = $&vx
  alter ven_$n dc = $vdd0
  op
  let rr = (v(r_$p)-v(r_$q))/(-i(vf_$p))
  set r_$n = "$&rr"
  if v(xr.g_$n) < 0.9*$vdd0
    set rbad = 1
  else
    echo "r_{$n}_ohm = $&rr"
  end
  alter ven_$n dc = 0
  let vx = $kk + 1
  set kk = "$&vx"
end

* --- worst point of the output gates -----------------------------------------
* A gate's resistance peaks near 0.58 V at ss, above the 0.54 V point.
set tgp = ( c1b c3b )
set kk = 1
foreach n b1o b3o
  set p = $tgp[$kk]
  set rm = 0
  alter ven_$n dc = $vdd0
  foreach lev 0.34 0.38 0.42 0.46 0.50 0.52 0.54 0.56 0.58 0.60 0.62 0.64 0.68 0.72 0.76
    foreach f c1t c1b c2t c2b c3b x out
      alter vf_$f dc = $lev
    end
    let vx = $lev + 2m
    alter vf_$p dc = $&vx
    op
    if v(xr.g_$n) < 0.9*$vdd0
      set rbad = 1
    end
    let rr = max((v(r_$p)-v(r_out))/(-i(vf_$p)), $rm)
    set rm = "$&rr"
  end
  set rmax_$n = $rm
  alter ven_$n dc = 0
  let vx = $kk + 1
  set kk = "$&vx"
end

if $rbad
  echo "error: an operating point failed"
else
  let share_rc_ns    = ($r_tj+$r_b1v+$r_b2v)*1.5e-3
  let transfer_rc_ns = max($r_t1x+$r_b1v, $r_t2x+$r_b2v)*3e-3
  let o2_rc_ns       = max($r_b1o, $r_b2o)*3e-3
  let c3_rc_ns       = $r_b3o*6e-3
  let reset_rc_ns    = max($r_t1v, $r_t2v)*3e-3
  let o2_rc_max_ns   = $rmax_b1o*3e-3
  let c3_rc_max_ns   = $rmax_b3o*6e-3
  echo "share_rc_ns = $&share_rc_ns"
  echo "transfer_rc_ns = $&transfer_rc_ns"
  echo "o2_rc_ns = $&o2_rc_ns"
  echo "c3_rc_ns = $&c3_rc_ns"
  echo "reset_rc_ns = $&reset_rc_ns"
  echo "o2_rc_max_ns = $&o2_rc_max_ns"
  echo "c3_rc_max_ns = $&c3_rc_max_ns"
end

* --- break-before-make -------------------------------------------------------
* A switch counts as open once g is below and gb above half supply, and as
* closed once g is above or gb below it. gb is taken for every switch,
* which costs the NMOS-only ones the few tens of ps that gb trails g.
run
let half = v(vdd)[0]/2
let bad = 0
if time[length(time)-1] < 79n
  let bad = 1
end
let open1 = 0
let close1 = 1
let open2 = 0
let close2 = 1
foreach n $names
  let tgf = -1
  let tgr = -1
  let tbf = -1
  let tbr = -1
  meas tran tgf when v(xd.g_$n)=$&half fall=1 > /dev/null
  meas tran tgr when v(xd.g_$n)=$&half rise=1 > /dev/null
  meas tran tbr when v(xd.gb_$n)=$&half rise=1 > /dev/null
  meas tran tbf when v(xd.gb_$n)=$&half fall=1 > /dev/null
  if tgf < 0 | tgr < 0 | tbf < 0 | tbr < 0
    let bad = 1
  end
  let topen  = max(tgf, tbr)
  let tclose = min(tgr, tbf)
  if topen < 40n
    let open1 = max(open1, topen)
  else
    let open2 = max(open2, topen)
  end
  if tclose < 40n
    let close1 = min(close1, tclose)
  else
    let close2 = min(close2, tclose)
  end
end

* --- driver energy -----------------------------------------------------------
* each of the fourteen drivers closes and opens its switch once in 10..75 ns
let qdrv = 1e30
meas tran qdrv integ i(vddd) from=10n to=75n > /dev/null
if qdrv > 1e29
  let bad = 1
end

if bad
  echo "error: a transient measurement failed"
else
  let bbm_gap_ns = min(close1-open1, close2-open2)*1e9
  let open_ns = max(open1-20.1n, open2-60.1n)*1e9
  let drv_cycle_pj = -qdrv*v(vdd)[0]/14*1e12
  echo "bbm_gap_ns = $&bbm_gap_ns"
  echo "open_ns = $&open_ns"
  echo "drv_cycle_pj = $&drv_cycle_pj"
end
.endc

.end
