# Start-up of the filtered-bias OTA

**Seen.** With the chopper OTA (bias lines behind 100 kohm and 2 pF) and
the conversion benches' first start 2.25 us after the supply and the bias
currents came up from zero, `convert` at ss_1v08_m20 read err_max_lsb
3.10 (2.62 to 3.03 with mismatch) against 0.42 with the earlier OTA,
and the raw offset -12.0 LSB against the model's -3.5. Code 0, the first
conversion, held 0.80 mV above its own OUT1, where every later code held
within 0.2 mV of it; the endpoint line through that code 0 put 512, 511
and 575 at -2.6, -3.1 and -2.0 LSB. The supply current was still rising
through the first conversion (577 uA at 2.0 us, 660 uA at 2.2 us before
the first reference phase, some 920 uA once converting).

**Cause.** From zero the OTA takes microseconds to reach its operating
point: one OTA as a follower with 10 uA into ib, started from zero,
draws (uA, scratch deck of the OTA alone in `/tmp`, not kept):

| corner | 1 us | 2 us | 3 us | 4 us | 5 us | 8 us |
|---|---|---|---|---|---|---|
| ss_1v08_m20 | 17 | 288 | 395 | 413.2 | 415.0 | 415.1 |
| tt | 62 | 364 | 429 | 434.0 | 434.4 | 434.4 |
| ff_1v32_105 | 194 | 403 | 450 | 454.8 | 455.3 | 455.3 |

The last part settles with a time constant of about 0.4 us; within 1 %
at 4 us at ss, within 0.04 % at 5 us. A conversion started earlier is
made by OTAs still off their operating point.

**Fix.** A start-up time: the first `start` no earlier than 5 us after
the supply and the bias currents are up (datasheet, operating
conditions). The conversion benches start their first conversion at
5.35 us (`benches/make_codes.py`, LEAD). The sequencer does not gate
`valid` on it; a conversion started earlier is not specified.
