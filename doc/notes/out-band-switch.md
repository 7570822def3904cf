# Switched OUT band limit

**Seen.** To cut OTA2's part of the held-output noise, OUT's band limit
was made switchable: 14 kohm (rhigh) from OTA2's output to OUT for the
hold, with a bypass (20 um transmission gate and 0.7 kohm) closed only
around the swap. The `noise` estimate at ff_1v32_105, 105 C, took the
hold stage's part from 197 to 107 uV. The `hold` bench at tt and
ss_1v08_m20 then read a ripple of 5.7 and 6.1 LSB: the bypass kicked OUT
by +1.1 mV (at 0.3 V) to +1.8 mV (at 0.8 V) when it opened, 100 ns after
valid rose, and the kick decayed through the 42 ns of the quiet band
limit.

**Cause.** The bypass sits at OUT's level, 0.3 to 0.8 V, where at ss,
1.08 V, -20 C a transmission gate needs some 20 um a side to stay near
5 kohm. Its channel charge is about 10 fC a side, and OUT's 3 pF turns
1 fC into 0.33 mV (0.7 LSB). A half-size dummy on OUT's side did not
cancel it: the two halves leave at different levels of OUT. With the
dummies removed and both gates ramped through 200 kohm and 60 fF (about
20 ns), the kick fell to -0.37 mV at 0.3 V and +0.14 mV at 0.8 V, still
0.75 LSB, and `t_conv` at tt read 9.5 us because OUT left the 0.5 LSB band
after valid.

**Fix.** The OUT band limit stays fixed (1.4 kohm, 3 pF). The filter
moved to the tracking capacitor's top, which sits at Vcm whatever the
code: 15 kohm from vcm to the tops' Vcm switches, bypassed by a 2 um NMOS
through O1 and O2's first phase (`wi`). Its opening charge is the same in
every conversion. The `noise` estimate at ff_1v32_105, 105 C, went from
574 to 527 uVrms (OTA1's part at O2 from 253 to 115 uV). The `hold`
bench (`signoff sim signoff/heal.toml hold`, schematic hold stage) gave,
before and after:

| figure | tt before | tt after | ss_1v08_m20 before | ss_1v08_m20 after | ff_1v32_105 after |
|---|---|---|---|---|---|
| err_max_lsb | 0.031 | 0.046 | 0.013 | 0.011 | 0.011 |
| hold_ripple_lsb | 0.084 | 0.097 | 0.117 | 0.102 | 0.107 |
| history_lsb | 0.038 | 0.032 | 0.005 | 0.004 | 0.022 |
| swap_glitch_mv | 4.47 | 2.61 | 11.9 | 8.9 | 4.7 |
| refresh_glitch_mv | 0.70 | 0.97 | 0.73 | 0.86 | 1.46 |

The ff_1v32_105 run before the change was not repeated here.
