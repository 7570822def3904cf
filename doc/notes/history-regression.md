# History at tt after the OUT band limit

**Seen.** After the quieter OTA and the 1.4 kohm, 3 pF band limit at OUT
(f4b68c7), `convert` gave 0.110 LSB of history at tt (512 after 0 against
512 after 1023, limit 0.1), where it had read 0.074. OUT1 at the freeze
was the same in both conversions to 1 uV, so the core was not the cause.

**Cause.** Two parts, found in `convert` and `hold` runs with the hold
stage's nodes saved (tt, ss_1v08_m20, ff_1v32_105):

- Numerical. At reltol 1e-3 each swap lost some 0.2 fC of the fresh hold
  capacitor's charge to Newton's current tolerance, about 0.3 mA of swap
  current times 1e-3 over nanosecond steps. After a half-scale step up the
  held value read 60 uV (0.12 LSB) higher than at a refresh. At reltol
  1e-4 the same conversions agree to 2 uV; at 3e-4 to 8 to 14 uV.
- Cr froze too early. OTA2's input pair couples its settling tail into the
  floating Cr. With the slower tail behind the band limit, Cr frozen at
  47.0 kept 10 uV of a full-scale step at tt and 30 uV at ss_1v08_m20, and
  the tail kept moving xr by up to 100 uV after the freeze at ss.

**Fix.** `convert`, `mismatch` and `codes` run at reltol 3e-4. Cr samples
vcmh from the swap to 47.1, half a phase longer: xr at 2 us after the swap
is then the same after a step and after a refresh to 2 uV at all three
corners (hold-stage bench, reltol 1e-4). `convert` at tt then gave
0.0097 LSB of history.

**Still open.** A full-scale step up at ff_1v32_105 drives X2 and the
fresh top to -0.11 V for about 10 ns, and the off Vcm switch of the fresh
top (gate at 0 V) and the old capacitor's X2 switch conduct from Vcm into
that node: the held value of 1023 after 0 reads about 0.4 LSB below the
refreshed one (hold-stage bench, reltol 1e-4). Longer channels leak more
here, as for the holder (`holder-leak.md`): L = 0.5 um on the Vcm switches
made it -1.3 mV. Vcm switches 0.5 um wide (dummies and Cr's devices
scaled with them) halved it to -100 uV at ff, but at ss_1v08_m20 the
refreshes of one code then spread by 0.4 mV, so that was not kept. The
half-scale steps of `convert` stay within 10 uV. Listed in
`signoff/pending` as `full_step_history`.
