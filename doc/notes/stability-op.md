# The stability bench's operating point by ngspice's fallback

**Seen.** `stability` reached each operating point only through
ngspice's last resort: Newton, dynamic gmin stepping, true gmin stepping
and source stepping all failed, and the transient operating point ran
(six times a run: an `op` and two `ac` at each OUT1 level). Its log
named "singular matrix: check node xk2.vr"; signoff noted the fallback.
One run took some 10 minutes of one thread at ss_1v08_m20 (CI of
402e22d) and 13 minutes in a run beside other work.

**Cause.** Two of them, found by running the bench's parts alone:
- The kit's PSP and r3_cmc models run through OSDI, which gives Newton
  no voltage limiting. From a cold start each 10 uA bias source drives
  its node towards -1e7 V through gmin alone and the models return NaN
  (r3_cmc's "voltage is greater than specified by vmax" warnings on
  the bias resistor); `vr`'s singular-matrix line is where the NaN
  surfaces, not a floating node (it has 100 ohm to its source).
- In the twelve core configurations the hold stage's X2 had no DC path:
  Chb sat in OTA2's feedback, so OTA2 ran open loop at DC and its output
  railed (19 mV at ss, first stage saturated). The bench's comment said
  no hold-stage node floats; X2 did.
The transient fallback runs 10 us, while X's 100 Mohm level path takes
some 300 us with 3 pF, so the points it found were not settled.

**Fix** (in `benches/stability.sp`): `.nodeset` start-up hints for every
OTA's bias and signal nodes (typical levels written from vdd and vcm,
OUT1 and the bottom plates where the configuration's closed switches put
them), and a 100 Mohm path from X2 to OUT that makes OTA2 a follower at
DC (530 kohm of Chb shunts it at 100 kHz; 1 Gohm gives the same margins
to four decimals). Newton now converges directly at tt, ss_1v08_m20 and
ff_1v32_105, with no stepping and no fallback in the logs.

**Effect.** `signoff sim signoff/heal.toml stability` at ss_1v08_m20: 66
seconds against about 10 minutes; ff 1.5 minutes against 9. At ff the
margins stay within 0.04 deg; at ss pm_dac falls from 79.75 to 78.70 deg
and pm_hold from 68.44 to 66.13 deg. The hold-stage configurations, run
alone with the old bench where they converge by gmin stepping to a true
DC point, give the new 68.75 and 66.13 deg, so the old ss figures came
from the unsettled fallback point. The DAC configurations' shift at ss
(up to -1.1 deg) was not checked against a converged old point, since
the old bench never converged there without the fallback.
