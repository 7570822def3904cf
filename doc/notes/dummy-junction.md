# Extracted top plates carry a dummy junction too large

**Seen.** In `build/extracted/heal_sw.spice` the shorted dummies md1v and
md2v have `as=2.0662p ps=27.26u` on one side, against the 0.255 um^2 and
2.18 um that each of their diffusions has (the other side is right). In
`sw_rc` at tt, c1t and c2t read 12.35 fF each; with the dummies' own
junctions they read 10.16 fF.

**Cause.** A device whose source and drain are one net is reported by
Magic with one terminal of no length and no area; ext2spice then gives
that terminal the junction area and perimeter that Magic's extraction
file lists for the net itself (node c1t: 2.0662 um^2, 27.26 um).

**Fix.** None in the layout or the schematic: both are right, and the
extra 2.2 fF (0.07 % of a 3 pF plate) is the same on both plates, so the
`plate_match` row does not see it. The whole-circuit runs on the
extracted view take it as a pessimistic top-plate load.
