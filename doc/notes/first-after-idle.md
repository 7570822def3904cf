# First conversion after reset and a long idle

**Seen.** After reset and a few milliseconds without `start`, the first
conversion held OUT 60 to 105 LSB low for as long as `valid` was high,
and the refresh after it was right. `idle` bench on the whole circuit,
sequencer of commit 654e676, the first 512 against the line of the 0
and 1023 converted after it: 102.8 LSB at ff_1v32_105 after a 3 ms
idle, 105.3 LSB at tt and 62.9 LSB at ss_1v08_m20 after 40 ms. Before
the first start X2 sat at 0.555, 0.616 and 0.429 V (ff after 3 ms, tt
and ss after 40 ms) and OTA2's output at 19 to 23 mV.

**Cause.** Idle and reset hold the same word: the holder between X2 and
OTA2's output, the other hold capacitor's top on Vcm with its bottom
floating, Cr on vcmh. X2 has no DC path, so the gate and junction
currents into it charge the holder, OTA2's output reaches ground (about
0.8 ms at ff, 6 ms at tt, 20 ms at ss) and X2 then leaves Cr's level.
At the first swap the fresh capacitor's top met X2 there, and X2's own
charge went onto it.

**First attempt.** The first start flips `sel`, so that at its RE the
other capacitor, now tracking IN through idle, takes over OTA2's loop
from the idle holder. Hold stage alone (scratch deck with the sequencer,
IN at the code's level, the first held 512 against its refresh): -102.7
LSB became +24.3 LSB at ff after 3 ms, +14.8 LSB at tt after 12 ms.
Cr, floating from RE, went down with X2 (from 0.300 V to 0.093 V within
30 ns at ff) and OTA2 regulated X2 onto it with its output still at
ground.

**Fix.** Cr also samples vcmh through phases 0 and 1 of the first
conversion. X2 is back at Cr's level within 150 ns of RE, with OTA2's
output at 0.25 to 0.27 V (whole circuit, every corner, sequencer of
5fefdac); Cr then floats
for the rest of the conversion as it does before every refresh. Holding Cr
on vcmh up to the swap instead took the droop that Cr shares with X2
out of the first conversion alone (+0.28 LSB against the refresh at ff,
hold stage alone). Whole circuit, `idle` bench with the sequencer of
5fefdac: 0.077, 0.30 and 0.099 LSB after 40 ms at tt, ss_1v08_m20 and
ff_1v32_105, 0.087, 0.32 and 0.089 LSB after 3 ms.

**Again: the idle holder's bottom below ground.** With the fix above the
idle holder went to RESETS at RE, its top from X2 to Vcm with its bottom
floating: at ff_1v32_105 that bottom went to -0.16 V and came back over
some 2 us through the off switches and junctions on it (hold stage
alone, 3 ms idle). The model's transfer deck, then run as the first
conversion after reset, read a residue of the same -0.16 mV at all
three levels at ff_1v32_105 and gave a DNL of 1.04 LSB, INL 0.64 LSB and
an agreement of 0.69 LSB (CI of c871b27), where the same deck with the
hold stage kept as in a refresh gives a DNL of 0.42 and an INL of 0.32
LSB at ff, as before (scratch run).
The idle holder now floats until it tracks at O1, and the model's deck
keeps the holder from idle into RE, as every refresh does. Whole circuit,
`idle` bench: 0.140, 0.301 and 0.234 LSB after 40 ms at tt,
ss_1v08_m20 and ff_1v32_105, 0.193 LSB after 3 ms at ff (CI of 1c406e7
but ff after 40 ms, a run outside CI), where the holder sent to Vcm
gave 0.077, 0.301, 0.099 and 0.089; the largest part
is OUT's settling as valid rises, and the held value 4.7 us later is
within 0.09 LSB of the line at tt and ff.

**Bench.** A 40 ms idle at 2 ns steps is 20 million time points, so the
`idle` bench stops the phase clock through the idle and runs with a
1 us step limit. At tt with a 20 us idle this reads 0.086 LSB where the
2 ns limit of the other whole-circuit benches reads 0.037 (0.083 at
20 ns, 0.065 at 1 us with reltol 1e-4; scratch runs).
