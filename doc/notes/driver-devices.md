# Switch drivers dominated the whole-circuit run time

**Seen.** One 25.5 us `convert` run took 12.6 CPU-minutes at
ss_1v08_m20, 29 s per simulated microsecond.

**Cause.** Each of the 22 switches had a driver of 18 transistors (a
delay stage, a NAND that opened the switch at once, and tapers to g and
gb), so 396 of the 470 PSP devices that ngspice evaluates at every time
point sat in drivers.

**Fix.** `heal_drv` is now three inverters: a starved first stage whose
long NMOS delays only the rising edge, one stage to g sized for the
240 um output gates, and one more to gb. A falling enable still opens
the switch within 0.46 ns at ss_1v08_m20, and the break-before-make gap
is 1.9 to 2.1 ns at the three corners (`switch` bench). The same 15.1 us
piece of a conversion run took 117 s at typical, 7.8 s per simulated
microsecond; a larger maximum time step (5 ns instead of 0.5 ns) saved
nothing, since the switch edges set the step.
