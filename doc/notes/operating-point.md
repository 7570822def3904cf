# Whole-circuit transient failed its operating point

**Seen.** The first `convert` run stopped before time zero: gmin and source
stepping both failed and no transient ran.

**Cause.** At the operating point every XSPICE bridge output is 0, so every
switch is open. X and X2 then have no DC path, OTA1 and OTA2 run open loop,
and every capacitor plate floats; the DC problem has no unique answer.

**Fix.** The conversion decks run the transient with `uic`: every node
starts at 0 V, the sequencer's reset word reaches the drivers within a
nanosecond, and the first conversion starts 350 ns later, long after the
OTAs have settled in their idle (follower) state.
