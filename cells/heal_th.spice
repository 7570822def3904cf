* ============================================================================
* heal_th.spice : ping-pong flip-around track-and-hold around OTA2
* ============================================================================
* One hold capacitor sits in OTA2's feedback (top to X2, bottom to OUT)
* while the other samples IN against Vcm; a swap exchanges them, so OUT
* never returns to Vcm between conversions.

.subckt heal_th in out vcm ib hav hax hai hao hbv hbx hbi hbo vdd vss

* --- quiet Vcm -------------------------------------------------------------------
* The core dumps charge into Vcm every half-phase; OUT would follow those
* spikes through OTA2's input.  OTA2 takes Vcm through a 50 kohm, 2 pF
* low-pass (100 ns), which carries no DC current.  The sampling tops stay
* on Vcm itself: a tracking capacitor's bottom step would kick the filter.
xrf    vcm vcmq vss  rppd w=0.5u l=100u
xcf    vcmq vss  cap_cmim w=36.5u l=36.5u

* --- OTA2 ---------------------------------------------------------------------
xota   vcmq x2 out ib vdd vss  heal_ota

* --- hold capacitors, 3 pF each -----------------------------------------------
* The value drops out of a flip-around stage; 3 pF keeps kT/C within budget.
xcha   ta ba  cap_cmim w=44.72u l=44.72u
xchb   tb bb  cap_cmim w=44.72u l=44.72u

* --- Cha switches -------------------------------------------------------------
* Top switches sit at Vcm (0.3 V): small NMOS.  X2's are minimum width,
* since their charge lands on X2 while OTA2 is open during the swap.  The
* Vcm switch freezes the sample, so it carries a half-size dummy switched
* in antiphase.
xnav  ta gav vcm vss        sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdav  ta gavb ta vss        sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnax  ta gax x2 vss         sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Bottom gates see 0.3..0.8 V: transmission gates, wide for mid-rail at ss.
* IN: about 2.7 kohm at 0.54 V, ss, -20 C; 3 pF tracks in ~8 ns.
xnai  ba gai in vss         sg13_lv_nmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
xpai  ba gaib in vdd        sg13_lv_pmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
* OUT: in series with 3 pF only against X2's 40 fF, so 14 kohm at ss
* still puts its pole above 250 MHz.  Kept small: its gate edges kick the
* 150 fF on OUT during the swap.
xnao  ba gao out vss        sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xpao  ba gaob out vdd       sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* --- Chb switches -------------------------------------------------------------
xnbv  tb gbv vcm vss        sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdbv  tb gbvb tb vss        sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbx  tb gbx x2 vss         sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbi  bb gbi in vss         sg13_lv_nmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
xpbi  bb gbib in vdd        sg13_lv_pmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
xnbo  bb gbo out vss        sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xpbo  bb gbob out vdd       sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* --- drivers, break-before-make ------------------------------------------------
xdav_  hav gav gavb vdd vss  heal_drv
xdax_  hax gax gaxb vdd vss  heal_drv
xdai_  hai gai gaib vdd vss  heal_drv
xdao_  hao gao gaob vdd vss  heal_drv
xdbv_  hbv gbv gbvb vdd vss  heal_drv
xdbx_  hbx gbx gbxb vdd vss  heal_drv
xdbi_  hbi gbi gbib vdd vss  heal_drv
xdbo_  hbo gbo gbob vdd vss  heal_drv

* --- estimated wiring ----------------------------------------------------------
cwx2   x2  vss  20f
cwin   in  vss  40f
cwout  out vss  40f
cwta   ta  vss  10f
cwtb   tb  vss  10f
cwba   ba  vss  25f
cwbb   bb  vss  25f

.ends heal_th
