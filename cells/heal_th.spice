* ============================================================================
* heal_th.spice : ping-pong flip-around track-and-hold around OTA2
* ============================================================================
* One hold capacitor sits in OTA2's feedback (top to X2, bottom to OUT)
* while the other samples IN against Vcm; a swap exchanges them, so OUT
* never returns to Vcm between conversions.  The fresh capacitor's top
* freezes a phase before the swap; at the swap it enters the loop whole,
* while the old one's top goes to Vcm and its bottom stays on OUT for half
* a phase, so no top plate floats while its bottom moves.
*
* The sample is taken against the core's own Vcm, the level that OTA1
* refers OUT1 to, so a slow Vcm error at the freeze cancels. OUT is then
* referred to vcmh, a Vcm feed of the hold stage alone, which the core's
* charge dumps never reach.
*
* X2 has no DC path. Through idle and reset its leakage runs OTA2's
* output to ground; the sequencer's first start hands OTA2's loop to the
* capacitor that tracked IN through the idle, with Cr on vcmh, and X2
* returns to Cr's level before the swap.

.subckt heal_th in out vcm vcmh ib hav hax hai hao hbv hbx hbi hbo hr wi vdd vss

* --- OTA2 and its reference capacitor -------------------------------------------
* At 105 C the gate current of the on X2 switch, of the top's dummy and of
* OTA2's input pair (0.25 nA in all) drooped OUT by 0.8 LSB between
* refreshes. OTA2's other input therefore sits on Cr, sampled from vcmh
* through the swap phase and floating while OUT is held,
* with the same switch, dummy and always-on X2-side device as a hold
* capacitor's top: both inputs droop alike and OUT stays.
* The crossed input pair lies across its own on switches (inpx on X2,
* innx on Cr): across the inputs, it conducted from Cr into X2 while X2
* sat below its level after a full-scale step up
* (doc/notes/step-memory-crossed-switches.md).
xota   xr x2 x2 xr oh ib vdd vss vss vdd vdd vss  heal_ota  ; chopper straight
xcr    xr vss  cap_cmim w=44.72u l=44.72u
xnrv   xr grv vcmh vss      sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrv   xr grvb xr vss       sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnrx   xr vdd xr vss        sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as the on X2 switch

* --- hold capacitors, 3 pF each -----------------------------------------------
* The value drops out of a flip-around stage; 3 pF keeps kT/C within budget.
xcha   ta ba  cap_cmim w=44.72u l=44.72u
xchb   tb bb  cap_cmim w=44.72u l=44.72u

* --- tracking band limit --------------------------------------------------------
* A tracking top meets Vcm through vf. The bypass holds vf at vcm through
* O1 and O2's first phase, while the bottom follows OUT1's steps; for O2's
* last phase the top sees vcm through 15 kohm alone, so that the sample
* takes OTA1's noise through 45 ns rather than OTA1's own loop. The top
* sits at Vcm whatever the code, so the bypass's opening charge is the
* same in every conversion.
xrt    vcm vf vss        rhigh        w=0.5u l=5.5u                                       ; 15 kohm
xnwi   vf  gwi vcm vss   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdwi   vf  gwib vf vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* --- Cha switches -------------------------------------------------------------
* Top switches sit at Vcm (0.3 V): small NMOS.  The on X2 switch sits in
* OTA2's loop, and with X2's capacitance (OTA2's input pair the most of it)
* makes a pole there: at 1 um, slow devices at 1.08 V and -20 C, with bcs
* passives, left the loop 56 deg in hold and 54 in the swap's first half;
* 4 um keeps 66 and 64. X2 sits at Cr's level at every swap, so the old
* one's opening charge is the same each time. Wider, the off one conducts
* more while X2 dips below ground after a full-scale step at ff
* (doc/notes/hold-loop-x2-switch.md). The Vcm switch freezes the
* sample, so it carries a half-size dummy switched in antiphase.
xnav  ta gav vf  vss        sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdav  ta gavb ta vss        sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnax  ta gax x2 vss         sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Bottom gates see 0.3..0.8 V: transmission gates, wide for mid-rail at ss.
* IN: about 5.4 kohm at 0.54 V, ss, -20 C; 3 pF tracks in 16 ns, and at ff
* the 1.4 kohm keeps the 3 pF off OTA1's output near its crossover.  It opens
* on a floating bottom that later meets OUT, so a half-size dummy gate in
* antiphase takes back its channel charge.
xnai  ba gai in vss         sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xpai  ba gaib in vdd        sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xdnai ba gaib ba vss        sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xdpai ba gai ba vdd         sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* OTA2's output oh: in series with 3 pF only against X2's 40 fF, so
* 14 kohm at ss still puts its pole above 250 MHz.  Kept small: the
* overlap charge of its gates, which switch 0.1 ns apart, kicks OUT by
* several mV for a fraction of a ns. A dummy on the OUT side doubled that
* kick, and a resistor in the gate lines let the free capacitor's bottom
* step reach OUT through them.
xnao  ba gao oh  vss       sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xpao  ba gaob oh  vdd      sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* --- Chb switches -------------------------------------------------------------
xnbv  tb gbv vf  vss        sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdbv  tb gbvb tb vss        sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbx  tb gbx x2 vss         sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnbi  bb gbi in vss         sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xpbi  bb gbib in vdd        sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xdnbi bb gbib bb vss        sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xdpbi bb gbi bb vdd         sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xnbo  bb gbo oh  vss       sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xpbo  bb gbob oh  vdd      sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* --- output band limit ----------------------------------------------------------
* Above its loop's crossover OTA2's output stage and Miller resistor see
* only OUT's load, so its noise stays flat to 200 MHz. 1.4 kohm and 9 pF
* outside the loop (13 ns) take it off OUT: the hold stage's part of the
* held-output noise at ff, 105 C was 424 uV with no band limit, 197 uV at
* 3 pF and 136 uV at 9 pF. valid rises two phases after the swap, so
* that OUT settles through it.
xrf    oh  out vss  rppd w=1u l=5.3u
xcf    out vss  cap_cmim w=77.46u l=77.46u

* --- drivers, break-before-make ------------------------------------------------
xdav_  hav gav gavb vdd vss  heal_drv
xdax_  hax gax gaxb vdd vss  heal_drv
xdai_  hai gai gaib vdd vss  heal_drv
xdao_  hao gao gaob vdd vss  heal_drv
xdbv_  hbv gbv gbvb vdd vss  heal_drv
xdbx_  hbx gbx gbxb vdd vss  heal_drv
xdbi_  hbi gbi gbib vdd vss  heal_drv
xdbo_  hbo gbo gbob vdd vss  heal_drv
xdr_   hr  grv grvb vdd vss  heal_drv
xdwi_  wi  gwi gwib vdd vss  heal_drv

* --- estimated wiring ----------------------------------------------------------
cwx2   x2  vss  20f
cwxr   xr  vss  20f
cwin   in  vss  40f
cwoh   oh  vss  40f
cwout  out vss  40f
cwta   ta  vss  10f
cwtb   tb  vss  10f
cwvf   vf  vss  15f
cwba   ba  vss  25f
cwbb   bb  vss  25f

.ends heal_th
