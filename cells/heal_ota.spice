* ============================================================================
* heal_ota.spice : two-stage Miller OTA, PMOS folded-cascode input
* ============================================================================
* Stage 1 is a PMOS-input folded cascode with a self-biased PMOS cascode
* mirror; stage 2 is an NMOS common source with a PMOS current-source load.
* Chopper: cs closes the straight switches, cx the crossed ones (csb, cxb
* their complements), each set from its own break-before-make driver, so
* that the two never conduct together. The crossed state swaps the pair's
* gates and exchanges the diode and output sides of everything below the
* pair (mirror, cascodes, sinks), so that every first-stage offset changes
* sign while the signal keeps its polarity. OTA2 is tied straight
* (cs = cxb = vdd, csb = cx = vss).
* Bias: the bench pulls 10 uA out of ib (about 435 uA from vdd at tt, 1.2 V).
* The first stage runs 100 uA in its tail with a 5.2 pF Miller capacitor:
* the loop keeps the bandwidth a 90 ns transfer needs, at a third of the
* input noise power of a 30 uA stage.
* ng is the finger count drawn in layout/heal_ota.py: fingers up to 10 um,
* the width range of the kit's MOS models, so that the extracted view has
* few devices. as, ad, ps and pd are the kit's values for that ng.

.subckt heal_ota inp inn inpx innx out ib cs csb cx cxb vdd vss

* --- bias ---------------------------------------------------------------------
* Each bias diode drives its gate line through 100 kohm, with 2 pF on the
* line: the diodes' noise stops at 0.8 MHz, below the loop's band. pg is the
* exception (see below).
xmb   ib  ib  vdd vdd  sg13_lv_pmos w=20u  l=1u   ng=2  as=6.8p   ad=3.8p   ps=41.36u  pd=20.76u   ; 10 uA in, 10u fingers as xmt
xrib  ib  ibl vss      rppd         w=0.5u l=195u                                                   ; 100 kohm
xcib  ibl vdd          cap_cmim     w=36.5u  l=36.5u                                                ; 2 pF
xmbn  t   ibl vdd vdd  sg13_lv_pmos w=20u  l=1u   ng=2  as=6.8p   ad=3.8p   ps=41.36u  pd=20.76u   ; 10 uA string
xr2   t   u   vss      rppd         w=0.5u l=30u                                                    ; 15 kohm, 0.15 V
* The cascodes' gates kick t by some 40 mV when the pair slews, t being a
* 20 kohm node on a 10 uA string; 2 pF holds it to a few mV.
xct   t   vss          cap_cmim     w=36.5u  l=36.5u                                                ; 2 pF
xmdn  u   u   vss vss  sg13_lv_nmos w=10u  l=2u   ng=2  as=3.4p   ad=1.9p   ps=21.36u  pd=10.76u   ; sink gate diode, 5u fingers
xru   u   ul  vss      rppd         w=0.5u l=195u                                                   ; 100 kohm
xcu   ul  vss          cap_cmim     w=36.5u  l=36.5u                                                ; 2 pF
* The load gate pg must not sit on ib: the 200u load would make ib a node
* of some 20 ns, and its Cgd to out then leaves a slow tail in every step.
xm7n  n7  ul  vss vss  sg13_lv_nmos w=22.5u l=2u  ng=3  as=5.4p   ad=5.4p   ps=31.44u  pd=31.44u   ; 24 uA for pg
xm7c  pg  t   n7  vss  sg13_lv_nmos w=22.5u l=1u  ng=3  as=5.4p   ad=5.4p   ps=31.44u  pd=31.44u   ; holds n7 at sink Vds
xm7d  pg  pg  vdd vdd  sg13_lv_pmos w=20u  l=0.5u ng=2  as=6.8p   ad=3.8p   ps=41.36u  pd=20.76u   ; load gate diode, 1:10
* Noise on pg reaches out through xm7 at ten times the diode's current.
* 2 pF puts pg's pole near 12 MHz, under the band where that noise counts;
* more moves the pole into the loop's crossover and costs phase margin at
* ff. pg stays on its diode: behind 100 kohm, xm7's Cgd makes out's every
* step a 1.6 MHz doublet in the second stage (doc/notes/pg-line-filter.md).
xcg   pg  vdd          cap_cmim     w=36.5u  l=36.5u                                                ; 2 pF

* --- input switches -----------------------------------------------------------
* Straight: xm1 on inp, xm2 on inn; crossed: the other way round. NMOS at
* 0.3 V, 94 ohm each at ff, 116 at tt, 228 at ss: their thermal noise adds
* at the input in series with the pair's (some 600 ohm of noise resistance
* a device at ff). Their channel charge lands on X at every change of
* state, the same in every conversion. The inp/inn side is the drain, the
* smaller junction: X and OTA2's X2 and Cr are held nodes.
* The crossed pair takes its inputs on inpx and innx. A chopped OTA ties
* them to inp and inn. An OTA tied straight ties inpx to inn and innx to
* inp, so that each off device lies across its own input's on switch:
* across the inputs, the two 10 um devices conducted from Cr into X2 while
* X2 sat below its level in OTA2's slew after a step up, and took the held
* 1023 after 0 169 uV lower at ff_1v32_105 (hold stage alone).
xsi1  inp  cs  g1  vss  sg13_lv_nmos w=10u  l=0.13u ng=2 as=3.4p   ad=1.9p   ps=21.36u  pd=10.76u   ; straight
xsi2  inn  cs  g2  vss  sg13_lv_nmos w=10u  l=0.13u ng=2 as=3.4p   ad=1.9p   ps=21.36u  pd=10.76u   ; straight
xxi1  innx cx  g1  vss  sg13_lv_nmos w=10u  l=0.13u ng=2 as=3.4p   ad=1.9p   ps=21.36u  pd=10.76u   ; crossed
xxi2  inpx cx  g2  vss  sg13_lv_nmos w=10u  l=0.13u ng=2 as=3.4p   ad=1.9p   ps=21.36u  pd=10.76u   ; crossed

* --- input pair ---------------------------------------------------------------
* Each half sits in its own n-well tied to ts: no body effect, and the tail
* keeps 0.33 V at ss, 1.08 V with the inputs at 0.3 V.
xmt   ts  ibl vdd vdd  sg13_lv_pmos w=200u l=1u   ng=20 as=41p    ad=38p    ps=228.2u  pd=207.6u   ; tail 100 uA
xm1   fr  g1  ts  ts   sg13_lv_pmos w=300u l=1u   ng=30 as=60p    ad=57p    ps=332u    pd=311.4u   ; weak inversion, gm/Id 20
xm2   fl  g2  ts  ts   sg13_lv_pmos w=300u l=1u   ng=30 as=60p    ad=57p    ps=332u    pd=311.4u   ; weak inversion, gm/Id 20

* --- fold sinks and NMOS cascodes ---------------------------------------------
* The sinks carry the pair's 50 uA and the cascodes' 17 uA each, at gm/Id
* 11 to 15: the lowest that o1 (Vgs of xm6, 0.36 V at ff, 105 C) leaves
* room for above a cascode in weak inversion.
xm3   fl  ul  vss vss  sg13_lv_nmos w=70u  l=2u   ng=14 as=14.8p  ad=13.3p  ps=85.92u  pd=75.32u   ; sink 67 uA
xm4   fr  ul  vss vss  sg13_lv_nmos w=70u  l=2u   ng=14 as=14.8p  ad=13.3p  ps=85.92u  pd=75.32u   ; sink 67 uA
xm5   nl  t   fl  vss  sg13_lv_nmos w=32u  l=1u   ng=4  as=8.48p  ad=6.08p  ps=50.12u  pd=33.52u   ; weak inversion, low Vdsat
xm6c  nr  t   fr  vss  sg13_lv_nmos w=32u  l=1u   ng=4  as=8.48p  ad=6.08p  ps=50.12u  pd=33.52u   ; weak inversion, low Vdsat

* --- PMOS cascode mirror -------------------------------------------------------
* Self-biased, one resistor chain a branch: PMOS cascode drain d, r1, tap
* q, r1b, NMOS cascode drain n. The diode side's d drives the mirror gate
* pa and its tap the cascode gate pb; the other side's n is o1. r1 sets pb
* 0.16 V below pa, so that xm8 keeps its Vdsat at ff; r1b is short, as
* xm5's drain must stay above fl at ss, where pa sits at 0.54 V.
xm8   sl  pa  vdd vdd  sg13_lv_pmos w=27u  l=1u   ng=3  as=6.48p  ad=6.48p  ps=37.44u  pd=37.44u   ; gm/Id 13, against flicker l=1u
xm9   sr  pa  vdd vdd  sg13_lv_pmos w=27u  l=1u   ng=3  as=6.48p  ad=6.48p  ps=37.44u  pd=37.44u   ; gm/Id 13, against flicker l=1u
xm10  dl  pb  sl  vdd  sg13_lv_pmos w=32u  l=0.5u ng=4  as=8.48p  ad=6.08p  ps=50.12u  pd=33.52u   ; cascode, weak inversion
xm11  dr  pb  sr  vdd  sg13_lv_pmos w=32u  l=0.5u ng=4  as=8.48p  ad=6.08p  ps=50.12u  pd=33.52u   ; cascode, weak inversion
xr1l  dl  ql  vss      rppd         w=0.5u l=18u                                                    ; 9.2 kohm
xr1bl ql  nl  vss      rppd         w=0.5u l=2u                                                     ; 1 kohm
xr1r  dr  qr  vss      rppd         w=0.5u l=18u                                                    ; 9.2 kohm
xr1br qr  nr  vss      rppd         w=0.5u l=2u                                                     ; 1 kohm

* --- side switches --------------------------------------------------------------
* They carry no DC current. pa sits between 0.56 V (ss) and 0.93 V (ff):
* a transmission gate. pb (0.41..0.77 V) and o1 (0.36..0.48 V) need only
* the NMOS. At l=0.13u both halves were nearly off at ss, where the
* threshold is highest at the shortest length: the mirror gate then hung
* on some 30 kohm and the hold stage kept 56 degrees at ss. l=0.5u lowers
* the threshold by 0.15 V. Widths are the least that serve: the junctions
* load the mirror gate and o1, and 6 um on pa and pb cost 1.5 degrees at
* ff. The o1 switch is in series with the first stage's output current,
* outside the Miller loop: its resistance adds only a pole with the
* cascode drains.
xspn  pa  cs  dl  vss  sg13_lv_nmos w=2u   l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u    ; straight: left is the diode
xspp  pa  csb dl  vdd  sg13_lv_pmos w=4u   l=0.5u  ng=1 as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
xsqn  pb  cs  ql  vss  sg13_lv_nmos w=2u   l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
xson  o1  cs  nr  vss  sg13_lv_nmos w=4u   l=0.5u  ng=1 as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u    ; straight: right is the output
xxpn  pa  cx  dr  vss  sg13_lv_nmos w=2u   l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u    ; crossed: right is the diode
xxpp  pa  cxb dr  vdd  sg13_lv_pmos w=4u   l=0.5u  ng=1 as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
xxqn  pb  cx  qr  vss  sg13_lv_nmos w=2u   l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
xxon  o1  cx  nl  vss  sg13_lv_nmos w=4u   l=0.5u  ng=1 as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u    ; crossed: left is the output

* --- second stage -------------------------------------------------------------
* o1 = Vgs of xm6 must clear the sink and the cascode below it at ff,
* 105 C. At l=0.5u the NMOS threshold is 35 mV above that at 1u, which
* buys that room; xm6 stays saturated at out = 0.25 V.
xm7   out pg  vdd vdd  sg13_lv_pmos w=200u l=0.5u ng=20 as=41p    ad=38p    ps=228.2u  pd=207.6u   ; 250 uA, Vdsat 0.15
xm6   out o1  vss vss  sg13_lv_nmos w=25.5u l=0.5u ng=3 as=6.12p  ad=6.12p  ps=35.44u  pd=35.44u   ; gm 2.5 mS at tt

* --- Miller compensation -------------------------------------------------------
* Scaled with the first stage's gm from 1.6 pF and 4.5 kohm, then set
* between settling at ss and margin at ff. At ss O2's falling step and the
* transfer move apart as these two move (t_o2 and t_tr 136 and 109 ns at
* 5 pF, 119 and 115 ns here); a smaller resistor leaves under 62 degrees at
* ff in the hold stage's swap.
xrz   o1  cz  vss      rppd         w=1u   l=4.9u                                                   ; 1.33 kohm, LHP zero
xcc   cz  out          cap_cmim     w=58.6u l=58.6u                                                 ; 5.2 pF

.ends heal_ota
