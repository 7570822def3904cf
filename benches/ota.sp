heal ota: DC gain, offset, loop gain in O2, slew, settling and power
* ============================================================================
* ota.sp : block figures of heal_ota, loaded as OTA1 in O2
* ============================================================================
* xdc   open loop, inn swept around inp: gain over out 0.25..0.85 V, offset
* xac   O2 loop (C1 || C2 in feedback, C3 to Vcm, tracking capacitor on
*       OUT1), Middlebrook probe at inn: loop margin, open-loop UGB, power
* xo2   O2 transient, C3's Vcm side stepped by 0.25 V each way: slew and
*       settling of a 0.25 V output step
* xtr   transfer transient, a 3 pF capacitor's far plate stepped by 0.25 V:
*       settling of a 0.125 V output step
* t_tr_ns, t_o2_ns: time from the source edge until OUT1 stays within
* e^-10 of the step around its final value (10 tau), worse of both edges.
* offset_mv: magnitude of inp - inn that puts out at 0.55 V.
* kick_L_mv, back_L_ns: largest deviation of the OTA's bias line L in the
* transfer transient (either edge) from its level before the edge, and the
* time from the edge until L stays within 0.1 mV of its level 290 ns later.
* Switch stand-ins as in stability.sp (sized at ss, 1.08 V, -20 C).
* Every figure is taken in both chopper states, the same instances switched
* by chx (0 straight, 1 crossed) between two passes; the crossed state's
* figures carry _x (gain_x_db_min, t_tr_x_ns, ...). vos_mv and vos_x_mv are
* the signed offsets: a mismatch offset changes sign between them, the
* systematic part (the diode and output sides' unequal drains) does not.

vdd    vdd   0  {vdd}
vvss   vss   0  0
vddac  vdda  0  {vdd}

* --- chopper state -------------------------------------------------------------
.param chx = 0
vcs    cs    0  {vdd*(1-chx)}
vcsb   csb   0  {vdd*chx}
vcx    cx    0  {vdd*chx}
vcxb   cxb   0  {vdd*(1-chx)}

* --- switch stand-ins ----------------------------------------------------------
.subckt ota_tg a b en enb vdd vss w=10u ng=2
xn  a en  b vss  sg13_lv_nmos w={w} l=0.13u ng={ng}
+   as='w/ng*(0.68u+(ng-2)/2*0.38u)' ad='w/ng*0.19u*ng'
+   ps='2*(w/ng*(1+ng/2)+0.68u+(ng-2)/2*0.38u)' pd='(w/ng+0.38u)*ng'
xp  a enb b vdd  sg13_lv_pmos w={w} l=0.13u ng={ng}
+   as='w/ng*(0.68u+(ng-2)/2*0.38u)' ad='w/ng*0.19u*ng'
+   ps='2*(w/ng*(1+ng/2)+0.68u+(ng-2)/2*0.38u)' pd='(w/ng+0.38u)*ng'
.ends ota_tg

.subckt ota_sn a b en vss w=1u ng=2
xn  a en  b vss  sg13_lv_nmos w={w} l=0.13u ng={ng}
+   as='w/ng*(0.68u+(ng-2)/2*0.38u)' ad='w/ng*0.19u*ng'
+   ps='2*(w/ng*(1+ng/2)+0.68u+(ng-2)/2*0.38u)' pd='(w/ng+0.38u)*ng'
.ends ota_sn

* --- xdc: open-loop DC sweep -----------------------------------------------------
vcmd   vcmds 0      {vcm}
rcmd   vcmds vcmd   100
vd     innds vcmds  0
rnd    innds innd   100
ibd    ibd   0      10u
cibd   ibd   0      1p
xdc    vcmd  innd   vcmd  innd   outd ibd  cs csb cx cxb  vdd vss  heal_ota
cld    outd  0      0.5p

* --- xac: O2 loop, probe at inn ---------------------------------------------------
vcma   vcmas 0      {vcm}
rcma   vcmas vcma   100
iba    iba   0      10u
ciba   iba   0      1p
xac    vcma  pa     vcma  pa     oa   iba  cs csb cx cxb  vdda vss  heal_ota
vprba  pa    xa     dc 0 ac 0
iprba  0     pa     dc 0 ac 0
rdca   xa    oa     100Meg                                       ; DC point only
xc1a   xa    c1ba   cap_cmim w=44.72u l=44.72u                   ; C1 3 pF
xb1oa  c1ba  oa     vdd  vss  vdd vss   ota_tg w=150u ng=30      ; b1o, 800 ohm
xc2a   xa    c2ba   cap_cmim w=44.72u l=44.72u                   ; C2 3 pF
xb2oa  c2ba  oa     vdd  vss  vdd vss   ota_tg w=150u ng=30      ; b2o, 800 ohm
xc3a   xa    vcma   cap_cmim w=63.25u l=63.25u                   ; C3 6 pF
cxa    xa    0      0.3p
xtra   oa    tha    vdd  vss  vdd vss   ota_tg w=30u ng=6        ; hai, 4 kohm
xcha   tha   vcma   cap_cmim w=44.72u l=44.72u                   ; Cha 3 pF
cla    oa    0      0.5p

* --- xo2: O2 step ------------------------------------------------------------------
* rst holds X at OUT1 until 8 ns, then the far plate of C3 falls 0.25 V at
* 20 ns (OUT1 rises 0.25 V) and returns at 320 ns.
vrst   rstg  0      pulse({vdd} 0 8n 1n 1n 1 2)
vcmo   vcmos 0      {vcm}
rcmo   vcmos vcmo   100
vsto   stos  0      pulse({vcm+0.25} {vcm} 20n 1n 1n 300n 2)
rsto   stos  sto    100
ibo    ibo   0      10u
cibo   ibo   0      1p
xo2    vcmo  xo     vcmo  xo     oo   ibo  cs csb cx cxb  vdd vss  heal_ota
xrsto  xo    oo     rstg vss            ota_sn w=3.2u ng=2       ; rst, 1 kohm
xc1o   xo    c1bo   cap_cmim w=44.72u l=44.72u
xb1oo  c1bo  oo     vdd  vss  vdd vss   ota_tg w=150u ng=30
xc2o   xo    c2bo   cap_cmim w=44.72u l=44.72u
xb2oo  c2bo  oo     vdd  vss  vdd vss   ota_tg w=150u ng=30
xc3o   xo    sto    cap_cmim w=63.25u l=63.25u
cxo    xo    0      0.3p
xtro   oo    tho    vdd  vss  vdd vss   ota_tg w=30u ng=6
xcho   tho   vcmo   cap_cmim w=44.72u l=44.72u
clo    oo    0      0.5p

* --- xtr: transfer step ------------------------------------------------------------
vcmt   vcmts 0      {vcm}
rcmt   vcmts vcmt   100
vstt   stts  0      pulse({vcm+0.25} {vcm} 20n 1n 1n 300n 2)
rstt   stts  stt    100
ibt    ibt   0      10u
cibt   ibt   0      1p
xtr    vcmt  xt     vcmt  xt     ot   ibt  cs csb cx cxb  vdd vss  heal_ota
xrstt  xt    ot     rstg vss            ota_sn w=3.2u ng=2       ; rst, 1 kohm
xc3t   xt    c3bt   cap_cmim w=63.25u l=63.25u                   ; C3 6 pF
xb3ot  c3bt  ot     vdd  vss  vdd vss   ota_tg w=240u ng=48      ; b3o, 500 ohm
xtxt   xt    ctt    vdd  vss            ota_sn w=10u ng=2        ; t1x, 300 ohm
xctt   ctt   stt    cap_cmim w=44.72u l=44.72u                   ; T 3 pF
cxt    xt    0      0.3p
clt    ot    0      0.5p

.save v(outd) v(innd) v(vcmd) v(oo) v(ot) v(xa) v(pa) v(oa) v(vdda) i(vddac) i(vprba)
.save v(xtr.ibl) v(xtr.ul) v(xtr.pg) v(xtr.t)

.control
set units=degrees
foreach chs 0 1
alterparam chx = $chs
reset
* the DC and AC parts at ngspice's default tolerances in both passes
option reltol=1e-3 vntol=1e-6 abstol=1e-12 method=trap
if $chs = 0
  set sx = ""
else
  set sx = "_x"
end

* --- DC gain and offset ---------------------------------------------------------
dc vd -3m 3m 0.5u
let vin = v(vcmd) - v(innd)
let g = deriv(v(outd)) / deriv(vin)
let omx = vecmax(v(outd))
let omn = vecmin(v(outd))
if omx > 0.85 & omn < 0.25
  let sel = (v(outd) ge 0.25) & (v(outd) le 0.85)
  let gsel = sel * abs(g) + (1 - sel) * 1e12
  let gmin = vecmin(gsel)
  meas dc glo find g when v(outd)=0.25
  meas dc ghi find g when v(outd)=0.85
  if abs(glo) < gmin
    let gmin = abs(glo)
  end
  if abs(ghi) < gmin
    let gmin = abs(ghi)
  end
  let gdb = db(gmin)
  echo "gain{$sx}_db_min = $&gdb"
  meas dc vos find vin when v(outd)=0.55
  let vosmv = abs(vos) * 1000
  let vossmv = vos * 1000
  echo "offset{$sx}_mv = $&vosmv"
  echo "vos{$sx}_mv = $&vossmv"
else
  echo "ota: out does not span 0.25..0.85 V in the sweep; no gain, no offset"
end

* --- O2 loop: margin, crossover, open-loop UGB, power ------------------------
op
let pw = -i(vddac) * v(vdda) * 1e6
if $chs = 0
  echo "power_uw = $&pw"
end
alter @vprba[acmag] = 1
alter @iprba[acmag] = 0
ac dec 40 100k 10g
set vplot = $curplot
alter @vprba[acmag] = 0
alter @iprba[acmag] = 1
ac dec 40 100k 10g
let tv = -{$vplot}.v(xa) / {$vplot}.v(pa)
let iy = i(vprba)
let ti = iy / (1 - iy)
let t = (tv*ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = cph(t)
let tmx = vecmax(tdb)
let tmn = vecmin(tdb)
if tmx > 0 & tmn < 0
  meas ac fct when tdb=0 fall=1
  meas ac pct find tph at=fct
  let pmo2 = 180 + pct
  echo "pm_o2{$sx}_deg = $&pmo2"
  let fco2 = fct / 1e6
  echo "fc_o2{$sx}_mhz = $&fco2"
else
  echo "ota: no loop-gain crossover in O2; no pm_o2_deg"
end
let aol = db(-{$vplot}.v(oa) / {$vplot}.v(pa))
let amx = vecmax(aol)
let amn = vecmin(aol)
if amx > 0 & amn < 0
  meas ac fu when aol=0 fall=1
  let fumhz = fu / 1e6
  echo "ugb{$sx}_mhz = $&fumhz"
else
  echo "ota: open-loop gain does not cross 0 dB; no ugb_mhz"
end

* --- O2 and transfer steps -------------------------------------------------------
option reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear

tran 0.02n 620n 0 0.05n
let eps = exp(-10)
let dvo = deriv(v(oo))
meas tran srup max dvo from=20n to=120n
meas tran srdn min dvo from=320n to=420n
let slew = abs(srdn)
if srup < slew
  let slew = srup
end
let slew = slew / 1e6
echo "slew{$sx}_vus = $&slew"
* Settling: the last instant the error exceeds e^-10 of the step, in each
* edge's window. The final value is a line through OUT1 at 250 and 310 ns
* after the edge, so the slow droop of X by junction and gate leakage (about
* 0.5 nA at ff, 105 C) is not counted as settling.
let w1 = (time ge 20n) & (time le 310n)
let w2 = (time ge 320n) & (time le 610n)
let tok = 1
meas tran oa1 find v(oo) at=19n
meas tran ob0 find v(oo) at=250n
meas tran ob1 find v(oo) at=310n
meas tran oc0 find v(oo) at=550n
meas tran oc1 find v(oo) at=610n
let so1 = abs(ob1 - oa1)
let so2 = abs(oc1 - ob1)
let fo1 = ob1 + (ob1 - ob0) / 60n * (time - 310n)
let fo2 = oc1 + (oc1 - oc0) / 60n * (time - 610n)
let lo1 = vecmax(w1 * ((abs(v(oo) - fo1) / so1) gt eps) * time)
let lo2 = vecmax(w2 * ((abs(v(oo) - fo2) / so2) gt eps) * time)
let to2 = (lo1 - 20n) * 1e9
if (lo2 - 320n) * 1e9 > to2
  let to2 = (lo2 - 320n) * 1e9
end
meas tran ta1 find v(ot) at=19n
meas tran tb0 find v(ot) at=250n
meas tran tb1 find v(ot) at=310n
meas tran tc0 find v(ot) at=550n
meas tran tc1 find v(ot) at=610n
let st1 = abs(tb1 - ta1)
let st2 = abs(tc1 - tb1)
let ft1 = tb1 + (tb1 - tb0) / 60n * (time - 310n)
let ft2 = tc1 + (tc1 - tc0) / 60n * (time - 610n)
let lt1 = vecmax(w1 * ((abs(v(ot) - ft1) / st1) gt eps) * time)
let lt2 = vecmax(w2 * ((abs(v(ot) - ft2) / st2) gt eps) * time)
let ttr = (lt1 - 20n) * 1e9
if (lt2 - 320n) * 1e9 > ttr
  let ttr = (lt2 - 320n) * 1e9
end
if so1 < 0.2 | so2 < 0.2 | st1 < 0.1 | st2 < 0.1
  echo "ota: a step source did not move OUT1 as intended; no settling times"
  let tok = 0
end
if to2 > 220 | ttr > 220
  echo "ota: OUT1 did not settle 220 ns after an edge; no settling times"
  let tok = 0
end
if tok
  echo "t_o2{$sx}_ns = $&to2"
  echo "t_tr{$sx}_ns = $&ttr"
end

* --- bias lines in the transfer: kick and recovery ---------------------------------
foreach ln ibl ul pg t
  meas tran la1 find v(xtr.$ln) at=19n
  meas tran lb1 find v(xtr.$ln) at=310n
  meas tran la2 find v(xtr.$ln) at=319n
  meas tran lb2 find v(xtr.$ln) at=610n
  let kv = vecmax(w1 * abs(v(xtr.$ln) - la1))
  let kv2 = vecmax(w2 * abs(v(xtr.$ln) - la2))
  if kv2 > kv
    let kv = kv2
  end
  let kmv = kv * 1000
  let bk1 = vecmax(w1 * (abs(v(xtr.$ln) - lb1) gt 1e-4) * time) - 20n
  let bk2 = vecmax(w2 * (abs(v(xtr.$ln) - lb2) gt 1e-4) * time) - 320n
  if bk2 > bk1
    let bk1 = bk2
  end
  let bns = bk1 * 1e9
  if bns < 0
    let bns = 0
  end
  echo "kick_{$ln}{$sx}_mv = $&kmv"
  echo "back_{$ln}{$sx}_ns = $&bns"
end
end
.endc
.end
