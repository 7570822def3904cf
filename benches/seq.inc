* ============================================================================
* seq.inc : supplies, reset and sequencer of the conversion benches
* ============================================================================
* The including deck supplies the clock, code and start sources
* (codes_*.inc), the `seq` d_cosim model, the circuit and the analysis.

* --- supplies and references ------------------------------------------------
vdd    vdd     0  {vdd}
vvr    vr_s    0  {vr}
rvr    vr_s    vr 100
vvcm   vcm_s   0  {vcm}
rvcm   vcm_s   vcm 100
vvcmh  vcmh_s  0  {vcm}
rvcmh  vcmh_s  vcmh 100
iib1   ib1     0  10u
cib1   ib1     0  1p
iib2   ib2     0  10u
cib2   ib2     0  1p

* --- reset ------------------------------------------------------------------------
* The phase clock comes with the code list (codes_*.inc): rising edges at
* 50 ns + n * 100 ns. The first start is seen 5.25 us in, once the OTAs
* have started up from zero, so the first conversion starts at 5.35 us.
vrstn  rstn_s  0  pwl(0 0 120n 0 121n {vdd})
rrstn  rstn_s  rstn_a 100

* --- sequencer (Icarus) -----------------------------------------------------------
* d_cosim reads each port list most significant bit first:
* din = {code[9:0], start, rst_n, clk}, dout = {valid, busy, en[25:0]}.
abin [clk_a rstn_a start_a code0_a code1_a code2_a code3_a code4_a code5_a code6_a
+     code7_a code8_a code9_a]
+    [clk rstn start c0 c1 c2 c3 c4 c5 c6 c7 c8 c9] adc_in
.model adc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

aseq [c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 start rstn clk]
+    [d_valid d_busy d_wi d_cx d_cs d_hr d_hbo d_hbi d_hbx d_hbv d_hao d_hai d_hax d_hav d_b3v d_b3o
+     d_b2o d_b1o d_b2v d_b1v d_b2r d_b1r d_tj d_t2x d_t1x d_t2v d_t1v d_rst] seq

aout [d_rst d_t1v d_t2v d_t1x d_t2x d_tj d_b1r d_b2r d_b1v d_b2v d_b1o d_b2o d_b3o d_b3v
+     d_hav d_hax d_hai d_hao d_hbv d_hbx d_hbi d_hbo d_hr d_cs d_cx d_wi d_busy d_valid]
+    [rst t1v t2v t1x t2x tj b1r b2r b1v b2v b1o b2o b3o b3v
+     hav hax hai hao hbv hbx hbi hbo hr cs cx wi busy valid] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+                         t_rise=0.2n t_fall=0.2n input_load=1f)
