# The drawn OTA gives the hold stage alone more step memory

**Seen.** With the extracted OTA in `signoff/heal.toml`, the `hold` bench
(the hold stage alone, IN driven with ideal levels through 500 ohm) at
tt reads 512 86 uV lower after 1023 than after 0 (`history_lsb` 0.177),
against 31 uV (0.065) with the schematic OTA (`signoff sim
signoff/heal.toml hold --corner tt`, with and without `--schematic`).
The `agree` bench's hold step up at tt is 77 uV. The whole-circuit
`held` bench still meets its history row: 0.051, 0.045 and 0.0025 LSB
at tt, ss_1v08_m20 and ff_1v32_105 (scratch runs, extracted OTA,
switches and capacitors).

**Cause, as far as run.** Scratch copies of the `hold` deck at tt with
groups of the OTA's extracted capacitors left out: without the 24 that
touch inp or inn, 0.174 (no change); without the 17 that touch out,
0.032; without all 325, 0.056. The memory comes with the capacitance on
OTA2's output node (out to pg 15 fF, beside the Miller capacitor; out
to ul 8.9 fF; out to vss 40 fF). Which of them, and by what path it
lasts a whole hold window, has not been run.

**Fix.** None yet; no row misses. The hold-alone history and the hold
step feed the `full_step_history` and `model_agreement` rows of
`signoff/pending`.
