# Held output drooped 0.8 LSB between refreshes at 105 C

**Seen.** In `convert` at ff_1v32_105 OUT fell linearly by 0.16 LSB/us
while valid was high, 0.8 LSB before the next refresh; at typical
0.03 LSB/us.

**Cause.** About 0.24 nA flowed into the hold capacitor's top: the gate
current of the closed 1 um X2 switch and of the top's dummy, whose gates
sit 1 V above the plate, and of OTA2's 120 um input device. Removing the
dummy in a hold-only deck cut the droop by 0.047 LSB/us; the input
device's gate current was 97 pA.

**Fix.** OTA2's other input no longer sits on vcmh but on a 3 pF
reference capacitor Cr with the same leakage paths as a hold capacitor's
top (a sampling switch with its dummy and an always-on 1 um device). Cr
is sampled from vcmh in the half-phase in which the fresh hold capacitor
reaches OUT, and floats while OUT is held, so both inputs droop alike:
0.005 LSB/us at ff_1v32_105 in the same deck.
