# Reference capacitor frozen too early or sampled too soon

**Seen.** In the hold-stage bench at ss_1v08_m20, 512 read -0.74 LSB
after 0 and +0.24 LSB after 1023 (0.98 LSB of history) while Cr opened
half a phase after the swap. Sampled in the half phase before the swap
instead, it made OUT jump at 45.1 by the old capacitor's droop, 0.6 LSB
at ff, with valid still high.

**Cause.** OTA2 is still settling from the swap's step 50 ns after it at
ss, and its input pair couples that tail into the floating Cr. Sampling
Cr before the swap removes Cr's droop while the old hold capacitor keeps
its own, so the two no longer cancel.

**Fix.** Cr samples vcmh through the whole swap phase only, and freezes
at the next edge, once OTA2 has settled: 0.02 LSB of history in the same
bench at every corner.
