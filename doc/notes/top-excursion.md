# A floating hold top went below ground on a full-scale step

**Seen.** With the fresh hold capacitor's bottom moved from IN to OUT
half a phase before the swap, its top floating, code 1023 converted
right after code 0 held 27 LSB low at ff_1v32_105 and 0.8 LSB low at
typical; after 512 or 1022 it was right. Code 1 after 1023 held 2.5 LSB
high at ff. The `convert` list only steps by half scale, so its history
row missed it; the one-bit code runs of `codes` found it.

**Cause.** Moving the bottom from OUT1's new level to OUT's old level
moves the floating top by the same step: 0.5 V down to -0.2 V from 0 to
1023. For 50 ns the top's NMOS junctions were forward biased and its off
switches saw +0.2 V of gate drive, and at 105 C they took charge from X2
and Vcm. The opposite step left the top 0.5 V above its switches' far
side.

**Fix.** No top floats while its bottom moves. The fresh capacitor enters
the loop at the swap in one step (bottom to OUT and top to X2 together),
and the old capacitor's top goes to Vcm while its bottom stays on OUT for
half a phase (`doc/design.md`, section 6).
