* ============================================================================
* heal_ota.spice : two-stage Miller OTA, PMOS folded-cascode input
* ============================================================================
* Stage 1 is a PMOS-input folded cascode with a self-biased PMOS cascode
* mirror; stage 2 is an NMOS common source with a PMOS current-source load.
* Bias: the bench pulls 10 uA out of ib (about 345 uA from vdd at tt, 1.2 V).
* OTA2 may run from 7 uA (about 237 uA) with more phase margin.
* ng is the finger count drawn in layout/heal_ota.py: fingers up to 10 um,
* the width range of the kit's MOS models, so that the extracted view has
* few devices. as, ad, ps and pd are the kit's values for that ng.

.subckt heal_ota inp inn out ib vdd vss

* --- bias ---------------------------------------------------------------------
* Each bias diode drives its gate line through 100 kohm, with 2 pF on the
* line: the diodes' noise stops at 0.8 MHz, below the loop's band. pg is the
* exception (see below).
xmb   ib  ib  vdd vdd  sg13_lv_pmos w=20u  l=1u   ng=2  as=6.8p   ad=3.8p   ps=41.36u  pd=20.76u   ; 10 uA in, 10u fingers as xmt
xrib  ib  ibl vss      rppd         w=0.5u l=195u                                                   ; 100 kohm
xcib  ibl vdd          cap_cmim     w=36.5u  l=36.5u                                                ; 2 pF
xmbn  t   ibl vdd vdd  sg13_lv_pmos w=48u  l=1u   ng=5  as=10.56p ad=10.56p ps=59.8u   pd=59.8u    ; 24 uA string
xr2   t   u   vss      rppd         w=0.5u l=12u                                                    ; 6 kohm, 0.15 V
xmdn  u   u   vss vss  sg13_lv_nmos w=32u  l=2u   ng=4  as=8.48p  ad=6.08p  ps=50.12u  pd=33.52u   ; sink gate diode
xru   u   ul  vss      rppd         w=0.5u l=195u                                                   ; 100 kohm
xcu   ul  vss          cap_cmim     w=36.5u  l=36.5u                                                ; 2 pF
* The load gate pg must not sit on ib: the 240u load would make ib a node
* of some 20 ns, and its Cgd to out then leaves a slow tail in every step.
xm7n  n7  ul  vss vss  sg13_lv_nmos w=32u  l=2u   ng=4  as=8.48p  ad=6.08p  ps=50.12u  pd=33.52u   ; 24 uA for pg
xm7c  pg  t   n7  vss  sg13_lv_nmos w=32u  l=1u   ng=4  as=8.48p  ad=6.08p  ps=50.12u  pd=33.52u   ; holds n7 at sink Vds
xm7d  pg  pg  vdd vdd  sg13_lv_pmos w=24u  l=0.5u ng=3  as=5.76p  ad=5.76p  ps=33.44u  pd=33.44u   ; load gate diode
* Noise on pg reaches out through xm7 at ten times the diode's current;
* 1 pF on pg halves that power. pg stays on its diode: behind 100 kohm,
* xm7's Cgd makes out's every step a 1.6 MHz doublet in the second stage
* (195 ns settling at ss, doc/notes/pg-line-filter.md).
xcg   pg  vdd          cap_cmim     w=25.8u  l=25.8u                                                ; 1 pF

* --- input pair ---------------------------------------------------------------
* Each half sits in its own n-well tied to ts: no body effect, and the tail
* keeps 0.34 V at ss, 1.08 V with the inputs at 0.3 V.
xmt   ts  ibl vdd vdd  sg13_lv_pmos w=60u  l=1u   ng=6  as=14.4p  ad=11.4p  ps=82.88u  pd=62.28u   ; tail 30 uA
xm1   fr  inp ts  ts   sg13_lv_pmos w=120u l=1u   ng=12 as=25.8p  ad=22.8p  ps=145.16u pd=124.56u  ; weak inversion, gm/Id 22
xm2   fl  inn ts  ts   sg13_lv_pmos w=120u l=1u   ng=12 as=25.8p  ad=22.8p  ps=145.16u pd=124.56u  ; weak inversion, gm/Id 22

* --- fold sinks and NMOS cascodes ---------------------------------------------
* NMOS intrinsic gain is only 25..30 here, so this side sets stage-1 gain.
xm3   fl  ul  vss vss  sg13_lv_nmos w=32u  l=2u   ng=4  as=8.48p  ad=6.08p  ps=50.12u  pd=33.52u   ; sink 24 uA
xm4   fr  ul  vss vss  sg13_lv_nmos w=32u  l=2u   ng=4  as=8.48p  ad=6.08p  ps=50.12u  pd=33.52u   ; sink 24 uA
xm5   nd  t   fl  vss  sg13_lv_nmos w=32u  l=1u   ng=4  as=8.48p  ad=6.08p  ps=50.12u  pd=33.52u   ; weak inversion, low Vdsat
xm6c  o1  t   fr  vss  sg13_lv_nmos w=32u  l=1u   ng=4  as=8.48p  ad=6.08p  ps=50.12u  pd=33.52u   ; weak inversion, low Vdsat

* --- PMOS cascode mirror -------------------------------------------------------
* Self-biased: r1 sets the cascode gate pb 0.1 V below the mirror gate pa.
* r1b lowers the diode-side cascode drain toward the o1 level, which halves
* the systematic offset at ff, 105 C.
* The mirror's 1/f noise reaches OUT at OTA1's offset gain of 12, hence
* l=1u: 12 uV a device from 1 Hz to 100 kHz at ff, 105 C, against 19 uV
* at 0.5u. Longer costs phase margin at ff through the larger pa node.
xm8   sl  pa  vdd vdd  sg13_lv_pmos w=6u   l=1u   ng=1  as=2.04p  ad=2.04p  ps=12.68u  pd=12.68u   ; large Vsg, room for xm10
xm9   sr  pa  vdd vdd  sg13_lv_pmos w=6u   l=1u   ng=1  as=2.04p  ad=2.04p  ps=12.68u  pd=12.68u   ; large Vsg, room for xm11
xm10  pa  pb  sl  vdd  sg13_lv_pmos w=32u  l=0.5u ng=4  as=8.48p  ad=6.08p  ps=50.12u  pd=33.52u   ; cascode, weak inversion
xm11  o1  pb  sr  vdd  sg13_lv_pmos w=32u  l=0.5u ng=4  as=8.48p  ad=6.08p  ps=50.12u  pd=33.52u   ; cascode, weak inversion
xr1   pa  pb  vss      rppd         w=0.5u l=24u                                                    ; 12 kohm
xr1b  pb  nd  vss      rppd         w=0.5u l=19u                                                    ; 10 kohm, for xm8's larger Vsg

* --- second stage -------------------------------------------------------------
* o1 = Vgs of xm6 must clear both NMOS below it at ff, 105 C, while xm6 stays
* saturated at out = 0.25 V: the reason for l=1u and 40u.
xm7   out pg  vdd vdd  sg13_lv_pmos w=240u l=0.5u ng=24 as=48.6p  ad=45.6p  ps=269.72u pd=249.12u  ; 240 uA, Vdsat 0.14
xm6   out o1  vss vss  sg13_lv_nmos w=40u  l=1u   ng=4  as=10.6p  ad=7.6p   ps=62.12u  pd=41.52u   ; gm 2.3 mS at tt

* --- Miller compensation -------------------------------------------------------
* Set between the first half of O2 at ff, 105 C (C3 and C1 || C2 in
* feedback, the tracking capacitor on OUT1), where 1.5 pF and 3.7 kohm
* left 62 degrees with the drawn switches and capacitors, and the MSB
* transfer at ss, -20 C, which 1.8 pF and 5 kohm left unsettled: 69
* degrees, and O2 settles to 10 tau in 118 ns at ss.
xrz   o1  cz  vss      rppd         w=1u   l=17u                                                    ; 4.5 kohm, LHP zero
xcc   cz  out          cap_cmim     w=32.66u l=32.66u                                               ; 1.6 pF

.ends heal_ota
