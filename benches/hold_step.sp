HEAL hold stage's memory of the agreement's two steps
* ============================================================================
* hold_step.sp : heal_th from the sequencer, IN at 0, 1023 and the worst code
* ============================================================================
* A block bench of the model, run by model/agree.py through the corner's
* header and netlist. IN steps as in hold.sp (hold_step_input.inc); the
* sequence is that of codes_hold_step.inc: 1023 after 0 and the worst code
* after 1023, each refreshed once. A fresh value minus its refresh is the
* hold stage's memory of the step before it: a full-scale step up at
* ff_1v32_105 drives X2 below ground, where the off top switches conduct.
* The windows are measure.py's: the 90 ns up to 10 ns before the next swap
* (swap k at 5.35 us + k * 5 us + 4.7 us).
* reltol 1e-4: at 1e-3 a swap loses some 0.2 fC to Newton's tolerance.

.include "$ROOT/cells/heal_th.spice"
.include "$ROOT/benches/seq.inc"
.include "$ROOT/benches/codes_hold_step.inc"
.include "$ROOT/benches/hold_step_input.inc"
.model seq d_cosim(simulation="ivlng" delay=0.1n
+                  sim_args=["$ROOT/build/rtl/heal_seq_cosim.vvp"])
.option method=gear reltol=1e-4 vntol=1e-6 abstol=1e-12

* --- IN, as OTA1 drives it ---------------------------------------------------------
rin    in_s    in  500
cin    in      0   40f

* --- hold stage and its load ---------------------------------------------------------
xth    in out vcm vcmh ib2 hav hax hai hao hbv hbx hbi hbo hr wi vdd 0  heal_th
cload  out 0  150f

.control
save v(out)
tran 0.5n 40.1u 0 2n uic
meas tran up_step      avg v(out) from=24.95u to=25.04u
meas tran up_refresh   avg v(out) from=29.95u to=30.04u
meas tran down_step    avg v(out) from=34.95u to=35.04u
meas tran down_refresh avg v(out) from=39.95u to=40.04u
let hold_up = up_step - up_refresh
let hold_down = down_step - down_refresh
echo "hold_up_v = $&hold_up"
echo "hold_down_v = $&hold_down"
.endc
.end
