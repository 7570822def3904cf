# Held-output window ended after the swap had begun

**Seen.** The hold-stage bench at ff, 1.08 V, 105 C gave 2.6 LSB of
ripple and an unsettled conversion, all from one sample.

**Cause.** valid and the swap come from the same clock edge. At that
corner the opening switches moved OUT 0.07 ns before valid's bridge
crossed half supply, so the held-output window took in the swap's first
edge.

**Fix.** The window for ripple and conversion time ends 1 ns before
valid falls (`heal/measure.py`, EDGE): 0.16 LSB there.
