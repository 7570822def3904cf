heal stability: loop gain of OTA1 and OTA2 in each feedback configuration
* ============================================================================
* stability.sp : loop gain and phase margin of both OTAs
* ============================================================================
* Middlebrook's double injection at each OTA's inn: a series voltage probe
* (vprbK) and a shunt current probe (iprbK), one AC run each, give the
* return ratio T = (Tv*Ti - 1)/(Tv + Ti + 2), exact for a bilateral loop.
* The probes are measurement elements of this bench, not of the IP.
*
* Configurations (loads as in the DAC, switches as sg13_lv stand-ins):
*   1 re    OTA1 follower, rst switch X to OUT1, C3 shorted
*   2 tr    transfer: C3 in feedback, a 3 pF capacitor from X to Vcm
*   3 sh    share-hold: C3 alone in feedback
*   4 o2    C1 || C2 in feedback, C3 to Vcm, tracking capacitor on OUT1
*   5 hold  OTA2 flip-around hold, out at 0.3 V
*   6 swap  OTA2 right after a swap to full scale, out at 0.8 V
* Configurations 2..4 run twice, with OUT1 at 0.3 V and at 0.8 V; each
* prints its least margin. A 100 Mohm path from X to a level source stands
* for the charge that reset and the passes left on X; it sets the DC point
* only (below 1 kHz) and is part of the bench.
*
* Stand-ins are sized at ss, 1.08 V, -20 C, node at mid range. They carry
* en/enb pins tied on, so each may be replaced by the real switch cell.
* Wide stand-ins must stay multi-finger: as one 240u finger (the kit models
* its gate resistance) the C3 switch cost 50 degrees at ss, OUT1 at 0.8 V.

vdd    vdd   0  {vdd}
vvss   vss   0  0
.param lvl = 0

* --- switch stand-ins ----------------------------------------------------------
.subckt stb_tg a b en enb vdd vss w=10u ng=2
xn  a en  b vss  sg13_lv_nmos w={w} l=0.13u ng={ng}
+   as='w/ng*(0.68u+(ng-2)/2*0.38u)' ad='w/ng*0.19u*ng'
+   ps='2*(w/ng*(1+ng/2)+0.68u+(ng-2)/2*0.38u)' pd='(w/ng+0.38u)*ng'
xp  a enb b vdd  sg13_lv_pmos w={w} l=0.13u ng={ng}
+   as='w/ng*(0.68u+(ng-2)/2*0.38u)' ad='w/ng*0.19u*ng'
+   ps='2*(w/ng*(1+ng/2)+0.68u+(ng-2)/2*0.38u)' pd='(w/ng+0.38u)*ng'
.ends stb_tg

.subckt stb_sn a b en vss w=1u ng=2
xn  a en  b vss  sg13_lv_nmos w={w} l=0.13u ng={ng}
+   as='w/ng*(0.68u+(ng-2)/2*0.38u)' ad='w/ng*0.19u*ng'
+   ps='2*(w/ng*(1+ng/2)+0.68u+(ng-2)/2*0.38u)' pd='(w/ng+0.38u)*ng'
.ends stb_sn

* --- 1 re: OTA1 follower -------------------------------------------------------
vcm1   vcm1s 0      {vcm}
rcm1   vcm1s vcm1   100
ib1    ib1   0      10u
cib1   ib1   0      1p
x1     vcm1  p1     o1   ib1  vdd vss  heal_ota
vprb1  p1    x1     dc 0 ac 0
iprb1  0     p1     dc 0 ac 0
xrst1  x1    o1     vdd  vss            stb_sn w=3.2u ng=2       ; rst, 1 kohm
xc31   x1    c3b1   cap_cmim w=63.25u l=63.25u                   ; C3 6 pF
xb3o1  c3b1  o1     vdd  vss  vdd vss   stb_tg w=240u ng=48      ; b3o, 500 ohm
cx1    x1    0      0.3p
cl1    o1    0      0.5p

* --- 2 tr: transfer ------------------------------------------------------------
vcm2   vcm2s 0      {vcm}
rcm2   vcm2s vcm2   100
ib2    ib2   0      10u
cib2   ib2   0      1p
x2     vcm2  p2     o2   ib2  vdd vss  heal_ota
vprb2  p2    x2     dc 0 ac 0
iprb2  0     p2     dc 0 ac 0
rdc2   x2    l2     100Meg
vl2    o2    l2     {lvl}
xc32   x2    c3b2   cap_cmim w=63.25u l=63.25u                   ; C3 6 pF
xb3o2  c3b2  o2     vdd  vss  vdd vss   stb_tg w=240u ng=48      ; b3o, 500 ohm
xtx2   x2    ct2    vdd  vss            stb_sn w=10u ng=2        ; t1x, 300 ohm
xct2   ct2   vcm2   cap_cmim w=44.72u l=44.72u                   ; T 3 pF
cx2    x2    0      0.3p
cl2    o2    0      0.5p

* --- 3 sh: share-hold ----------------------------------------------------------
vcm3   vcm3s 0      {vcm}
rcm3   vcm3s vcm3   100
ib3    ib3   0      10u
cib3   ib3   0      1p
x3     vcm3  p3     o3   ib3  vdd vss  heal_ota
vprb3  p3    x3     dc 0 ac 0
iprb3  0     p3     dc 0 ac 0
rdc3   x3    l3     100Meg
vl3    o3    l3     {lvl}
xc33   x3    c3b3   cap_cmim w=63.25u l=63.25u                   ; C3 6 pF
xb3o3  c3b3  o3     vdd  vss  vdd vss   stb_tg w=240u ng=48      ; b3o, 500 ohm
cx3    x3    0      0.3p
cl3    o3    0      0.5p

* --- 4 o2: C1 || C2 in feedback, tracking capacitor on OUT1 ------------------
vcm4   vcm4s 0      {vcm}
rcm4   vcm4s vcm4   100
ib4    ib4   0      10u
cib4   ib4   0      1p
x4     vcm4  p4     o4   ib4  vdd vss  heal_ota
vprb4  p4    x4     dc 0 ac 0
iprb4  0     p4     dc 0 ac 0
rdc4   x4    l4     100Meg
vl4    o4    l4     {lvl}
xc14   x4    c1b4   cap_cmim w=44.72u l=44.72u                   ; C1 3 pF
xb1o4  c1b4  o4     vdd  vss  vdd vss   stb_tg w=150u ng=30      ; b1o, 800 ohm
xc24   x4    c2b4   cap_cmim w=44.72u l=44.72u                   ; C2 3 pF
xb2o4  c2b4  o4     vdd  vss  vdd vss   stb_tg w=150u ng=30      ; b2o, 800 ohm
xc34   x4    vcm4   cap_cmim w=63.25u l=63.25u                   ; C3 6 pF
cx4    x4    0      0.3p
xtr4   o4    th4    vdd  vss  vdd vss   stb_tg w=30u ng=6        ; hai, 4 kohm
xch4   th4   vcm4   cap_cmim w=44.72u l=44.72u                   ; Cha 3 pF
cl4    o4    0      0.5p

* --- 5 hold: OTA2 flip-around, out at 0.3 V ----------------------------------
vcm5   vcm5s 0      {vcm}
rcm5   vcm5s vcm5   100
ib5    ib5   0      10u
cib5   ib5   0      1p
x5     vcm5  p5     o5   ib5  vdd vss  heal_ota
vprb5  p5    x5     dc 0 ac 0
iprb5  0     p5     dc 0 ac 0
rdc5   x5    l5     100Meg
vl5    o5    l5     0
xho5   o5    hb5    vdd  vss  vdd vss   stb_tg w=120u ng=24      ; hao, 1 kohm
xch5   x5    hb5    cap_cmim w=44.72u l=44.72u                   ; Cha 3 pF
cx5    x5    0      0.1p
cl5    o5    0      0.35p                                        ; 150 fF load, 0.2 pF junctions

* --- 6 swap: OTA2, out at 0.8 V --------------------------------------------
vcm6   vcm6s 0      {vcm}
rcm6   vcm6s vcm6   100
ib6    ib6   0      10u
cib6   ib6   0      1p
x6     vcm6  p6     o6   ib6  vdd vss  heal_ota
vprb6  p6    x6     dc 0 ac 0
iprb6  0     p6     dc 0 ac 0
rdc6   x6    l6     100Meg
vl6    o6    l6     0.5
xho6   o6    hb6    vdd  vss  vdd vss   stb_tg w=120u ng=24      ; hbo, 1 kohm
xch6   x6    hb6    cap_cmim w=44.72u l=44.72u                   ; Chb 3 pF
cx6    x6    0      0.1p
cl6    o6    0      0.35p

.control
set units=degrees
* --- results plot: pmK stays 1000 until measured, okK 0 on a missing crossover
setplot new
set rp = $curplot
foreach k 1 2 3 4 5 6
  let pm$k = 1000
  let fc$k = 0
  let ok$k = 1
end

* --- two passes, OUT1 at 0.3 V then 0.8 V; two AC runs a pass ----------------
foreach lv 0 0.5
  alterparam lvl = $lv
  reset
  op
  foreach k 1 2 3 4 5 6
    alter @vprb{$k}[acmag] = 1
    alter @iprb{$k}[acmag] = 0
  end
  ac dec 40 100k 10g
  set vplot = $curplot
  foreach k 1 2 3 4 5 6
    alter @vprb{$k}[acmag] = 0
    alter @iprb{$k}[acmag] = 1
  end
  ac dec 40 100k 10g
  foreach k 1 2 3 4 5 6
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
set names = ( re tr sh o2 th_hold th_swap )
foreach k 1 2 3 4 5 6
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
if ok1 & ok2 & ok3 & ok4
  let pmdac = pm1
  foreach k 2 3 4
    if pm$k < pmdac
      let pmdac = pm$k
    end
  end
  echo "pm_dac_deg = $&pmdac"
else
  echo "stability: pm_dac_deg not printed, a configuration has no crossover"
end
if ok5 & ok6
  let pmth = pm5
  if pm6 < pmth
    let pmth = pm6
  end
  echo "pm_hold_deg = $&pmth"
else
  echo "stability: pm_hold_deg not printed, a configuration has no crossover"
end
.endc
.end
