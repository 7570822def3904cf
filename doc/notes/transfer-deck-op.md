# The model's transfer deck lost its operating point at one sample

**Seen.** In the CI of c075066 the `model` bench failed at ss_1v08_m20,
mismatch sample 3: `benches/model_transfer.sp` (three copies of
heal_dac) found no operating point, with dynamic and true gmin stepping,
source stepping and the transient operating point all failing, and
every node went to NaN. The inl and dnl rows then had no value at that
sample. The same sample had run before the X2 switches grew to 4 um;
the mismatch draw of a sample follows the devices' sizes.

**Cause.** Not found. The default sparse solver's Newton steps ran the
kit's r3_cmc resistors past their vmax; the stability deck had shown the
same solver losing a singular node at ss, -20 C.

**Fix.** `.option klu rshunt=1e12`, as in `benches/stability.sp`. KLU
alone, 1 Tohm alone and both each found the operating point of that run,
with its figures within 0.5 % of one another; `signoff sim
signoff/heal.toml model --corner ss_1v08_m20 --samples 3` then gave INL
0.13 to 0.14 and DNL 0.18 to 0.21 LSB over the three samples.
