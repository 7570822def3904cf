heal stability: loop gain of OTA1 and OTA2 in each feedback configuration
* ============================================================================
* stability.sp : loop gain and phase margin of both OTAs
* ============================================================================
* Middlebrook's double injection at each OTA's inn: a series voltage probe
* (vprbK) and a shunt current probe (iprbK), one AC run each, give the
* return ratio T = (Tv*Ti - 1)/(Tv + Ti + 2), exact for a bilateral loop.
* The probes are measurement elements of this bench, not of the IP.
*
* OTA1 sits in a copy of heal_dac's core (heal_caps, heal_sw, heal_th as
* OUT1's load, the same wire loads) whose switch gates are tied by DC:
*   1 re    rst closed, C3 shorted, OTA1 a follower
*   2 tr    transfer: C3 in feedback, C2 from X to Vcm
*   3 sh    share: C3 alone in feedback, the tops joined and floating
*   4 o1    C3 alone in feedback, Cha tracking OUT1
*   5 o2a   first half of O2: C3 and C1 || C2 in feedback, Cha tracking
*   6 o2b   O2: C1 || C2 in feedback, C3 from X to Vcm, Cha tracking
* Configurations 9 to 14 repeat 1 to 6 with OTA1's chopper crossed (chx=1).
* OTA2 with heal_th's devices and wire loads:
*   7 hold    Cha from X2 to OUT, Chb's top at Vcm, its bottom floating
*   8 swapped as hold, with Chb from OUT to Vcm: the old capacitor in the
*             swap's first half
* Each runs twice, with its output at 0.3 V and at 0.8 V, and prints its
* least margin. A 100 Mohm path from X to a level source stands for the
* charge that reset and the passes left on X; it sets the DC point only
* (below 1 kHz) and is part of the bench, as are the 1 Gohm paths that give
* floating plates a DC point. In every configuration one hold capacitor
* tracks OUT1, the heavier load; the other sits in OTA2's feedback, so X2
* has no DC path in heal_th and a bench path of 100 Mohm to OUT gives it one.
* Operating point: PSP and r3_cmc (OSDI) have no Newton limiting, and from a
* cold start each 10 uA source drives its bias node to some -1e7 V (10 uA
* into gmin) and the models return NaN. The .nodeset lines below start
* every OTA near its bias; they hold no node once Newton runs.

.include "$ROOT/cells/heal_th.spice"

vdd    vdd   0  {vdd}
vvss   vss   0  0
.param lvl = 0
* The default sparse solver lost the operating point at ss, -20 C (a
* singular Miller node); KLU finds it. With the OTA's filtered bias lines
* the first operating point still failed now and then (tt, ss); 1 Tohm
* from every node to ground lets Newton through and is far below any
* conductance of the loops measured here.
.option klu
.option rshunt=1e12

* --- OTA1 in the core -----------------------------------------------------------
* Gate levels: 1 closes a switch. gb is the driver's complement.
.subckt stb_core p x vdd vss rst=0 t1v=0 t2v=0 t1x=0 t2x=0 tj=0 b1r=0 b2r=0
+ b1v=0 b2v=0 b1o=0 b2o=0 b3o=0 b3v=0 hav=0 hax=0 hai=0 hao=0 hbv=0 hbx=0 hbi=0 hbo=0 hr=1 wi=1 chx=0
vcms   vcms  0    {vcm}
rcm    vcms  vcm  100
vcmhs  vcmhs 0    {vcm}
rcmh   vcmhs vcmh 100
vrs    vrs   0    {vr}
rr     vrs   vr   100
ib1    ib1   0    10u
cib1   ib1   0    1p
ib2    ib2   0    10u
cib2   ib2   0    1p
vcs    cs    0    {(1-chx)*vdd}
vcsb   csb   0    {chx*vdd}
vcx    cx    0    {chx*vdd}
vcxb   cxb   0    {(1-chx)*vdd}
xota1  vcm   p    vcm   p    out1 ib1 cs csb cx cxb vdd vss  heal_ota
xcaps  c1t c1b c2t c2b x c3b vss  heal_caps
xsw    c1t c1b c2t c2b c3b x out1 vr vcm
+      g_rst g_t1v gb_t1v g_t2v gb_t2v g_t1x g_t2x g_tj
+      g_b1r gb_b1r g_b2r gb_b2r g_b1v g_b2v
+      g_b1o gb_b1o g_b2o gb_b2o g_b3o gb_b3o g_b3v vdd vss  heal_sw
xth    out1 out vcm vcmh ib2 ehav ehax ehai ehao ehbv ehbx ehbi ehbo ehr ewi vdd vss  heal_th
cload  out   0    150f
cwout1 out1  vss  40f
cwx    x     vss  15f
rdc    x     lv   100Meg
vlv    out1  lv   {lvl}
rdc1   c1t   vcm  1G
rdc2   c2t   vcm  1G
* OTA2's X2 reaches only the hold capacitor in feedback (Chb): without this
* path OTA2 runs open loop at DC, X2 settles on leakage and 1 Tohm, OUT
* rails (20 mV at ss) and Newton fails on it. 100 Mohm to OUT makes OTA2 a
* follower of vcmh, as in hold; 530 kohm of Chb at 100 kHz shunts it.
* xth.x2 is heal_th's internal node, named through ngspice's hierarchy.
rdch   xth.x2 out 100Meg
vgrst  g_rst  0 {rst*vdd}
vgt1v  g_t1v  0 {t1v*vdd}
vbt1v  gb_t1v 0 {(1-t1v)*vdd}
vgt2v  g_t2v  0 {t2v*vdd}
vbt2v  gb_t2v 0 {(1-t2v)*vdd}
vgt1x  g_t1x  0 {t1x*vdd}
vgt2x  g_t2x  0 {t2x*vdd}
vgtj   g_tj   0 {tj*vdd}
vgb1r  g_b1r  0 {b1r*vdd}
vbb1r  gb_b1r 0 {(1-b1r)*vdd}
vgb2r  g_b2r  0 {b2r*vdd}
vbb2r  gb_b2r 0 {(1-b2r)*vdd}
vgb1v  g_b1v  0 {b1v*vdd}
vgb2v  g_b2v  0 {b2v*vdd}
vgb1o  g_b1o  0 {b1o*vdd}
vbb1o  gb_b1o 0 {(1-b1o)*vdd}
vgb2o  g_b2o  0 {b2o*vdd}
vbb2o  gb_b2o 0 {(1-b2o)*vdd}
vgb3o  g_b3o  0 {b3o*vdd}
vbb3o  gb_b3o 0 {(1-b3o)*vdd}
vgb3v  g_b3v  0 {b3v*vdd}
vehav  ehav   0 {hav*vdd}
vehax  ehax   0 {hax*vdd}
vehai  ehai   0 {hai*vdd}
vehao  ehao   0 {hao*vdd}
vehbv  ehbv   0 {hbv*vdd}
vehbx  ehbx   0 {hbx*vdd}
vehbi  ehbi   0 {hbi*vdd}
vehbo  ehbo   0 {hbo*vdd}
vehr   ehr    0 {hr*vdd}
vewi   ewi    0 {wi*vdd}
* Start-up hints from heal_ota's bias (typical values; Newton moves on
* from them): ib, ibl, pg and pa a PMOS Vsg (0.44..0.47) below vdd, pb
* 0.16 V under pa (r1), the cascodes' sources 0.17 V under vdd, u and ul an
* NMOS Vgs (0.31), t 0.15 V above u (xr2), ts a pair's Vsg above the 0.3 V
* inputs, the fold nodes 0.2 V, o1 xm6's Vgs, the outputs at their level.
* OUT1 sits lvl above X (at vcm), or on X through rst; the bottom plates
* start where their closed switch puts them.
.param lo1 = {vcm+lvl*(1-rst)}
.nodeset v(ib1)={vdd-0.44} v(xota1.ibl)={vdd-0.44} v(xota1.pg)={vdd-0.47} v(xota1.pa)={vdd-0.47}
+ v(xota1.pb)={vdd-0.62} v(xota1.sl)={vdd-0.17} v(xota1.sr)={vdd-0.17} v(xota1.t)=0.47 v(xota1.u)=0.31
+ v(xota1.ul)=0.31 v(xota1.n7)=0.17 v(xota1.ts)={vcm+0.38} v(xota1.g1)={vcm} v(xota1.g2)={vcm} v(xota1.fl)=0.2
+ v(xota1.fr)=0.2 v(xota1.o1)=0.43 v(xota1.cz)=0.43 v(out1)={lo1} v(xth.ba)={lo1}
+ v(c1b)={b1o*lo1+b1v*vcm+b1r*vr} v(c2b)={b2o*lo1+b2v*vcm+b2r*vr} v(c3b)={b3o*lo1+b3v*vcm}
.nodeset v(ib2)={vdd-0.44} v(xth.xota.ibl)={vdd-0.44} v(xth.xota.pg)={vdd-0.47} v(xth.xota.pa)={vdd-0.47}
+ v(xth.xota.pb)={vdd-0.62} v(xth.xota.sl)={vdd-0.17} v(xth.xota.sr)={vdd-0.17} v(xth.xota.t)=0.47 v(xth.xota.u)=0.31
+ v(xth.xota.ul)=0.31 v(xth.xota.n7)=0.17 v(xth.xota.ts)={vcm+0.38} v(xth.xota.g1)={vcm} v(xth.xota.g2)={vcm} v(xth.xota.fl)=0.2
+ v(xth.xota.fr)=0.2 v(xth.xota.o1)=0.43 v(xth.xota.cz)=0.43 v(xth.oh)={vcm} v(xth.x2)={vcm}
.ends stb_core

vprb1  p1 x1 dc 0 ac 0
iprb1  0  p1 dc 0 ac 0
xk1    p1 x1 vdd vss stb_core rst=1 b3o=1 t1v=1 b1r=1 t2v=1 b2v=1 hav=1 hai=1 hbx=1 hbo=1
vprb2  p2 x2 dc 0 ac 0
iprb2  0  p2 dc 0 ac 0
xk2    p2 x2 vdd vss stb_core b3o=1 t2x=1 b2v=1 b1v=1 hav=1 hai=1 hbx=1 hbo=1
vprb3  p3 x3 dc 0 ac 0
iprb3  0  p3 dc 0 ac 0
xk3    p3 x3 vdd vss stb_core b3o=1 tj=1 b1v=1 b2v=1 hav=1 hai=1 hbx=1 hbo=1
vprb4  p4 x4 dc 0 ac 0
iprb4  0  p4 dc 0 ac 0
xk4    p4 x4 vdd vss stb_core b3o=1 t1v=1 t2v=1 b1v=1 b2v=1 hav=1 hai=1 hbx=1 hbo=1
vprb5  p5 x5 dc 0 ac 0
iprb5  0  p5 dc 0 ac 0
xk5    p5 x5 vdd vss stb_core t1x=1 t2x=1 b1o=1 b2o=1 b3o=1 hav=1 hai=1 hbx=1 hbo=1
vprb6  p6 x6 dc 0 ac 0
iprb6  0  p6 dc 0 ac 0
xk6    p6 x6 vdd vss stb_core t1x=1 t2x=1 b1o=1 b2o=1 b3v=1 hav=1 hai=1 hbx=1 hbo=1

* --- the same six with OTA1's chopper crossed --------------------------------------
vprb9  p9 x9 dc 0 ac 0
iprb9  0  p9 dc 0 ac 0
xk9    p9 x9 vdd vss stb_core chx=1 rst=1 b3o=1 t1v=1 b1r=1 t2v=1 b2v=1 hav=1 hai=1 hbx=1 hbo=1
vprb10 p10 x10 dc 0 ac 0
iprb10 0  p10 dc 0 ac 0
xk10   p10 x10 vdd vss stb_core chx=1 b3o=1 t2x=1 b2v=1 b1v=1 hav=1 hai=1 hbx=1 hbo=1
vprb11 p11 x11 dc 0 ac 0
iprb11 0  p11 dc 0 ac 0
xk11   p11 x11 vdd vss stb_core chx=1 b3o=1 tj=1 b1v=1 b2v=1 hav=1 hai=1 hbx=1 hbo=1
vprb12 p12 x12 dc 0 ac 0
iprb12 0  p12 dc 0 ac 0
xk12   p12 x12 vdd vss stb_core chx=1 b3o=1 t1v=1 t2v=1 b1v=1 b2v=1 hav=1 hai=1 hbx=1 hbo=1
vprb13 p13 x13 dc 0 ac 0
iprb13 0  p13 dc 0 ac 0
xk13   p13 x13 vdd vss stb_core chx=1 t1x=1 t2x=1 b1o=1 b2o=1 b3o=1 hav=1 hai=1 hbx=1 hbo=1
vprb14 p14 x14 dc 0 ac 0
iprb14 0  p14 dc 0 ac 0
xk14   p14 x14 vdd vss stb_core chx=1 t1x=1 t2x=1 b1o=1 b2o=1 b3v=1 hav=1 hai=1 hbx=1 hbo=1

* --- OTA2 in the hold stage ------------------------------------------------------
* heal_th's devices, gates tied by DC. Cha holds OUT; Chb's top sits at
* Vcm with its bottom floating, or (swp = 1) on OUT, as the old capacitor
* in the swap's first half.
.subckt stb_hold p x vdd vss swp=0
vcms   vcms  0    {vcm}
rcm    vcms  vcm  100
vcmhs  vcmhs 0    {vcm}
rcmh   vcmhs vcmh 100
ib     ib    0    10u
cib    ib    0    1p
xota   xr    p    p     xr   oh  ib vdd vss vss vdd  vdd vss  heal_ota    ; chopper straight, as in heal_th
xcr    xr    vss  cap_cmim w=44.72u l=44.72u
rxr    vcmh  xr   1k                                           ; Cr, AC-grounded
rdc    x     lv   100Meg
vlv    out   lv   {lvl}
cload  out   0    150f
xcha   ta ba  cap_cmim w=44.72u l=44.72u
xchb   tb bb  cap_cmim w=44.72u l=44.72u
vgon   on    0    {vdd}
vgoff  off   0    0
* Cha in feedback
xnax  ta on  x  vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnao  ba on  oh  vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xpao  ba off oh  vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
* Chb from OUT to Vcm (swp = 1), or its top on Vcm and bottom floating;
* 1 Gohm gives the floating bottom a DC point and is part of the bench
vgp   gp    0    {swp*vdd}
vgpb  gpb   0    {(1-swp)*vdd}
xnbv  tb on  vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnbx  tb off x   vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnbo  bb gp  oh  vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xpbo  bb gpb oh  vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
rbb   bb    vcm  1G
* heal_th's output band limit and wire loads
xrf    oh  out vss  rppd w=1u l=5.3u
xcf    out vss  cap_cmim w=77.46u l=77.46u
cwoh   oh  vss  40f
cwx2   x   vss  20f
cwout  out vss  40f
cwta   ta  vss  10f
cwtb   tb  vss  10f
cwba   ba  vss  25f
cwbb   bb  vss  25f
* start-up hints as in stb_core
.nodeset v(ib)={vdd-0.44} v(xota.ibl)={vdd-0.44} v(xota.pg)={vdd-0.47} v(xota.pa)={vdd-0.47}
+ v(xota.pb)={vdd-0.62} v(xota.sl)={vdd-0.17} v(xota.sr)={vdd-0.17} v(xota.t)=0.47 v(xota.u)=0.31
+ v(xota.ul)=0.31 v(xota.n7)=0.17 v(xota.ts)={vcm+0.38} v(xota.g1)={vcm} v(xota.g2)={vcm} v(xota.fl)=0.2
+ v(xota.fr)=0.2 v(xota.o1)=0.43 v(xota.cz)=0.43 v(oh)={vcm+lvl}
.ends stb_hold

vprb7  p7 x7 dc 0 ac 0
iprb7  0  p7 dc 0 ac 0
xk7    p7 x7 vdd vss stb_hold
vprb8  p8 x8 dc 0 ac 0
iprb8  0  p8 dc 0 ac 0
xk8    p8 x8 vdd vss stb_hold swp=1

.control
set units=degrees
* --- results plot: pmK stays 1000 until measured, okK 0 on a missing crossover
setplot new
set rp = $curplot
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let pm$k = 1000
  let fc$k = 0
  let ok$k = 1
end

* --- two passes, OUT1 at 0.3 V then 0.8 V; two AC runs a pass ----------------
foreach lv 0 0.5
  alterparam lvl = $lv
  reset
  op
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    alter @vprb{$k}[acmag] = 1
    alter @iprb{$k}[acmag] = 0
  end
  ac dec 40 100k 10g
  set vplot = $curplot
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    alter @vprb{$k}[acmag] = 0
    alter @iprb{$k}[acmag] = 1
  end
  ac dec 40 100k 10g
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let tv = -{$vplot}.v(x$k) / {$vplot}.v(p$k)
    let iy = i(vprb$k)
    let ti = iy / (1 - iy)
    let t = (tv*ti - 1) / (tv + ti + 2)
    let tdb = db(t)
    let tph = cph(t)
    let tmx = vecmax(tdb)
    let tmn = vecmin(tdb)
    if tmx > 0 & tmn < 0
      meas ac fcx when tdb=0 fall=1
      meas ac pcx find tph at=fcx
      let pmx = 180 + pcx
      let pmold = {$rp}.pm$k
      if pmx < pmold
        let {$rp}.pm$k = pmx
        let {$rp}.fc$k = fcx / 1e6
      end
    else
      echo "stability: configuration $k has no crossover with OUT1 at +$lv V"
      let {$rp}.ok$k = 0
    end
  end
end

* --- figures -------------------------------------------------------------------
setplot $rp
set names = ( re tr sh o1 o2a o2b th_hold th_swapped re_x tr_x sh_x o1_x o2a_x o2b_x )
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let okk = ok$k & (pm$k lt 1000)
  let pmk = pm$k
  let fck = fc$k
  if okk
    set nm = $names[$k]
    echo "pm_{$nm}_deg = $&pmk"
    echo "fc_{$nm}_mhz = $&fck"
  else
    let ok$k = 0
  end
end
* pm_dac_deg is the least over both chopper states
if ok1 & ok2 & ok3 & ok4 & ok5 & ok6 & ok9 & ok10 & ok11 & ok12 & ok13 & ok14
  let pmdac = pm1
  foreach k 2 3 4 5 6
    if pm$k < pmdac
      let pmdac = pm$k
    end
  end
  let pmdacx = pm9
  foreach k 10 11 12 13 14
    if pm$k < pmdacx
      let pmdacx = pm$k
    end
  end
  echo "pm_dac_s_deg = $&pmdac"
  echo "pm_dac_x_deg = $&pmdacx"
  if pmdacx < pmdac
    let pmdac = pmdacx
  end
  echo "pm_dac_deg = $&pmdac"
else
  echo "stability: pm_dac_deg not printed, a configuration has no crossover"
end
if ok7 & ok8
  let pmth = pm7
  if pm8 < pmth
    let pmth = pm8
  end
  echo "pm_hold_deg = $&pmth"
else
  echo "stability: pm_hold_deg not printed, a configuration has no crossover"
end
.endc
.end
