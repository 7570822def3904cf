# Stability bench lost its operating point at ss

**Seen.** With OTA1's loops built from `heal_sw`, `heal_caps` and
`heal_th` themselves, the `stability` bench at ss_1v08_m20 printed no
pm_hold_deg. gmin and source stepping failed with a singular matrix at
the Miller node or inside a kit resistor, and the transient fallback left
OTA2's loops without a crossover.

**Cause.** Several plates float in some configurations (the holder's top
during a transfer, both tops during a share, a resting hold capacitor's
bottom). At -20 C their off switches conduct almost nothing, and the
default sparse solver could not find the operating point of eight
circuits at once.

**Fix.** The floating plates get 1 Gohm paths to Vcm, which set the DC
point only; in every OTA1 configuration one hold capacitor tracks OUT1
(the heavier load), so that no hold-stage node floats; the hold-stage
configurations are built without floating nodes; and the bench uses KLU,
which finds the operating point at all three corners.

**Seen again.** With heal_ota's bias lines behind 100 kohm and 2 pF
(the quiet-bias step of `doc/notes/ota-noise.md`), the first operating
point of the `stability` bench failed once at ss_1v08_m20 and once at tt
("Transient op failed, timestep too small"), the second pass finding
its point. A scratch copy with `.option rshunt=1e12` found both.

**Fix.** The bench sets rshunt=1e12: 1 pS from every node to ground,
far below any conductance of the loops it measures (X's DC path is
already 100 Mohm).
