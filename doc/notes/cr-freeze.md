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

## Again with the chopper OTA

**Seen.** With the chopper OTA (filtered bias lines, 100 uA first stage)
and Cr freezing at 48.1, 150 ns after the swap, `held` at ss_1v08_m20
read a history of 0.31 LSB (512 after 0 held 0.11 mV below its refresh)
and the hold stage alone (`hold`) 0.28 LSB.

**Cause.** The same as above, later: after a half-scale step up at ss
OUT still rings by 0.9 mV 150 ns after the swap, and Cr's top moved by
-0.17 mV after its freeze as OTA2 settled. Reltol 1e-4 gave the same
figures, so it is not numerical.

**Fix.** Cr samples until 49.1, 250 ns after the swap and 50 ns after
valid rises. Hold stage alone at ss_1v08_m20 (scratch runs of the `hold`
run's deck with the sequencer changed): history 0.28 LSB frozen at
150 ns, 0.21 at 200 ns, 0.07 at 250 ns. The freeze's own kick moves
OUT by a few uV and is inside the ripple row.
