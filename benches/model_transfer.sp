heal_dac through RE and slot 1 for the model: the share of a transfer still off C3
* ============================================================================
* model_transfer.sp : the model's transfer settling (model/blocks.py)
* ============================================================================
* Three copies of heal_dac, each with its own reference so that T (C2) holds
* 0.25, 0.125 and 0.0625 V after the share, run through idle, RE and slot 1
* of code 512 (the MSB's transfer) by the enables of model/sequence.py,
* the hold stage kept as in a refresh. The fourth quarter, T on X, is held
* for 700 ns in place of 50, so that the
* charge still on its way when a conversion would open T's top (600 ns) can
* be read off the settled line of the same run. model/blocks.py checks each
* enable's edges, the fixtures' levels and the read times against its
* schedule before the run; the deck is run through the corner's header and
* netlist.
*
*   0 ns     idle (rst, t1v, t2v, t1x, t2x, b1v, b2v, b3o, cs; hax, hao, hbv, hbi, hr)
*   300 ns   RE: C1 bottom to Vr, its top on X; C2 at Vcm; Chb leaves OUT1
*   400 ns   slot 1, quarter 1: rst opens, C1 floats
*   450 ns   quarter 2: the share, C1 top to C2 top (tj)
*   500 ns   quarter 3: C2 top to X, 550 ns quarter 4 held to 1250 ns
*   1250 ns  T's reset begins (t2v closes); nothing after 1270 ns is read

.include "$ROOT/cells/heal_th.spice"
.include "$ROOT/cells/heal_dac.spice"

* --- supplies: vcm through 100 ohm, as the rig's feeds -----------------------
vdd    vdd    0  {vdd}
vvcm   vcm_s  0  {vcm}
rvcm   vcm_s  vcm 100
vvcmh  vcmh_s 0  {vcm}
rvcmh  vcmh_s vcmh 100

* --- enables: 0.2 ns edges through 100 ohm, as the rig's bridges -------------
vrst  rsts  0 pwl(0 {vdd} 400n {vdd} 400.2n 0 1270n 0)
vt1v  t1vs  0 pwl(0 {vdd} 400n {vdd} 400.2n 0 1270n 0)
vt2v  t2vs  0 pwl(0 {vdd} 450n {vdd} 450.2n 0 1250n 0 1250.2n {vdd} 1270n {vdd})
vt1x  t1xs  0 pwl(0 {vdd} 300n {vdd} 300.2n 0 1270n 0)
vt2x  t2xs  0 pwl(0 {vdd} 300n {vdd} 300.2n 0 500n 0 500.2n {vdd} 1250n {vdd} 1250.2n 0 1270n 0)
vtj   tjs   0 pwl(0 0 450n 0 450.2n {vdd} 500n {vdd} 500.2n 0 1270n 0)
vb1r  b1rs  0 pwl(0 0 300n 0 300.2n {vdd} 450n {vdd} 450.2n 0 1270n 0)
vb2r  b2rs  0 0
vb1v  b1vs  0 pwl(0 {vdd} 300n {vdd} 300.2n 0 450n 0 450.2n {vdd} 1270n {vdd})
vb2v  b2vs  0 {vdd}
vb1o  b1os  0 0
vb2o  b2os  0 0
vb3o  b3os  0 {vdd}
vb3v  b3vs  0 0
vhav  havs  0 0
vhax  haxs  0 {vdd}
vhai  hais  0 0
vhao  haos  0 {vdd}
vhbv  hbvs  0 {vdd}
vhbx  hbxs  0 0
vhbi  hbis  0 pwl(0 {vdd} 300n {vdd} 300.2n 0 1270n 0)
vhbo  hbos  0 0
vhr   hrs   0 pwl(0 {vdd} 300n {vdd} 300.2n 0 1270n 0)
vcs   css   0 {vdd}
vcx   cxs   0 0
vwi   wis   0 0
rrst  rsts  rst 100
rt1v  t1vs  t1v 100
rt2v  t2vs  t2v 100
rt1x  t1xs  t1x 100
rt2x  t2xs  t2x 100
rtj   tjs   tj  100
rb1r  b1rs  b1r 100
rb2r  b2rs  b2r 100
rb1v  b1vs  b1v 100
rb2v  b2vs  b2v 100
rb1o  b1os  b1o 100
rb2o  b2os  b2o 100
rb3o  b3os  b3o 100
rb3v  b3vs  b3v 100
rhav  havs  hav 100
rhax  haxs  hax 100
rhai  hais  hai 100
rhao  haos  hao 100
rhbv  hbvs  hbv 100
rhbx  hbxs  hbx 100
rhbi  hbis  hbi 100
rhbo  hbos  hbo 100
rhr   hrs   hr  100
rcs   css   cs  100
rcx   cxs   cx  100
rwi   wis   wi  100

* --- three fixtures: vr = vcm + 2 * T's level, fed through 100 ohm; the
* OTAs' bias currents as heal_th's; 150 fF on OUT as its wire ----------------
vref_f0 vr_f0s 0 {vcm+0.5}
vref_f1 vr_f1s 0 {vcm+0.25}
vref_f2 vr_f2s 0 {vcm+0.125}
rvr_f0  vr_f0s vr_f0 100
iib1_f0 ib1_f0 0 10u
cib1_f0 ib1_f0 0 1p
iib2_f0 ib2_f0 0 10u
cib2_f0 ib2_f0 0 1p
xf0 out_f0 vr_f0 vcm vcmh ib1_f0 ib2_f0
+ rst t1v t2v t1x t2x tj b1r b2r b1v b2v b1o b2o b3o b3v hav hax hai hao hbv hbx hbi hbo hr cs cx wi vdd 0 heal_dac
cl_f0 out_f0 0 150f
rvr_f1  vr_f1s vr_f1 100
iib1_f1 ib1_f1 0 10u
cib1_f1 ib1_f1 0 1p
iib2_f1 ib2_f1 0 10u
cib2_f1 ib2_f1 0 1p
xf1 out_f1 vr_f1 vcm vcmh ib1_f1 ib2_f1
+ rst t1v t2v t1x t2x tj b1r b2r b1v b2v b1o b2o b3o b3v hav hax hai hao hbv hbx hbi hbo hr cs cx wi vdd 0 heal_dac
cl_f1 out_f1 0 150f
rvr_f2  vr_f2s vr_f2 100
iib1_f2 ib1_f2 0 10u
cib1_f2 ib1_f2 0 1p
iib2_f2 ib2_f2 0 10u
cib2_f2 ib2_f2 0 1p
xf2 out_f2 vr_f2 vcm vcmh ib1_f2 ib2_f2
+ rst t1v t2v t1x t2x tj b1r b2r b1v b2v b1o b2o b3o b3v hav hax hai hao hbv hbx hbi hbo hr cs cx wi vdd 0 heal_dac
cl_f2 out_f2 0 150f

* The run starts from its operating point: from zero, the OTAs' filtered
* bias lines (100 kohm, 2 pF) were still settling at RE. reltol 1e-4 moved
* the residues by under 1 % against 1e-5 at ss_1v08_m20, in two thirds of
* the time. With the default solver every homotopy failed at ss_1v08_m20,
* mismatch sample 3; KLU, 1 Tohm from every node to ground, or both find
* it, with that run's figures within 0.5 % of one another. 1 Tohm is far
* below every conductance that the run reads.
.option klu rshunt=1e12
.option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-13
.save v(xf0.out1) v(xf0.c2t) v(xf0.c2b)
+ v(xf1.out1) v(xf1.c2t) v(xf1.c2b)
+ v(xf2.out1) v(xf2.c2t) v(xf2.c2b)

.control
tran 0.2n 1270n 0 1n
* OUT1 before the transfer (499 ns), at the opening (599.5 ns) and on the
* settled line at 900 and 1250 ns; the line taken back to the opening
* (x 300.5 / 350) leaves out the slow drift of X by leakage at ff. T's level
* is read, not assumed: RE does not charge C1 fully at the lower references.
meas tran ub_f0 find v(xf0.out1) at=499n
meas tran uo_f0 find v(xf0.out1) at=599.5n
meas tran ua_f0 find v(xf0.out1) at=900n
meas tran uc_f0 find v(xf0.out1) at=1250n
meas tran tt_f0 find v(xf0.c2t) at=499n
meas tran tb_f0 find v(xf0.c2b) at=499n
let settled = ua_f0 - (uc_f0 - ua_f0) * 0.858571
let du = settled - ub_f0
let left = settled - uo_f0
let lv = tb_f0 - tt_f0
echo "du_f0 = $&du"
echo "left_f0 = $&left"
echo "level_f0 = $&lv"
meas tran ub_f1 find v(xf1.out1) at=499n
meas tran uo_f1 find v(xf1.out1) at=599.5n
meas tran ua_f1 find v(xf1.out1) at=900n
meas tran uc_f1 find v(xf1.out1) at=1250n
meas tran tt_f1 find v(xf1.c2t) at=499n
meas tran tb_f1 find v(xf1.c2b) at=499n
let settled = ua_f1 - (uc_f1 - ua_f1) * 0.858571
let du = settled - ub_f1
let left = settled - uo_f1
let lv = tb_f1 - tt_f1
echo "du_f1 = $&du"
echo "left_f1 = $&left"
echo "level_f1 = $&lv"
meas tran ub_f2 find v(xf2.out1) at=499n
meas tran uo_f2 find v(xf2.out1) at=599.5n
meas tran ua_f2 find v(xf2.out1) at=900n
meas tran uc_f2 find v(xf2.out1) at=1250n
meas tran tt_f2 find v(xf2.c2t) at=499n
meas tran tb_f2 find v(xf2.c2b) at=499n
let settled = ua_f2 - (uc_f2 - ua_f2) * 0.858571
let du = settled - ub_f2
let left = settled - uo_f2
let lv = tb_f2 - tt_f2
echo "du_f2 = $&du"
echo "left_f2 = $&left"
echo "level_f2 = $&lv"
.endc

.end
