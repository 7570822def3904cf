# A filtered gate line for the OTA's output load

**Seen.** With every bias diode of heal_ota behind 100 kohm of rppd
(2 pF on the ib and u lines, the load gate pg behind its own 100 kohm
with 1 pF), the held-output noise estimate fell from 574 to 503 uVrms
at ff_1v32_105, 105 C, and OTA1's part across the transferring
capacitor from 157 to 129 uV. The `ota` bench at ss_1v08_m20 then gave
t_o2_ns 195 and t_tr_ns 186, against 125 and 108 before. The filtered
pg line took a kick of 4.9 mV in the transfer step and was 0.1 mV off
its level 276 ns after it.

**Cause.** xm7's gate-drain capacitance (about 47 fF) couples out onto
the gate line. On the diode the line returns in a few ns; behind
100 kohm it cannot, and above the filter's 1.6 MHz corner xm7 behaves as
a conductance of gm7 Cgd / Cpg, about 130 uS, beside the second stage's
100 uS of output conductance. The second stage's gain thus halves above
1.6 MHz, a doublet well inside the loop's band, and every step settles
with a tail of about 100 ns time constant. A larger capacitor on the
filtered line shrinks the doublet only as 1/C: some 50 pF would be
needed to bring its tail under e^-10 by 90 ns.

**Fix.** pg stays on its diode, with its capacitor to vdd; only ib and u
run through 100 kohm to their lines (503 to 539 uVrms back, settling
133 and 124 ns at ss, the pg part of the noise left as it was). The
noise of the pg string is cut instead by the second stage's own
sizing (a lower ratio of xm7 to its diode and 2 pF on pg, whose pole
then lies near the loop's crossover where it costs phase margin but
leaves no slow tail). `benches/ota.sp` reports each line's kick and
its recovery in the transfer step (`kick_L_mv`, `back_L_ns`).
