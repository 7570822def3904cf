* =============================================================================
* heal_drv.spice : break-before-make gate driver for one switch
* =============================================================================
* A rising en reaches g only after the long NMOS has pulled slow down, while
* a falling en lifts slow at once through the short PMOS. Every switch thus
* opens within a few hundred ps of its edge and closes 1.5 to 4 ns later.

.subckt heal_drv en g gb vdd vss

* --- closing delay -----------------------------------------------------------
xmdp   slow  en    vdd  vdd  sg13_lv_pmos w=2u    l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u   ; fast release
xmdn   slow  en    vss  vss  sg13_lv_nmos w=0.3u  l=3u    ng=1  as=0.102p ad=0.102p ps=1.28u   pd=1.28u   ; starved pull-down
xcd    slow  vss   cap_cmim w=3u l=3u                                                                      ; 14 fF, with the gates 30 fF

* --- g, one stage ------------------------------------------------------------
* Sized for the 240 um output gates: under 0.3 ns fall into 0.35 pF at ss.
xmgp   g     slow  vdd  vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p  ad=1.52p  ps=17.36u  pd=8.76u
xmgn   g     slow  vss  vss  sg13_lv_nmos w=6u    l=0.13u ng=2  as=2.04p  ad=1.14p  ps=13.36u  pd=6.76u

* --- gb, from g --------------------------------------------------------------
* gb trails g by one stage, so a dummy turns on only once its switch is off
* and a PMOS half opens just after its NMOS half.
xmbp   gb    g     vdd  vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p  ad=1.52p  ps=17.36u  pd=8.76u
xmbn   gb    g     vss  vss  sg13_lv_nmos w=6u    l=0.13u ng=2  as=2.04p  ad=1.14p  ps=13.36u  pd=6.76u

* --- estimated wiring --------------------------------------------------------
cwg    g     vss   20f
cwgb   gb    vss   20f

.ends heal_drv
