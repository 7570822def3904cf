HEAL held output against a comparator-like kickback
* ============================================================================
* kickback.sp : heal_th holds code 512, OUT kicked by 10 fC up and down
* ============================================================================
* The droop monitor's comparator kicks charge back into OUT when its latch
* fires and when it resets. OUT's 1.4 kohm band limit sits outside OTA2's
* loop, so the kick lands on OUT's 9 pF and drains back through the
* 1.4 kohm into OTA2's output. The hold stage converts 512 from the
* sequencer (IN at its ideal level through OTA1's closed-loop output
* resistance, as in hold.sp); OUT is held from 10.25 us. At 11.0 us a 1 V,
* 0.1 ns step through 100 ohm drives an 11.7 fF kit MIM capacitor into OUT
* (10.5 to 12.7 fC over the corners, a latch firing), at 12.5 us the step
* returns (the reset).
* heal.kickback gives the charge, OUT's largest step and the time OUT
* takes to come back within 0.5 LSB of its value before each kick.

.include "$ROOT/cells/heal_th.spice"
.include "$ROOT/benches/seq.inc"
.include "$ROOT/benches/codes_kick.inc"
.include "$ROOT/benches/kick_input.inc"
.model seq d_cosim(simulation="ivlng" delay=0.1n
+                  sim_args=["$ROOT/build/rtl/heal_seq_cosim.vvp"])
.option method=gear reltol=1e-3 vntol=1e-6 abstol=1e-12

* --- IN, as OTA1 drives it ---------------------------------------------------------
rin    in_s    in  500
cin    in      0   40f

* --- hold stage and its load ---------------------------------------------------------
xth    in out vcm vcmh ib2 hav hax hai hao hbv hbx hbi hbo hr wi vdd 0  heal_th
cload  out 0  150f

* --- the kick: 1 V on 2.75 um x 2.75 um of MIM (11.3 fF area, 0.4 fF edge at tt; -10 %
* at ff_1v32_105, so every corner kicks at least 10 fC) ---------------------------
vkick  kick_s  0  pwl(0 0 11000n 0 11000.1n 1 12500n 1 12500.1n 0)
rkick  kick_s  kick 100
xck    kick    out  cap_cmim w=2.75u l=2.75u

.control
set wr_singlescale
set wr_vecnames
save v(out) v(valid) v(kick_s) i(vkick)
tran 0.1n 14u 0 1n uic
let kick = v(kick_s)
let kick_i = i(vkick)
wrdata kickback.txt v(out) v(valid) kick kick_i
.endc
.end
