# Whole-circuit transient too slow at tight tolerances

**Seen.** With `reltol=1e-4 vntol=1e-7 abstol=1e-13 chgtol=1e-18` one
conversion (5.5 us) took 12.7 CPU-minutes at typical, so the 25.5 us
five-code run would take about an hour.

**Cause.** 55 ps mean time step: every switch edge and every driver's
delay node forces short steps, and each step evaluates about 420 PSP
devices, 350 of them in the 22 switch drivers.

**Fix.** `reltol=1e-3 vntol=1e-6 abstol=1e-12`, default chgtol: 6.6 times
fewer time points. Over the first three bit slots OUT1 moved by less than
7 uV against the tight run (a drift of about 2 uV a slot, the same for
every slot, so mostly a code-independent term). The run time that is left
is recorded in the README; the drivers dominate it.
