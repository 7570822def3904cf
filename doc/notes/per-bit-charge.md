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

## One-bit runs and a fixture with X on OTA1 (402e22d's circuit)

**Superposed one-bit codes** (`make worst-code-runs`, schematic OTA,
extracted switches and capacitors, no mismatch). Error of each bit's
weight against the line through 0 and 1023, LSB:

| bit | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -0.03 | +0.09 | +0.07 | +0.05 | +0.03 | +0.00 | -0.04 | -0.10 | -0.15 | -0.05 |
| ss_1v08_m20 | -0.20 | -0.01 | -0.05 | -0.06 | -0.07 | -0.08 | -0.09 | -0.08 | +0.01 | +0.38 |
| ff_1v32_105 | +0.13 | +0.16 | +0.13 | +0.12 | +0.09 | +0.04 | -0.04 | -0.14 | -0.26 | +0.00 |

A charge a with every 1-bit, over both passes, gives +a to the small
bits and a(1 - 10 * 2^k / 1023) to bit k once the endpoints are taken
out: -1.5a to bit 8, -4a to bit 9. At ff a is about +0.13 LSB (some
0.19 fC a transfer, two transfers a conversion); bits 6 to 8 sit some
0.1 LSB below that fit and bit 9 0.5 LSB above it. At tt a is about
+0.07 LSB, bit 9 0.2 LSB above the fit. At ss the small bits read -0.06
to -0.08, bit 0 -0.20 and bit 9 +0.38: another shape, the MSB high
again. So the per-bit charge is real at tt and ff (sign +, larger at ff),
and the MSB, whose transfer is the only one straight after the
reference phase, carries a term of its own at every corner. Largest
superposed DNL 0.28, 1.02 and 0.76 LSB at tt, ss and ff.

**Fixture with X on OTA1** (a scratch change to `model/blocks.py`'s
transfer bench, not kept): two more heal_dac copies with vr = vcm, so
that T is empty, one taking slot 1 as a 1-bit (code 512), one as a
0-bit (code 0), read once T is reset. OUT1 of the 1-bit copy ends
+10.2, -93.3 and +13.8 uV from the 0-bit copy at tt, ss and ff: 0.061,
-0.56 and 0.083 fC with C3 = 6 pF. At tt and ff that is about half the
per-bit charge above and ten times inject's 100 pF figure; at ss it
disagrees in size with the one-bit runs. The fixture's five copies share
one Vcm feed through 100 ohm, and the tops sit 0.43 mV above Vcm before
the share opens (tj's channel charge), so its copies disturb each other;
it was not made part of the model.

**Attempts recorded on model_agreement:** (1) the slot-by-slot reading
above; (2) the one-bit fit; (3) the fixture with X on OTA1. The cause is
still not removed from the circuit, and the model carries no term for
it. The run at ff and 27 C below adds that it is not leakage, and (4)
the run with a 6.7 MHz phase clock at the end of this note that at tt
and ff it is not settling. Not yet run: an empty-T fixture with its own
Vcm feed (made since: the last section, attempt 5).

**ff_1v32_105 at 27 C** (`signoff sim benches/sweeps.toml codes
--corner ff_1v32_105 --at temp=27`, the same circuit): bits 0 to 9 read
+0.06, +0.13, +0.10, +0.09, +0.07, +0.03, -0.03, -0.11, -0.21 and
-0.12 LSB (worst code 63 at +0.48, DNL 0.56). The small bits keep some
80 % of their 105 C excess, so the per-bit charge is not leakage; it is
injection or settling, which the slower phase clock would tell apart.
The MSB's excess falls from +0.5 to +0.4 LSB above the fit.

## The one-bit runs with a 6.7 MHz phase clock (402e22d's circuit, unchanged since)

**Run.** The superposed one-bit codes of `make worst-code-runs` with
every time of the bench scaled by 1.5: a 150 ns phase clock, the code
and start sources and the run length to match, the same circuit
(schematic OTA, extracted switches and capacitors, no mismatch). It was
a scratch copy of `benches/codes.sp`, `seq.inc` and
`codes_superpose.inc` under `build/`, with `heal.superpose` told the
longer conversion; the copy is not kept (about 22 minutes of one
thread a corner). Error of each bit's weight against the line through 0
and 1023, LSB, 10 MHz (402e22d, above) / 6.7 MHz:

| bit | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 10 MHz | -0.03 | +0.09 | +0.07 | +0.05 | +0.03 | +0.00 | -0.04 | -0.10 | -0.15 | -0.05 |
| tt 6.7 MHz | +0.04 | +0.11 | +0.10 | +0.08 | +0.06 | +0.03 | -0.02 | -0.10 | -0.18 | -0.13 |
| ss 10 MHz | -0.20 | -0.01 | -0.05 | -0.06 | -0.07 | -0.08 | -0.09 | -0.08 | +0.01 | +0.38 |
| ss 6.7 MHz | -0.13 | +0.04 | +0.01 | +0.02 | -0.01 | -0.04 | -0.06 | -0.06 | +0.00 | +0.28 |
| ff 10 MHz | +0.13 | +0.16 | +0.13 | +0.12 | +0.09 | +0.04 | -0.04 | -0.14 | -0.26 | +0.00 |
| ff 6.7 MHz | +0.18 | +0.16 | +0.13 | +0.12 | +0.09 | +0.04 | -0.04 | -0.14 | -0.25 | +0.12 |

Superposed worst code, largest error and DNL at 6.7 MHz: 960, -0.43
and 0.49 LSB at tt; 526, +0.36 and 0.52 at ss_1v08_m20; 575, +0.83 and
0.81 at ff_1v32_105 (closure 0.39 LSB there, so the superposition
itself is off by that much at ff).

**Reading.** At ff bits 1 to 8 do not move with 1.5 times the time:
the per-bit charge there is not settling, it is injection (or another
charge that does not depend on time). At tt the small bits gain some
+0.03 LSB with the slower clock, so part of it grows with time. At ss
the small bits' deficit of -0.06 to -0.08 LSB shrinks to -0.01 to
+0.02: at ss it was settling, and without it ss shows the same sign
of per-bit charge as tt and ff. The MSB moves with the clock at every
corner (-0.08, -0.10 and +0.12 LSB at tt, ss and ff), a term of its
own that is partly settling. The cause is still not found; what is
left to tell apart is which switch edge puts the charge on a 1-bit
transfer and not on a 0-bit one.

## An empty-T fixture with its own feeds (402e22d's circuit)

**Run.** A scratch deck (not kept) built from `model/blocks.py`'s
transfer schedule: eight heal_dac copies, each with its own Vcm, hold
Vcm, Vr, bias and enable sources through 100 ohm, run through RE and
slot 1 with T held on X for 750 ns, OUT1 read 300 ns after T's reset.
Three copies transfer T as a 1-bit at levels 0.24, 0.12 and 0.06 V
(code 512), three take the same levels as a 0-bit (code 0), and two
take an empty T (vr = vcm) as a 1-bit and as a 0-bit.

| corner | empty T, 1-bit minus 0-bit | the same as charge | a 0-bit's delivery |
|---|---|---|---|
| tt | +10.0 uV | 0.060 fC | 0.34 % of T's level |
| ss_1v08_m20 | +0.3 uV | 0.002 fC | 0.32 % |
| ff_1v32_105 | +10.9 uV | 0.065 fC | 0.46 % |

With a feed of their own the copies agree with each other, and ss no
longer reads -0.56 fC as in the shared-feed fixture above. The 1-bit
copies' line through their three levels meets level 0 some 160 uV
above the empty 1-bit; that is T's level read while tj is still closed
(-0.31 mV on the empty copies, the join's channel charge), not a
charge: 0.31 mV times the slope of 0.516 is 160 uV. A 0-bit delivers a
fixed fraction of T's charge, and T's level in each slot does not
depend on the code, so that part is a gain and not a nonlinearity.

**Reading.** On a block bench with X on OTA1 a 1-bit carries 0.060,
0.002 and 0.065 fC more than a 0-bit, a half to a third of what the
one-bit runs fit at tt and ff and next to nothing at ss. Taken into the
model as its 1-bit top event (in place of inject's 0.005, 0.001 and
0.013 fC) it moves the model's error at code 575 by +0.05 LSB at tt and
ff (worked from the block parameters of the nominal model runs kept
in `build/model/`, the same circuit), not the 0.4 LSB
that `agree` misses by, and raises the model's nominal DNL from 0.08
to 0.38 LSB at tt and from 0.12 to 0.33 at ff. It is not in the model:
the term explains neither the agreement nor the rest of the per-bit
charge, and the cause of the remainder (and of the MSB's own term) is
still open. This is the fifth attempt recorded on model_agreement.
