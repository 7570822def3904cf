# Held output kicked by its own Vcm filter

**Seen.** In `convert` at typical OUT moved by up to 0.1 V while it should
hold, and after each swap it decayed with a 100 ns time constant towards a
value several mV off.

**Cause.** A 50 kohm / 2 pF low-pass had been put in front of OTA2's input
and of the hold capacitors' top switches, to keep the core's Vcm spikes
off OUT. When the free hold capacitor starts tracking OUT1 its bottom jumps
by up to 0.5 V, and its 3 pF top, held on the filtered node, dumped that
step into the 2 pF filter capacitor.

**Fix.** Only OTA2's input takes the filtered Vcm; the sampling tops stay on
Vcm itself (`cells/heal_th.spice`).

**Later.** The filtered Vcm still carried the core's charge dumps onto OUT
with a 100 ns tail, and a conversion remembered the previous code. The
filter was removed: OTA2 now refers OUT to a Vcm feed of the hold stage
alone (vcmh), held on a reference capacitor between refreshes
(`hold-droop.md`), while the sampling tops stay on the core's Vcm.
