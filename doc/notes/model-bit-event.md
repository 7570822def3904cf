# Per-bit charge seen in the core fixture but not in the conversions

**Seen.** The model's first `agree` runs at the fifth code (575) gave
0.31, 0.20 and 0.69 LSB on the transistors against 0.02, 0.00 and 0.17 LSB
from the model at tt, ss_1v08_m20 and ff_1v32_105. A transfer fixture
(`model/blocks.py`, heal_dac driven through RE and slot 1) was then given
two 0-bit copies, so that the charge a 1-bit slot adds beyond T's own
could be read against a 0-bit slot: the intercept of the 1-bit steps
against T's level, less the 0-bit step. It gave 2.35, 1.64 and 2.75 fC,
which is 1.6, 1.1 and 1.9 LSB for every 1-bit over the two passes.

**Cause.** Not found. The transistor conversions cannot hold a per-bit
charge of that size: 575 has seven 1-bits, and 1.6 LSB a bit would put it
more than 2 LSB off at tt, where `agree` reads 0.31 LSB. The 0-bit steps
also move with T's level (-1.88 mV at 0.125 V against -1.60 mV at
0.031 V at tt), which the conversion's 0-bit slot does not show in
`inject`. The first form of the fixture, with an empty T in place of the
0-bit copies, gave an intercept of 0.13 mV at tt, an order of magnitude
lower, so the figure depends on the fixture and not on the circuit.

**Fix.** The model keeps the top event of `inject` (X held by 100 pF),
0.005, 0.001 and 0.013 fC, and takes only the settling residue from the
transfer fixture, read off the settled line of each copy. The per-bit
term that the transistors show (about 0.2 LSB a bit at tt from the fifth
code) stays unexplained, and `model_agreement` is judged with it missing.

**Later.** At ff_1v32_105 0.23 LSB of the difference was the hold
stage's memory of the agreement's full-scale step into 1023
(`history-regression.md`), which tilts the transistors' endpoint line.
With that term measured by `benches/hold_step.sp` and added to the
model's endpoints, `agree` at 575 gives 0.278, 0.179 and 0.289 LSB at tt,
ss_1v08_m20 and ff_1v32_105 (`signoff sim signoff/heal.toml agree`,
commit e4899b1): met, with little margin. The per-bit term at tt is still
unexplained.
