# The first result after a full-scale step up, 1.09 LSB off at ff

**Seen.** The whole-circuit `step` bench (0, 1023 and its refresh, then
992 after 0) read the first 992 1.09 LSB below the line through 0 and
the refreshed 1023 while `valid` was high at ff_1v32_105, and 1.08 LSB
at ff, 1.08 V, 105 C (scratch runs on 3b7b8bb). The refresh of 992
read -0.53 LSB. The hold stage alone (IN stepped to the ideal levels,
extracted OTA) held 992 after 0 161 uV (0.33 LSB) below its refresh and
1023 after 0 225 uV below, at ff_1v32_105. That memory adds to the
code's own error near full scale, and the sum passed 1 LSB. The other
whole-circuit benches step by half scale at most.

**Cause.** When the fresh capacitor enters OTA2's loop, X2 drops by
most of the step and comes back only as fast as OTA2 slews: after a
full-scale step up, X2 sat below 0.1 V for some 15 ns and below 0.2 V
for some 45 ns. Every off NMOS between X2 or the fresh top and a node
near Vcm then has its source within a few tens of mV of its 0 V gate,
and at 105 C with fast devices it conducts into the held charge. Runs of the hold stage at
ff_1v32_105 with one set of gates at -0.3 V in turn (scratch, not a
circuit change) named the paths, as the held 1023 after 0 against its
refresh:

| gates at -0.3 V | 1023 after 0 (uV) | 992 after 0 (uV) |
|---|---|---|
| none | -225 | -161 |
| OTA2's crossed input switches (`cx`) | -56 | -32 |
| the X2 switches | -187 | -133 |
| the tops' Vcm switches | -208 | -148 |

OTA2 is tied straight, so its two crossed input switches (10 um each,
gate at ground) lie across its inputs, from Cr, held at vcmh through the
swap, to X2. They carried some three quarters of the charge.

**Fix.** The crossed pair takes its inputs on pins of its own (`inpx`,
`innx`). OTA1, chopped, ties them to `inp` and `inn` as before. OTA2 ties
`inpx` to X2 and `innx` to Cr, so that each off device lies across its
own input's on switch and nothing lies between X2 and Cr. The OTA was
redrawn with the two pins (Metal2 tracks of their own in the input switch
row); DRC, LVS and the gain row pass (`signoff run signoff/heal_ota.toml`).
Hold stage alone, 992 after 0 against its refresh, before and after:

| corner | before (uV) | after (uV) |
|---|---|---|
| ff_1v32_105 | -161 | -31 |
| ff, 1.08 V, 105 C | -114 | +7 |
| tt | +70 | +70 |
| ss_1v08_m20 | +86 | +85 |

The positive memory at tt and ss_1v08_m20 did not move with either this
change or the attempt below; its cause was not looked into here.

**Attempt left out.** The OUT gates closed through 60 kohm and 200 fF
(a pull-down and a pull-up kept them quick to open), so that the fresh
bottom joins OTA2 while it slews and X2 dips less. With the fix above it
moved 992 after 0 from -31 to -11 uV at ff_1v32_105 but from +7 to +33
uV at ff, 1.08 V, 105 C. 125 kohm left OUT 0.5 LSB off when `valid` rose
at ss_1v08_m20. Not kept.
