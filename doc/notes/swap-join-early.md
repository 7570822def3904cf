# Joining the fresh hold capacitor to X2 early moved OUT by 5 mV

**Seen.** A first version of the quiet swap froze the tracking top, then
opened its bottom from IN and joined its top to X2 half a phase before
the swap. During that half phase OUT, still held and with valid high,
stepped by about -5 mV at code 1023 and recovered only at the swap.

**Cause.** With both plates floating, the 40 um IN gate's opening charge
(about 15 fC at 0.78 V) moves the whole capacitor; joining its top to X2
then shares that charge with the old capacitor's loop. Once the top is
joined, the top's charge is no longer what is conserved, so the gate's
charge also ends up in the new sample.

**Fix.** The top stays floating until the swap: the bottom moves from IN
to OUT first, inside the old capacitor's closed loop, and the swap moves
only the two 1 um X2 switches. valid is low from the freeze to the end
of the swap phase, and half-size dummies on the IN and OUT gates take
back their channel charge.

**Later.** Moving the bottom first let a floating top swing below ground
on full-scale steps (`top-excursion.md`); the fresh capacitor now enters
the loop at the swap in one step, and the OUT-side dummies were removed.
