# Held-output noise of the two OTAs

**Seen.** The model's held-output noise was 763 uVrms at ff_1v32_105 and
749 uVrms at tt, both at 105 C, against the specification's 240. Its parts
at ff were core kT/C 146, OTA1 sampled at the 20 transfers and at O2 465,
the hold stage 442 and the flicker of both OTAs 388.

**Cause.** Three mechanisms set the OTA parts.

- OTA1's input noise is about 22 nV/rtHz at 1 MHz (ff, 105 C, follower).
  The input pair gives 14 of it, the PMOS mirror 12 and the NMOS fold
  sinks 12. The sinks carry more current than the pair and have no
  headroom to spare at ff (o1 sits at 0.35 V), so their noise cannot be
  cut without current. The loop must keep its bandwidth to settle a
  transfer in 90 ns, so this density is integrated over some 28 MHz at
  every transfer.
- Noise of the bias string (xmbn, xmdn, xm7n and the diode xm7d) reaches
  out at ten times its current through xm7. With xmb these were the
  largest group across the transferring capacitor (110 of 176 uV).
- OTA2's output stage and Miller resistor drive only OUT's 0.2 pF above
  the loop's crossover, so OTA2's noise at OUT stayed at 26 to
  28 nV/rtHz from 1 to 100 MHz.

The flicker part is OTA1's noise from 1 Hz to 100 kHz (32 uV) times the
offset gain of 12. Of those 32 uV the mirror devices xm8 and xm9
(6 um x 0.5 um) gave 19 uV each, the pair and the sinks 8.5 uV each.

**Fix.** Three changes were kept.

| change | where | reason |
|---|---|---|
| xm8, xm9 at l = 1 um (6 um wide); xr1b 10 kohm instead of 13 | heal_ota | mirror 1/f noise 12 uV a device instead of 19; xr1b keeps xm5's drain where it was, as pb falls with xm8's larger Vsg |
| 1 pF cap_cmim from pg to vdd | heal_ota | about halves the noise power of xm7d and xm7n |
| 1.4 kohm rppd from OTA2's output to OUT, 3 pF cap_cmim from OUT to vss | heal_th | band limit of 4 ns outside OTA2's loop |

The stability bench's copy of the hold stage carries the same output
network. The OTA layout draws the longer mirror devices and the pg
capacitor above the Miller capacitor. `signoff run signoff/heal_ota.toml`
ends SIGNOFF PASS, with an extracted gain of 70.78 to 80.43 dB (70.70 to
80.28 dB before).

The held-output noise is now 574 uVrms at ff_1v32_105 and 541 uVrms at
tt, both at 105 C. The specification's 240 uVrms is not met.

| part (uVrms, 105 C) | ff before | ff after | tt before | tt after |
|---|---|---|---|---|
| total | 763.3 | 573.6 | 749.2 | 541.4 |
| core kT/C | 145.8 | 145.8 | 138.3 | 138.3 |
| OTA1 at the transfers and O2 | 464.7 | 433.4 | 425.1 | 395.7 |
| hold stage | 441.7 | 196.6 | 454.2 | 182.2 |
| flicker | 387.7 | 285.2 | 393.9 | 290.1 |

These figures come from `python3 -m model.noise` as a command bench
under `signoff sim CONFIG noise --corner C --at temp=105 --samples 0`,
where CONFIG lists the cells of `signoff/heal.toml` (schematic OTA, drawn
switch and capacitor cells) and that one bench.

The other figures before and after are given in the table below. Phase
margins come from `signoff sim signoff/heal.toml stability --corner C
--samples 0`, the OTA figures from the `ota` bench of the same
configuration, and the conversion from its `convert` bench. The `convert`
figures before are the README's whole run.

| figure | corner | before | after |
|---|---|---|---|
| pm_dac_deg / pm_hold_deg | tt | 74.0 / 80.1 | 74.1 / 74.5 |
| pm_dac_deg / pm_hold_deg | ss_1v08_m20 | 79.7 / 80.6 | 81.6 / 77.9 |
| pm_dac_deg / pm_hold_deg | ff_1v32_105 | 68.9 / 74.1 | 67.6 / 67.0 |
| ota gain_db_min | tt, ss, ff | 78.39, 80.28, 70.70 | 78.51, 80.43, 70.78 |
| ota t_o2_ns / t_tr_ns | ss_1v08_m20 | 117.3 / 120.2 | 125.2 / 108.4 |
| ota t_o2_ns / t_tr_ns | tt | 110.9 / 100.7 | 119.4 / 105.7 |
| ota power_uw | tt | 413.6 | 413.6 |
| convert err_max_lsb / t_conv_us | ss_1v08_m20 | 0.50 / 4.68 | 0.49 / 4.689 |
| convert err_max_lsb / t_conv_us | ff_1v32_105 | 0.49 / 4.67 | 0.47 / 4.679 |
| convert hold_ripple_lsb | ss, ff | 0.25, 0.42 | 0.13, 0.12 |
| convert swap / refresh glitch (mV) | ss_1v08_m20 | about 25 / 11 to 13 | 9.9 / 1.0 |

## Attempts

Each row adds one change to the circuit named in its first column. The
noise is at ff_1v32_105, 105 C, with the command above. Settling is the
`ota` bench's t_o2_ns at ss_1v08_m20 (117 ns before), and phase margin
the stability bench's least margin at ff_1v32_105 (68.9 degrees in the
core and 74.1 in the hold stage before). Variants were run as scratch
copies of the cells. Every mirror row also shortens xr1b so that xm5
keeps its drain: 10 kohm at 6/1 um, 3 kohm at 4/2 um, 6 kohm otherwise.

| change | total | OTA1 | hold | flicker | other effect |
|---|---|---|---|---|---|
| none | 763 | 465 | 442 | 388 | |
| 2 pF from pg to vdd | 730 | 417 | 432 | 388 | t_o2 135 ns |
| 4 pF from pg to vdd | 722 | 401 | 435 | 388 | on xm8 at 8/2 um t_o2 156 ns, with 8 pF 192 ns |
| 2 pF from u to vss | 748 | 446 | 435 | 388 | t_o2 129 ns |
| xm8 at 8/2 um, 2 pF from t and from u to vss | 668 | 440 | 421 | 233 | t_o2 181 ns |
| as above with pg, sinks at 64/4 um, then 2 pF from ib to vdd | 618 | 389 | 411 | 200 | 620 without ib's |
| xm8, xm9 at 8/2 um | 708 | 486 | 435 | 233 | 64.1 degrees, t_o2 123 ns |
| xm8, xm9 at 16/4 um | 744 | 536 | 447 | 213 | bias noise through the slower mirror |
| xm8, xm9 at 5/1.5 um | 705 | 472 | 433 | 256 | 65.4 degrees, t_o2 127 ns |
| xm8, xm9 at 4/2 um | 703 | 477 | 432 | 243 | 64.8 degrees, xm5 out of saturation at ss |
| xm8, xm9 at 6/1 um (kept) | 714 | 467 | 436 | 285 | 66.9 degrees, t_o2 118 ns |
| sinks, their diode and xm7n at 64/4 um | 734 | 438 | 437 | 368 | on xm8 at 8/2 um t_o2 150 ns |
| sinks, their diode and xm7n at 48/3 um | 741 | 446 | 436 | 373 | 67.4 degrees, t_o2 126 ns; on xm8 at 8/2 um 133 ns |
| input pair at 240 um | 729 | 457 | 434 | 335 | 59.7 degrees |
| xm8 at 8/2 um, sinks at 64/4 um, then Miller 3.2 pF and 2.25 kohm | 546 | 350 | 339 | 200 | 657 without; t_o2 186 ns, t_tr 152 ns |
| as above with a 60 uA tail, pair at 240 um, sinks at 104/4 um | 497 | 315 | 333 | 129 | t_o2 192 ns, t_tr 166 ns, 30 uA more an OTA |
| xm8 at 8/2 um, pair at 240 um, sinks at 48/3 um, then Miller 1.8 pF | 637 | 430 | 412 | 171 | 650 without; t_o2 135 ns |
| the same, Miller resistor 4 kohm instead | 639 | 441 | 404 | 171 | 53.5 degrees |
| pg diode at 48 uA | 768 | 456 | 458 | 388 | no gain, 24 uA more |
| 1 pF at OUT, in OTA2's loop | 724 | 465 | 369 | 388 | 72.0 degrees in hold at ss |
| 2 pF at OUT, in OTA2's loop | 709 | 465 | 338 | 388 | 65.0 degrees in hold at ss |
| 4 pF at OUT, in OTA2's loop | 693 | 465 | 304 | 388 | 56.6 degrees in hold at ss |
| xm8 at 5/1.5 um, then 2 kohm and 2 pF after OTA2 (4 ns) | 596 | 472 | 216 | 256 | hold ripple 0.09 LSB at ss |
| the same with 4 kohm and 2 pF (8 ns) | 583 | 472 | 176 | 256 | hold ripple 0.26 LSB at ss |
| the same with 2 kohm and 4 pF (8 ns) | 582 | 472 | 171 | 256 | hold ripple 0.41 LSB at ss |
| the same with 4 kohm and 4 pF (16 ns) | 572 | 472 | 136 | 256 | hold ripple 8.4 LSB at ss |
| xm8 at 6/1 um, then 1 pF from pg to vdd (kept) | 686 | 433 | 424 | 285 | t_o2 125 ns |

Hold ripple is the `hold` bench's hold_ripple_lsb at ss_1v08_m20 (0.10
LSB before). OUT must be within 0.5 LSB of its value when valid rises,
100 ns after the swap, and an RC of 8 ns or more leaves it short there.

## What 240 uVrms would need

With core kT/C at 146 uV the three OTA parts must add to 190 uV, against
433, 197 and 285 uV now.

- OTA1 at the transfers: about 110 uV needs 16 times less noise power at
  the loop speed that a 90 ns transfer asks for, an input density near
  6 nV/rtHz against 22. The input pair alone gives 14 at its 30 uA.
  Scaling the tail current and the Miller capacitor together gains in
  proportion (a 60 uA tail and 3.2 pF took OTA1's part from 438 to
  315 uV). That takes six times the tail current if a new first stage
  also removes the loads' noise, sixteen times if not: 0.2 to 0.55 mW
  more for each OTA, against 0.38 mW left under the 1.2 mW limit.
- Flicker: about 100 uV needs OTA1's slow noise kept from reaching OUT at
  the offset gain of 12 (an auto-zeroed OTA1), or about eight times the
  gate area of the pair, the sinks and the mirror, which costs phase
  margin and settling as the rows above show.
- Hold stage: about 90 uV needs OTA2's part cut from 181 to about 45 uV.
  The RC rows point to a time constant of some 80 ns, which a valid
  signal 100 ns after the swap does not allow; an OTA2 with a sixteenth
  of its noise power, or a later valid, is needed.

## Quiet bias, a stronger first stage and chopper switches

Three further steps, each kept in its own commit. Figures: noise parts
(uVrms) from `signoff sim build/scratch/noise.toml noise --corner C --at
temp=105 --samples 0`, where `build/scratch/noise.toml` lists the cells
of `signoff/heal.toml` and the `python3 -m model.noise` bench alone; the
OTA figures from `signoff sim signoff/heal.toml ota --corner C --samples
0`, phase margins from `signoff sim signoff/heal.toml stability --corner
C --samples 0`. Supply current is the `ota` bench's power_uw at tt over
1.2 V, one OTA.

1. Bias lines: ib and u each drive their gate lines through 100 kohm of
   rppd with 2 pF of cap_cmim (tail, string and fold sinks behind them);
   pg stays on its diode with 1 pF. The same with pg behind 100 kohm and
   1 pF as well reached 503 uVrms but settled O2 in 195 ns at ss
   (`doc/notes/pg-line-filter.md`).
2. First stage: tail 30 to 100 uA, pair 120 to 300 um, sinks at 67 uA
   (70/2 um, 5 um fingers as their diode), mirror at 17 uA (27/1 um),
   Miller capacitor 1.6 to 5.2 pF with 4.5 to 1.17 kohm; bias string 24
   to 10 uA with 2 pF on t; second stage 234 to 227 uA, xm6 at l=0.5u for
   o1's headroom at ff; 2 pF on pg.
3. Chopper switches (ports cs csb cx cxb), one r1/r1b chain a branch;
   pg string and second stage 227 to 250 uA; Miller resistor 1.33 kohm
   and 5.2 pF; side switches at l=0.5u (`doc/notes/chopper-switch-threshold.md`).

| figure | corner | before (c18f902) | step 1 | step 2 | step 3 |
|---|---|---|---|---|---|
| transfer_ota1_high_uv | ff, 105 C | 157.3 | 144.1 | 73.0 | 74.8 |
| o2_ota1_uv | ff, 105 C | 253.2 | 226.4 | 127.0 | 129.7 |
| hold_ota2_uv | ff, 105 C | 180.9 | 163.2 | 103.4 | 105.3 |
| transfer_ota1_low_uv | ff, 105 C | 23.7 | 23.7 | 12.2 | 12.2 |
| noise_uvrms | ff, 105 C | 573.6 | 538.8 | 319.5 | 323.4 |
| transfer_ota1_high_uv | tt, 105 C | 143.8 | 131.4 | 66.7 | 68.8 |
| noise_uvrms | tt, 105 C | 541.4 | 509.9 | 303.2 | 307.5 |
| supply current (uA) | tt | 345 | 345 | 410 | 435 |
| gain_db_min | tt / ss / ff | 78.5 / 80.4 / 70.8 | 78.5 / 80.4 / 70.8 | 78.0 / 80.6 / 70.7 | 77.8 / 80.3 / 70.6 |
| vos_mv (signed) | tt / ss / ff | 0.18 / -0.19 / 0.75 | 0.18 / -0.19 / 0.75 | 0.24 / -0.12 / 0.89 | 0.23 / -0.13 / 0.88 |
| t_o2_ns / t_tr_ns | tt | 119.4 / 105.7 | 110.4 / 106.8 | 118.2 / 87.7 | 91.7 / 96.9 |
| t_o2_ns / t_tr_ns | ss | 125.2 / 108.4 | 132.6 / 124.2 | 123.3 / 108.6 | 119.4 / 114.8 |
| t_o2_ns / t_tr_ns | ff | 120.2 / 114.2 | 96.7 / 84.8 | 114.0 / 100.3 | 113.0 / 95.6 |
| pm_dac_deg / pm_hold_deg | tt | 74.1 / 74.5 | 73.8 / 73.1 | 72.7 / 65.8 | 71.8 / 68.5 |
| pm_dac_deg / pm_hold_deg | ss | 81.6 / 77.9 | no operating point | 79.9 / 67.3 | 77.3 / 66.6 |
| pm_dac_deg / pm_hold_deg | ff | 67.6 / 67.0 | 66.9 / 65.8 | 63.4 / 61.7 | 63.9 / 62.8 |

The "before" margins at tt and ss are those of the table above; the
rest of that column was run again on c18f902 here. Step 1's stability
run at ss lost its first operating point, which led to the bench's
rshunt (`doc/notes/stability-op.md`). In step 3 every `ota` and
`stability` figure is taken in both chopper states and agrees between
them to the printed digits (pm_dac_deg is the least of both); t_tr_ns
at ss reads 114.7 ns crossed against 114.8 straight.

Offsets with mismatch (`signoff sim signoff/heal.toml ota --corner tt
--samples 3`, step 3): vos_mv straight / crossed +0.743 / -0.284,
+1.083 / -0.640, +0.486 / +0.006. The mismatch part, half their
difference, changes sign between the states (0.51, 0.86, 0.24 mV);
their mean, 0.22 to 0.25 mV, is the systematic offset of the sides'
unequal drain levels, which the exchange leaves as it is.

Step 3's parts across T at ff_1v32_105, 105 C (above 100 kHz, uV):
xm7d 28.1, xm2 28.0, xm1 26.7, Miller resistor 25.1, xm7 22.6, xm4
20.9, xm3 18.9, xm7n 18.7, xm9 16.7, xm6 15.4, xm8 15.4, xmt 9.9, input
switches xsi2 7.2 and xsi1 7.0 (0.7 uV of the 74.8). The second stage
with its load gate and Miller resistor gives 50 uV of the 74.8, the
first stage 55.

**Not reached: transfer_ota1_high_uv <= 65.** The first stage now
scales as planned, but the rest is noise at OUT1 above the loop's
crossover, set by the second stage's noise against gm6 and OUT1's load.
Second-stage current does not buy it down: 182 to 300 uA in the second
stage moved the transfer part from 73.7 to 73.5 uV. What would: taking
the Miller resistor out (cascode compensation into the fold node, whose
chopper exchange needs its own switch pair) and the pg string's noise
at 10 to 100 MHz (a filtered pg line would need some 50 pF to keep its
doublet out of the settling, about 33,000 um^2 of MIM an OTA, or a
class-AB second stage that drives xm7 from o1). Without those two the
same parts add to 61 uV. A first stage 1.25 times stronger again costs
about 40 uA an OTA, over the 440 uA budget.

OTA2 from a 7 uA bias (scratch runs of this step with ib2 at 7 uA in the
noise deck and the stability bench's hold stage): 297 uA from vdd at
tt against 428 uA (operating point), hold_ota2_uv 107.7 against 105.3
and noise_uvrms 323.9 against 323.4 at ff, 105 C, pm_hold_deg 62.4 at
ff and 65.0 at ss against 62.8 and 66.6. The hold bench (ripple,
glitches) was not run at 7 uA.

## The noise row after every step

Each row adds one change to the row above; figures are
`model.noise_uvrms` and its parts at ff_1v32_105, 105 C (uVrms), from
`signoff sim signoff/heal.toml model` on the schematic OTA unless the
row says otherwise. The first three rows are the table above; the
tracking band limit and the OUT band limit were first tried on the
earlier OTA (`doc/notes/out-band-switch.md`: 574 to 527 with the
tracking band limit alone).

| step | total | core kT/C | OTA1 | hold | flicker |
|---|---|---|---|---|---|
| as of c18f902 | 573.6 | 146 | 433 | 197 | 285 |
| bias lines behind 100 kohm and 2 pF (step 1 above) | 538.8 | | | | |
| first stage at 100 uA with 5.2 pF (step 2 above) | 319.5 | | | | |
| chopper switches in the OTA (step 3 above) | 323.4 | | | | |
| tracking band limit (15 kohm, bypass `wi`), OUT's band limit at 1.4 kohm and 9 pF, O2 over three phases, OTA1's chopper driven by `cs` and `cx` (fc77424) | 255.7 | 145.8 | 175.2 | 100.2 | 58.1 |

The middle rows' parts are in the table above (its own split into
transfer, O2 and hold parts); blank cells were not printed by those runs.
The review's step 3 (OTA2's Miller capacitor switched up once OUT has
settled) was done instead as the fixed 9 pF band limit after
`doc/notes/out-band-switch.md`: the hold part is 100.2 uV against the
110 aimed at.

At tt and ss_1v08_m20 (105 C) the same circuit gives 237.5 (138.3,
158.6, 92.8, 59.1) and 219.0 (131.9, 135.9, 91.7, 60.6). Without the
chopper the flicker part would be 147 to 155 uV (the model prints it
as `noise_flicker_unchopped_uvrms`).

**Not reached at ff_1v32_105: 255.7 against 240.** To reach 240 the
power sum must fall by about 7,800 uV^2. Not tried here:

- OTA1's Miller capacitor doubled for the last 25 ns of each transfer
  and of O2 (a switch pair inside the OTA, a new enable). Its best case,
  the Miller capacitor doubled throughout (10.4 pF in both OTAs, so that
  every noise deck sees the narrower band), was run as a scratch copy of
  the cells with `signoff sim build/scratch/noise.toml noise --corner
  ff_1v32_105 --samples 0` (the `python3 -m model.noise` bench alone,
  schematic capacitors and switches): 257.2 before and 240.9 after, with
  OTA1's part 177.4 to 157.0 and the hold part 100.2 to 93.3. The rest
  of OTA1's part is the second stage's noise above the loop's
  crossover, which the Miller capacitor does not narrow. Switched in for
  the last 25 ns only, the band would not settle to the narrower one
  (1.25 of its time constants), so the step alone cannot reach 240; it
  was not built.
- Cu = 4.5 pF: core kT/C 146 to about 119 uV, which alone leaves
  sqrt(255.7^2 - 145.8^2 + 119^2) = 241 uV if OTA1's part stays (worked
  from the parts above, not simulated), with C1, C2 and C3 redrawn and
  OTA1's load half as large again. With the Miller capacitor doubled as
  above as well, the same working gives sqrt(240.9^2 - 145.8^2 + 119^2)
  = 226 uV: the two together are the path left, at the price of the
  settling time both cost at ss_1v08_m20.
- A larger OUT band limit: 18 pF would leave OUT some 8 time constants
  short of 0.5 LSB after a full-scale step when valid rises.
