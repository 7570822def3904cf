# OTA1's compensation between O2 margin at ff and settling at ss

**Seen.** With the drawn switches and capacitors, OTA1 had 62 degrees in
the first half of O2 at ff_1v32_105 (1.5 pF, 3.7 kohm). 1.8 pF and
5 kohm gave 74 degrees, but the 511 to 512 step at ss_1v08_m20 then came
out 1.78 LSB instead of 1, and the ss bit weights showed a heavy MSB.

**Cause.** The MSB transfer steps OUT1 by 0.125 V. At ss OTA1 slews and
then settles with a slow tail from the larger zero resistor, and X is
still 0.13 mV off its final level when the transferring capacitor leaves
it, so that capacitor delivers more than its charge. The extracted
switch cell adds about 60 fF to OUT1 over the estimate, which slows it
further.

**Fix.** 1.6 pF and 4.5 kohm: 69 degrees at ff, O2 settles to 10 tau in
118 ns at ss. The step at ss is still 0.6 to 0.8 LSB off and stays
listed (`dnl_budget`); a faster OTA1 at ss is the next step.
