HEAL sequencer co-simulation smoke test, one conversion of code 0x155
* ============================================================================
* seq_smoke.sp : heal_seq in Icarus driving inverter loads
* ============================================================================
* Rising clock edges at 50 ns + n * 100 ns.  start is seen at 250 ns, so
* phase 0 begins at 350 ns.  Times below are taken from that edge at vdd/2.

.option method=gear reltol=1e-4

* ============================================================================
* Supply and logic inputs
* ============================================================================
vdd     vdd      0  {vdd}

vclk    clk_s    0  pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk    clk_s    clk   100
vrstn   rstn_s   0  pwl(0 0 120n 0 121n {vdd})
rrstn   rstn_s   rstn  100
vstart  start_s  0  pwl(0 0 200n 0 201n {vdd} 300n {vdd} 301n 0)
rstart  start_s  start 100

* code 0x155 = 01 0101 0101
vc9     c9_s     0  pwl(0 0)
vc8     c8_s     0  pwl(0 0 150n 0 151n {vdd})
vc7     c7_s     0  pwl(0 0)
vc6     c6_s     0  pwl(0 0 150n 0 151n {vdd})
vc5     c5_s     0  pwl(0 0)
vc4     c4_s     0  pwl(0 0 150n 0 151n {vdd})
vc3     c3_s     0  pwl(0 0)
vc2     c2_s     0  pwl(0 0 150n 0 151n {vdd})
vc1     c1_s     0  pwl(0 0)
vc0     c0_s     0  pwl(0 0 150n 0 151n {vdd})
rc9     c9_s     c9    100
rc8     c8_s     c8    100
rc7     c7_s     c7    100
rc6     c6_s     c6    100
rc5     c5_s     c5    100
rc4     c4_s     c4    100
rc3     c3_s     c3    100
rc2     c2_s     c2    100
rc1     c1_s     c1    100
rc0     c0_s     c0    100

* --- input pins, estimated wiring ---------------------------------------------
cwclk   clk      0  10f
cwrstn  rstn     0  10f
cwstart start    0  10f
cwc9    c9       0  10f
cwc8    c8       0  10f
cwc7    c7       0  10f
cwc6    c6       0  10f
cwc5    c5       0  10f
cwc4    c4       0  10f
cwc3    c3       0  10f
cwc2    c2       0  10f
cwc1    c1       0  10f
cwc0    c0       0  10f

* ============================================================================
* Sequencer in Icarus
* ============================================================================
* One threshold at vdd/2: an adc_bridge reads X between in_low and in_high,
* and Verilog takes 0 -> x -> 1 as two rising edges.
.model adc_pin adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model dac_pin dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                          t_rise=0.2n t_fall=0.2n)
.model seq     d_cosim    (simulation="ivlng" delay=0.1n
+                          sim_args=["$ROOT/build/rtl/heal_seq_cosim.vvp"])

* d_cosim reads each list most significant bit first: din[12] is c9.
ain   [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 start rstn clk]
+     [d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_start d_rstn d_clk]  adc_pin
aseq  [d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_start d_rstn d_clk]
+     [d_valid d_busy d_en21 d_en20 d_en19 d_en18 d_en17 d_en16 d_en15 d_en14
+      d_en13 d_en12 d_en11 d_en10 d_en9 d_en8 d_en7 d_en6 d_en5 d_en4 d_en3
+      d_en2 d_en1 d_en0]  seq
aout  [d_valid d_busy d_en21 d_en20 d_en19 d_en18 d_en17 d_en16 d_en15 d_en14
+      d_en13 d_en12 d_en11 d_en10 d_en9 d_en8 d_en7 d_en6 d_en5 d_en4 d_en3
+      d_en2 d_en1 d_en0]
+     [valid busy en21 en20 en19 en18 en17 en16 en15 en14 en13 en12 en11 en10
+      en9 en8 en7 en6 en5 en4 en3 en2 en1 en0]  dac_pin

* ============================================================================
* Loads, one small inverter an output
* ============================================================================
.subckt seq_load in out vdd vss
xmn   out in vss vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp   out in vdd vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cw    out vss  2f
.ends seq_load

xlvalid valid nvalid vdd 0  seq_load
xlbusy  busy  nbusy  vdd 0  seq_load
xl0     en0   nen0   vdd 0  seq_load
xl1     en1   nen1   vdd 0  seq_load
xl2     en2   nen2   vdd 0  seq_load
xl3     en3   nen3   vdd 0  seq_load
xl4     en4   nen4   vdd 0  seq_load
xl5     en5   nen5   vdd 0  seq_load
xl6     en6   nen6   vdd 0  seq_load
xl7     en7   nen7   vdd 0  seq_load
xl8     en8   nen8   vdd 0  seq_load
xl9     en9   nen9   vdd 0  seq_load
xl10    en10  nen10  vdd 0  seq_load
xl11    en11  nen11  vdd 0  seq_load
xl12    en12  nen12  vdd 0  seq_load
xl13    en13  nen13  vdd 0  seq_load
xl14    en14  nen14  vdd 0  seq_load
xl15    en15  nen15  vdd 0  seq_load
xl16    en16  nen16  vdd 0  seq_load
xl17    en17  nen17  vdd 0  seq_load
xl18    en18  nen18  vdd 0  seq_load
xl19    en19  nen19  vdd 0  seq_load
xl20    en20  nen20  vdd 0  seq_load
xl21    en21  nen21  vdd 0  seq_load

* ============================================================================
* Run and figures
* ============================================================================
.control
set num_threads=1
save vdd clk busy valid nen4 en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11
+    en12 en13 en14 en15 en16 en17 en18 en19 en20 en21
tran 0.1n 5.1u
let mid = 0.5 * v(vdd)[0]
let ok = 1

* --- phase 0 edge ---------------------------------------------------------------
let t_re = -1
meas tran t_re when v(clk)=$&mid rise=4
if t_re < 0
  echo "error: no fourth clock edge"
  quit 1
end

* --- idle word after reset: rst t1v t2v b1v b2v b3o hax hao hbv ----------------
let idle_mismatches = 0
foreach bit 0 1 2 8 9 12 15 17 18
  let level = -1
  meas tran level find v(en$bit) at=300n
  if level < mid
    let idle_mismatches = idle_mismatches + 1
  end
end
foreach bit 3 4 5 6 7 10 11 13 14 16 19 20 21
  let level = -1
  meas tran level find v(en$bit) at=300n
  if level > mid | level < -0.5
    let idle_mismatches = idle_mismatches + 1
  end
end
echo "idle_mismatches = $&idle_mismatches"

* --- first transfers: C2 at phase 2 half 1 (0-bit), C1 at phase 4 half 0 -------
let t2x = -1
meas tran t2x when v(en4)=$&mid rise=1
if t2x > 0
  let figure = (t2x - t_re) * 1e9
  echo "t2x_rise_ns = $&figure"
  let figure = (t2x - t_re) * 1e9 - 250
  echo "clk_to_en_ns = $&figure"
else
  echo "error: t2x never rises"
  let ok = 0
end
let t1x = -1
meas tran t1x when v(en3)=$&mid rise=1
if t1x > 0
  let figure = (t1x - t_re) * 1e9
  echo "t1x_rise_ns = $&figure"
end
let inv = -1
meas tran inv when v(nen4)=$&mid fall=1
if inv > 0
  let figure = (inv - t_re) * 1e9
  echo "load_t2x_fall_ns = $&figure"
end

* --- t2x pulses: five 0-bits and five 1-bits on C2, one in O2 -------------------
let pulses = 0
let more = 1
while more > 0
  let edge = -1
  let k = pulses + 1
  meas tran edge when v(en4)=$&mid rise=$&k
  if edge > 0
    let pulses = k
  else
    let more = 0
  end
end
echo "t2x_pulses = $&pulses"

* --- busy, valid, swap -------------------------------------------------------------
let b_up = -1
let b_down = -1
let v_up = -1
let swap = -1
meas tran b_up when v(busy)=$&mid rise=1
meas tran b_down when v(busy)=$&mid fall=1
meas tran v_up when v(valid)=$&mid rise=1
meas tran swap when v(en21)=$&mid rise=1
if b_up > 0
  let figure = (b_up - t_re) * 1e9
  echo "busy_rise_ns = $&figure"
end
if b_down > b_up
  let figure = (b_down - b_up) * 1e6
  echo "busy_high_us = $&figure"
end
if v_up > 0
  let figure = (v_up - t_re) * 1e6
  echo "valid_rise_us = $&figure"
end
if swap > 0
  let figure = (swap - t_re) * 1e6
  echo "hbo_rise_us = $&figure"
end
if b_up < 0 | b_down < 0 | v_up < 0 | swap < 0
  echo "error: busy, valid or the swap never moved"
  let ok = 0
end
if ok = 0
  quit 1
end
quit 0
.endc
.end
