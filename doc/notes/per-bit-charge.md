# The model's agreement lost with the chopper OTA

**Seen.** In the CI run of fa08e82 `agree` read 0.42, 0.18 and 0.36 LSB
at tt, ss_1v08_m20 and ff_1v32_105 against 0.3; with the earlier OTA
(CI of 8d3e3f3) it read 0.28, 0.18 and 0.29. At code 575 the transistors
give +0.36, +0.09 and +0.71 LSB and the model -0.06, -0.09 and +0.35.
The held OUT follows the core: in `convert` the core's own OUT1 reads
+0.36 LSB at 575 at tt and +0.52 at ff, the held OUT +0.31 and +0.53.
The model moved by about -0.1 LSB at tt, half of it the hold stage's
memory of the agreement's steps (+22.5 uV into 1023 from 0 with Cr
freezing 250 ns after the swap, -7.1 uV before); the transistors moved
by +0.04.

**Where.** OUT1 at the end of every slot of `convert` (CI of fa08e82),
taken between two codes and set against the same difference of the
model's per-slot states from that corner's block parameters (a scratch
reading of the run's table with `model.charge`, not kept), in LSB of
the final span:

| corner | 575 - 512, end of pass 1 / pass 2 / O2 | per 1-bit of bits 0 to 5 | 511 - 0 after slot 4 of pass 1 |
|---|---|---|---|
| tt | +0.20 / +0.34 / +0.37 | about +0.03 | -0.08 |
| ss_1v08_m20 | -0.14 / -0.28 / -0.26 | about -0.02 | -0.41 |
| ff_1v32_105 | +0.33 / +0.62 / +0.64 | about +0.06 | -0.08 |

The two codes share their first four bits, and the difference stays
within 0.07 LSB there; it grows only in the slots where 575 transfers a
1-bit, in both passes alike. At tt and ff a small 1-bit transfer
delivers about 0.03 and 0.06 LSB more than the model (some 0.09 and
0.18 fC at C3), and the large ones of 511 (slots 2 to 4) a little less;
at ss every 1-bit delivers less, the large ones most, as an unsettled
transfer would.

**Cause.** Not found. The model's top-event term (`inject`, 0.005 fC at
tt) is taken with X held by 100 pF; the transistors' per-bit charge is
some twenty times larger, which fits the review's finding W3 (injection
while X, a real virtual ground, dips when t?x closes). The runs that
would tell (one-bit codes fitted to a + b 2^k, a slower phase clock,
`inject` with X on OTA1) are not made.

**Status.** `model_agreement` is listed in `signoff/pending` as a
regression; the next step is W3's runs and a block bench for the charge.
