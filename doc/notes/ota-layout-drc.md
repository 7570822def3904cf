# OTA layout: pSD gaps between PCells, doubled contacts in the tap rings

**Seen.** The first `build/gds/heal_ota.gds` failed the kit's DRC with
13 pSD.b errors (pSD space or notch under 0.31 um) between PMOS PCells
placed 0.6 um apart: the dummies and halves in the four input wells and
the D xm10 xm8 xm9 xm11 D row. It also had CntB.a, CntB.a1, CntB.b,
CntB.b2 and M1.c1 errors at the corners of the ptap and ntap rings.

**Cause.** Each pmos PCell draws its own pSD 0.18 um beyond its active,
so two PCells 0.6 um apart leave a 0.24 um gap of no pSD. The rings were
drawn as rows and columns that overlapped at the corners, each with its
own contact array; where both arrays fell on the same spot, the
contacts merged into shapes that the deck checks as contact bars.

**Fix.** Each PMOS gets a pSD box 0.5 um beyond its active on both
sides, which closes any gap up to 1 um within a row. The ring columns
now run between the rows instead of across them. DRC is clean, and LVS
matches: the shorted dummies are dropped and the split halves merged.
