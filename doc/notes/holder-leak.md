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

**Second step.** The extracted `leak` deck at ff_1v32_105, run again in
a scratch copy with one device left out at a time, split the 0.314 fC:
t1v 0.091, the join 0.091, the two stacked t1x fingers 0.038 each, the
plate's junctions (lumped by Magic on the dummy) 0.025. t1v resets the
plate and its residue is a memory of the last code, so it stays; the
join's residue is a share error that the second pass cancels to first
order. The join is now 1 um (2.7 kohm, share tau 4.7 ns at ss: 10 tau
in its 50 ns quarter): 0.281 fC at ff_1v32_105 (`signoff sim
signoff/heal.toml leak`, extracted switches), and the `inject` rows
stay met (share residue 0.0041 and 0.0064 fC at ss_1v08_m20 and
ff_1v32_105).
