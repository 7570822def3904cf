# Fingers wider than 10 um fall out of the MOS models

**Seen.** To cut the devices that Magic extracts, one a gate finger (160
in the OTA, 87 in the switch cell), both cells were redrawn with one
finger of up to 32 um for most devices and 20 to 40 um for the rest. The
OTA's `ota_gain` bench then found no gain at two of the three corners:
out never crossed 0.25..0.85 V in the +-3 mV sweep. The schematic with
the new ng alone did the same: at tt the input offset went from 0.2 to
3.2 mV, and the tail carried 7 uA instead of 30.

**Cause.** The kit's PSP parameters are fitted for W = 0.15..10 um a
finger (the header of `sg13g2_moslv_parm.lib`), and the PMOS model
collapses beyond it. At Vsg = 0.5 V, Vsd = 0.6 V, L = 0.5 um, one finger
carries 1.78 uA/um at 10 um, 1.67 at 16 um, 0.62 at 24 um and 0.07 at
40 um; at L = 0.13 um and Vsg = 0.9 V it drops from 74 to 21 uA/um between
10 and 40 um. The NMOS model keeps rising smoothly over the same range
(13.5 to 17.4 uA/um at L = 1 um, Vgs = 0.5 V). Beyond 10 um neither is a
measured figure: both are extrapolations.

**Fix.** No finger is wider than 10 um. Where the old drawing had
narrower fingers they are merged up to that width: in the OTA xmt 6 x 10,
xmb 2 x 10, xmbn 5 x 9.6, xm7 24 x 10, xm7d 3 x 8 and xm6 4 x 10 um; in
the switch cell rst one 4 um finger, pb1r and pb2r one 8 um finger, mb1v
and mb2v 3 x 8 um. The rest already sat at 8 to 10 um (xm1 and xm2
12 x 10, the 32 um NMOS 4 x 8, b3o 12 x 10, b1o and b2o 8 x 9). The
stacked top switches keep two 2 um fingers: one 4 um finger has a lower
threshold in the model and raised the holder's leak at ff, 105 C from
0.314 to 0.336 fC. The extracted views now have 120 and 82 devices, not
160 and 87; fewer than that needs another means than wider fingers.
