# Longer top switches leaked more, not less

**Seen.** The `leak` bench at ff_1v32_105 gave 0.91 fC lost by a holder
plate at 0.05 V in 150 ns (6 nA), as the review had estimated. Making
t1x 0.5 um long instead of 0.13 um raised it to 4.4 fC, and t1v or tj at
0.5 um raised it to 1.7 fC.

**Cause.** The short sg13_lv NMOS has the higher threshold (the halo
implant), so at this bias a longer channel conducts more below
threshold. The plate's leak scales with the width of off NMOS on it:
about 0.07 fC per um in 150 ns, of which t1x (8 um) gave 0.57 fC.

**Fix.** t1x and t2x are two 4 um devices in series (1.2 kohm, 10 tau of
the transfer in 40 ns at ss), t1v and t2v are 1.5 um with 0.75 um dummies
(reset in 7 tau within 38 ns), and the join is 1.5 um (share tau
3.1 ns): 0.31 fC at ff_1v32_105. A project row holds it.
