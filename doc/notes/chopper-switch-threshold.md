# Chopper side switches at the kit's shortest length

**Seen.** With heal_ota's side switches (mirror gate pa, cascode gate pb
and o1, one set a chopper state) drawn at l=0.13u, 1 um on pa and pb and
2 um on o1, the `stability` bench at ss_1v08_m20 gave 56.1 degrees in
the hold stage's swap and 59.0 in hold, against 67.3 and 70.8 before the
chopper; ff_1v32_105 and tt kept 62.6 and 68.2 degrees.

**Cause.** The NMOS threshold of the kit is highest at the shortest
length (0.48 V at ss, -20 C, at l=0.13u against 0.33 V at 0.5u, before
the body effect), and the PMOS one likewise (0.51 against 0.43 V). At
ss, 1.08 V the mirror gate sits at 0.56 V and o1 at 0.48 V, so both
halves of each gate were nearly off: the diode connection of the PMOS
mirror ran through some 30 kohm, which moved the mirror's pole from
above 100 MHz into the loop's band.

**Fix.** The side switches are drawn at l=0.5u: a transmission gate of
2 um NMOS and 4 um PMOS on pa, which spans 0.56 to 0.93 V over the
corners, and NMOS alone on pb (2 um, 0.41 to 0.77 V) and o1 (4 um, 0.36
to 0.48 V). The hold stage then keeps 65.3 degrees at ss and OTA1 76.1
(`stability` at ss_1v08_m20, scratch bench with the straight state).
Wider switches load pa and o1 with junction capacitance: 6 um on pa and
pb cost 1.5 degrees at ff and stretched O2's settling at ss by 30 ns.
