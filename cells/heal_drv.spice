* =============================================================================
* heal_drv.spice : break-before-make driver for one core switch
* =============================================================================

.subckt heal_drv en g gb vdd vss

* --- closing delay -----------------------------------------------------------
* The long NMOS discharges slow only when en rises, and a falling en resets
* it at once. At 105 C the lower mobility offsets the higher supply and the
* lower threshold, so en to g is 1.7 ns at ff, 1.8 ns at tt, 2.5 ns at ss.
xmd1p  slow  en    vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
xmd1n  slow  en    vss  vss  sg13_lv_nmos w=0.3u  l=3u    ng=1  as=0.102p ad=0.102p ps=1.28u   pd=1.28u
xcd    slow  vss   cap_cmim w=4u l=4u
xmd2p  late  slow  vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
xmd2n  late  slow  vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u

* --- closed when en and late are high ----------------------------------------
xmapa  a     en    vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
xmapb  a     late  vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
xmana  a     en    mid  vss  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
xmanb  mid   late  vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

* --- taper to g --------------------------------------------------------------
* sized for a 240 um gate, falls in 0.1 ns
xm1p   b     a     vdd  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
xm1n   b     a     vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
xm2p   c     b     vdd  vdd  sg13_lv_pmos w=6u    l=0.13u ng=2  as=2.04p  ad=1.14p  ps=13.36u  pd=6.76u
xm2n   c     b     vss  vss  sg13_lv_nmos w=3u    l=0.13u ng=1  as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u
xm3p   g     c     vdd  vdd  sg13_lv_pmos w=16u   l=0.13u ng=4  as=4.24p  ad=3.04p  ps=26.12u  pd=17.52u
xm3n   g     c     vss  vss  sg13_lv_nmos w=12u   l=0.13u ng=4  as=3.18p  ad=2.28p  ps=20.12u  pd=13.52u

* --- taper to gb -------------------------------------------------------------
* One stage more than g, so gb trails g by 20 to 90 ps and a dummy turns
* on only after its switch is off.
xm4p   d     c     vdd  vdd  sg13_lv_pmos w=6u    l=0.13u ng=2  as=2.04p  ad=1.14p  ps=13.36u  pd=6.76u
xm4n   d     c     vss  vss  sg13_lv_nmos w=3u    l=0.13u ng=1  as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u
xm5p   gb    d     vdd  vdd  sg13_lv_pmos w=24u   l=0.13u ng=4  as=6.36p  ad=4.56p  ps=38.12u  pd=25.52u
xm5n   gb    d     vss  vss  sg13_lv_nmos w=8u    l=0.13u ng=2  as=2.72p  ad=1.52p  ps=17.36u  pd=8.76u

* --- estimated wiring --------------------------------------------------------
cwg    g     vss   20f
cwgb   gb    vss   20f

.ends heal_drv
