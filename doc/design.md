# HEAL circuit design

## 1. Signal path

HEAL halves a reference charge on two equal capacitors C1 and C2 (Cu = 3 pF)
and adds the halves that belong to 1-bits onto C3 (6 pF), which sits in
OTA1's feedback between X and OUT1. A second pass repeats the ten bits with
C1 and C2 exchanged, so the first-order capacitor mismatch of the two
passes cancels. O2 then moves C3's charge onto C1 in parallel with C2, so
that OUT1 - X = Q/(C1 + C2) and C3 drops out. A ping-pong flip-around
track-and-hold around OTA2 takes OUT1 and drives OUT.

The scheme is that of *A switched-capacitor cyclic D/A converter
converting from the MSB, insensitive to the capacitance ratio* (published
in Japanese; sections "proposed circuit" and "operating principle"): RE,
four phases a bit pair, SE with C1 and C2 exchanged, O1 and O2. HEAL adds a
transfer in every bit slot (a 0-bit transfers an emptied capacitor), so
that OTA1's offset is the same for every code.

Vcm = 0.3 V is the common level of every OTA input and of every top plate.
Vr = 0.8 V, so Vout = Vcm + 0.5 V * sum(b_i 2^-i) and 1 LSB = 0.488 mV.

## 2. Sharing on the top plates

The share is made on the top plates, with both bottom plates held at Vcm.
The holder's top floats at Vcm - s (s is its signal, at most 0.25 V after
the first share), the emptied partner's top is released from Vcm, and a
small NMOS join connects the two tops. Opening the join freezes the two
halves. The channel charge that the join takes when it closes is handed
back, half to each side, when it opens, so the join needs no dummy.
Every top-plate node stays between 0.05 V and 0.3 V, where a small NMOS
switch conducts well even at ss, 1.08 V and -20 C. Every bottom plate is
driven at all times (Vcm, Vr, or OUT1 in O2), so no large transmission gate
ever opens on a node whose charge counts.

The charges that still count are listed below; each one is the same in
every slot, but reaches C3 only through 1-bits.

| event | node | remedy |
|---|---|---|
| emptied partner's top leaves Vcm before the share | its top plate | half-size dummy on the top plate, switched in antiphase |
| mismatch of the join's split (C1 against C2, parasitics) | both tops | small join, symmetric drawing |
| 0-bit: T's top leaves Vcm before it meets X | T's top plate | the same dummy |
| reset residue of the emptied partner | its top plate | reset of at least 7 tau in 45 ns |

## 3. Bit slot

A slot is two phases, four half-phases. T is the capacitor that transfers,
E the emptied partner of the share, H the other one.

| quarter | b = 1 | b = 0 |
|---|---|---|
| 1 | E's top from X to Vcm (reset) | same |
| 2 | E's top leaves Vcm, join closes; join opens at the end | same |
| 3 | T's top to X | T's top to Vcm (empties T) |
| 4 | transfer settles | T's top leaves Vcm for X: delivers C*Vos1 only |

Pass 1 transfers C2 in odd slots and C1 in even slots; pass 2 the reverse.
In slot 1 the partner E is the capacitor that was emptied in the reference
phase, and T = E; from slot 2 on E is the previous T, and T is the holder.
In slot 1 the reference capacitor's bottom moves from Vr to Vcm in quarter
2, after its top was frozen at the end of the reference phase.

## 4. Phases of one conversion

| phase | name | what happens |
|---|---|---|
| 0 | RE | C1 bottom at Vr, top at Vcm; C2 empty; C3 shorted, OTA1 a follower |
| 1-20 | pass 1 | ten bit slots |
| 21 | SE | C2 bottom at Vr, top at Vcm; C1 reset; C3 keeps its charge |
| 22-41 | pass 2 | ten bit slots, C1 and C2 exchanged |
| 42 | O1 | C1 and C2 emptied; the free hold capacitor starts tracking OUT1 |
| 43 | O2 | C1 and C2 between X and OUT1 (first half), C3 bottom to Vcm (second half) |
| 44 | O2 | settles |
| 45 | O2 | the tracking capacitor sees OUT1 through its band limit; its top opens at the end |
| 46 | freeze | no core switch moves; the tracking capacitor's top is frozen |
| 47 | swap | no core switch moves; the hold capacitors exchange, the old bottom leaves OUT (second half) |
| 48 | settle | OTA1 a follower again; OUT settles through its band limit |
| 49 | idle | OTA1 a follower, C1 and C2 empty, their tops on X and Vcm |

valid is low in the swap phase and the next, and rises 4.9 us after the
reference phase; busy is high from RE to the end of the swap. O2 takes
three phases so that OUT1 has settled from C3's charge before the tracking
capacitor sees it through its band limit: with two, the band limit met
OUT1 still 1.4 mV from its value at ss_1v08_m20 and lost 1.5 % of the
span.

OTA1's input offset reaches OUT1 once at every freeze of X: with weight
-Cx/(C1 + C2) at RE, 0.5 at each of the 20 transfers and
1 + (C3 + Cx)/(C1 + C2) at the end of O2, 12 in all. A chopper crosses
OTA1's inputs and the two branches of its first stage from the share of
pass-2 slot 3 (26.1) until the settle phase (48.1), which flips the sign
of every first-stage offset for the last eight transfers and O2: the
weights then sum to -2Cx/(C1 + C2), about -0.1. The toggle comes while X
holds C3 alone, so no capacitor samples it, and it comes at the same
place in every conversion.

After the first `start`, conversions repeat every 50 phases (200 kS/s) on
the last code loaded, so the held output is refreshed every 5 us. `start`
loads `code` into a buffer; the buffer is latched at each RE. The first
conversion after reset also exchanges the hold capacitors at its RE
(section 6).

`model/sequence.py` gives the closed switches of every half-phase and is
the reference for `rtl/heal_seq.sv`.

## 5. Enables

The sequencer drives en[25:0] in this order. Every enable is active high
and is registered on the rising or the falling edge of the phase clock.

| bit | name | switch |
|---|---|---|
| 0 | rst | X to OUT1 |
| 1, 2 | t1v, t2v | C1, C2 top to Vcm |
| 3, 4 | t1x, t2x | C1, C2 top to X |
| 5 | tj | C1 top to C2 top |
| 6, 7 | b1r, b2r | C1, C2 bottom to Vr |
| 8, 9 | b1v, b2v | C1, C2 bottom to Vcm |
| 10, 11 | b1o, b2o | C1, C2 bottom to OUT1 |
| 12, 13 | b3o, b3v | C3 bottom to OUT1, to Vcm |
| 14-17 | hav, hax, hai, hao | Cha top to Vcm, top to X2, bottom to IN, bottom to OUT |
| 18-21 | hbv, hbx, hbi, hbo | Chb likewise |
| 22 | hr | Cr (OTA2's reference input) to the hold stage's Vcm |
| 23, 24 | cs, cx | OTA1's chopper straight, crossed |
| 25 | wi | bypass of the tracking band limit |

Each switch has its own driver (`heal_drv`): an enable that falls opens the
switch within 0.5 ns, an enable that rises closes it about 2 ns later, so
at any edge every switch opens before any switch closes.

## 6. Held output

The track-and-hold around OTA2 keeps two 3 pF hold capacitors, Cha and
Chb. One sits in OTA2's feedback, top on X2 and bottom on OUT, while the
other rests with its top on Vcm. From O1 the free one tracks OUT1 with its
top on the core's Vcm, so it samples OUT1 against the level that OTA1
refers OUT1 to, and a slow error of Vcm at the freeze cancels.

The tops meet Vcm through 15 kohm (rhigh), bypassed by a 2 um NMOS (`wi`)
through O1 and O2's first two phases, while the bottom follows OUT1's steps.
For O2's last phase the tracking capacitor sees OUT1 through 45 ns, so
the sample takes OTA1's noise through that band rather than through
OTA1's own loop: OTA1's part at O2 fell from 253 to 115 uV at ff, 105 C.
The filter sits on the top side, at Vcm whatever the code, so the
bypass's opening charge is the same in every conversion. A switched
filter at OUT was tried first and kicked OUT by up to 1.8 mV
(`doc/notes/out-band-switch.md`).

The swap is made so that OTA2's loop is never opened while a wide gate
moves on OUT, and so that no top plate floats while its bottom moves.

| half-phase | fresh capacitor | old capacitor |
|---|---|---|
| 46.0 | top leaves Vcm: the sample is frozen | holds OUT |
| 47.0 | bottom from IN to OUT, top joins X2 | top from X2 to Vcm, bottom stays on OUT |
| 47.1 | holds OUT | bottom leaves OUT |

At 47.0 the fresh capacitor enters the loop whole, with the charge it
froze, and OUT goes from the old to the new value under the loop's own
control. The old capacitor, its top now on Vcm, is only a load on OUT
until it leaves inside the closed loop. A first version moved the fresh
bottom to OUT half a phase before the swap with its top floating; a
full-scale step then drove that top 0.2 V below ground and its junctions
and switches lost 27 LSB at ff_1v32_105 (``doc/notes/top-excursion.md``).

OTA2 refers OUT to vcmh, a Vcm feed of the hold stage alone, which the
core's charge dumps do not reach. It takes vcmh through a 3 pF reference
capacitor Cr, sampled from the swap to the middle of the phase in which
valid rises (47.0 to 49.1) and floating while OUT is held. Cr must freeze
only once OTA2 has settled from the swap: OTA2's input pair couples its
inner nodes' last moves onto the floating Cr. With the chopper OTA the
hold stage alone at ss_1v08_m20 kept 0.3 LSB of a half-scale step up when
Cr froze 150 ns after the swap, 0.2 LSB at 200 ns and 0.07 LSB at 250 ns
(``doc/notes/cr-freeze.md``). It must not be sampled before the swap,
which would pass the old capacitor's droop to OUT. Its freeze, 50 ns
after valid rises, moves OUT by the same few uV at every conversion.
Cr's top carries the same devices as a hold capacitor's top (a sampling
switch with its dummy and an always-on 4 um device in place of the X2
switch), so the gate currents that discharge the hold capacitor at 105 C
discharge Cr at the same rate and OUT does not droop.

The capacitor in OTA2's feedback reaches X2 through its X2 switch, and
X2 carries OTA2's input pair, so the switch's resistance makes a pole
inside OTA2's loop. With slow transistors at 1.08 V and -20 C it is at
its highest while bcs passives put the crossover at its highest; at
1 um the loop kept 54 deg in the swap's first half there. The X2
switches are 4 um: 63.7 deg there, 63.2 deg at ff_1v08_105 with bcs
passives (``signoff/crossings.toml``, ``doc/notes/hold-loop-x2-switch.md``).
X2 sits at Cr's level at every swap, so the switches' channel charge
moves OUT by the same amount at every swap, part of the raw offset.

After a step up, X2 drops by most of the step as the fresh capacitor
enters and comes back only as fast as OTA2 slews: after a full-scale
step at ff_1v32_105 it sits below 0.2 V for some 45 ns. The off NMOS
devices on X2 and on the fresh top then conduct from nodes near Vcm
into the held charge, most at 105 C with fast devices. OTA2 is tied
straight, and its crossed input pair takes its inputs on pins of its
own, tied across its own on switches (`inpx` to X2, `innx` to Cr), so
that no off device lies between X2 and Cr. Across the inputs, that pair
carried some three quarters of the charge, and the first 992 after 0
read 1.09 LSB off the line through 0 and the refreshed 1023 at
ff_1v32_105 (``doc/notes/step-memory-crossed-switches.md``). The X2 and
Vcm switches carry the rest.

X2 has no DC path. While the sequencer is idle or in reset, one hold
capacitor sits in OTA2's loop and the other tracks IN with its top on
Vcm, and Cr samples vcmh. The gate and junction currents into X2 charge
the holder, so OTA2's output reaches ground within about 0.4 ms at
ff_1v32_105, 3 ms at tt and 13 ms at ss_1v08_m20 (OUT below 30 mV;
``idle`` runs on 042f29f outside CI), and X2 then leaves Cr's level. A
fresh capacitor that met X2 there took X2's own charge with it, and the
first result after a long idle was 76 to 124 LSB low
(``doc/notes/first-after-idle.md``). The first `start` after reset
therefore flips the sequencer's `sel`: at RE the tracking capacitor,
which holds IN's idle level against Vcm, takes over OTA2's loop from the
idle holder, and OTA2 takes X2 back to Cr's level within some 150 ns.
Cr samples vcmh through phases 0 and 1 of that conversion, since a
floating Cr was pulled down with X2 and held OTA2 at ground. The idle
holder floats until it starts tracking at O1: sent to Vcm at once, its
top took its bottom 0.16 V below ground at ff_1v32_105. From there the
conversion runs as a refresh does, and its swap at phase 47 finds X2
where every later swap finds it.

OTA2 drives OUT through 1.4 kohm, with 9 pF from OUT to ground, outside
its loop. Above the loop's crossover OTA2's output stage sees little
load, and its noise reached OUT up to some 200 MHz. The 13 ns band limit
takes the hold stage's part of the held-output noise from 424 to 136 uV
at ff, 105 C (4 ns, 3 pF gave 197 uV; ``doc/notes/ota-noise.md``), and
the swap glitch with it. valid rises two phases after the swap, so that
OUT has settled through it: the hold stage alone holds each value within
0.04, 0.24 and 0.19 LSB from valid's rise to the next swap at tt,
ss_1v08_m20 and ff_1v32_105 (`hold` bench, fa08e82's sequencer; Cr
freezes 50 ns after valid rises, inside that window).

## 7. Behavioural model

The model (`model/`) follows the charge equations of sections 3 and 4
slot by slot for all 1024 codes at once. A capacitor's charge is its
signal, X is solved from OTA1's gain at the OUT1 level it sits at, and
the hold stage is a flip-around with OTA2's gain. Its parameters come from
block benches that the `model` bench runs at each corner through the
corner's header and netlist, so the drawn OTA, switches and capacitors
enter as extracted.

| term | block bench | how it enters |
|---|---|---|
| OTA1 and OTA2 gain over OUT 0.25..0.85 V, offsets | `benches/model_ota.sp`: open-loop DC sweep of two heal_ota instances, coarse, then 1 uV steps over +-1 mV around each offset | A(OUT1) in every X solution, Vos1 and Vos2; each freeze of X (RE, a transfer's end, O2's end) takes Vos1 of the chopper state that `model/sequence.py` gives there, the crossed one equal to the straight one until the deck measures it |
| transfer settling | `benches/model_transfer.sp`: heal_dac driven through RE and slot 1 by the enables of `model/sequence.py` (`model/blocks.py` checks its edges, levels and read times against the schedule before the run), T held on X for 0.7 us | share of T's charge still off C3 when T would leave X, at three levels |
| share residue, top event | `benches/inject.sp` | charge added to the pair at each share, and to a 1-bit's transfer |
| holder leakage | `benches/leak.sp` | charge a holder gains while it floats, 150 ns a slot, at its level |
| capacitor mismatch | none: the kit's 1 %/sqrt(area) for each 750 fF unit | 4, 4 and 8 units drawn for C1, C2, C3 from the run's seed, 20 draws |
| noise | `benches/noise_transfer.sp`, `noise_o2.sp`, `noise_hold.sp` (with `noise_core.inc`): `.noise` of OTA1 in transfer and O2, OTA2 in hold; `model/noise.py` checks each deck's enables and floating plates against `model/sequence.py` before it runs | an estimate with kT/C of every sampling event; OTA1's density below 100 kHz through the sampling comb of its freezes with the chopper's signs (`model/noise.py`) |
| hold stage's memory of a step | `benches/hold_step.sp`: heal_th alone, 1023 after 0 and the fifth code after 1023, each against its refresh | in `agree` only: the model's values are refreshes, the agreement's sequence has these two steps |

The transfer fixture reads T's level just before its transfer, since its
reference phase does not charge C1 fully at the lower test references, and
takes the settled value from a line through two late points of OUT1, which
leaves out X's slow leakage drift at ff_1v32_105.

The `agree` bench converts 0, 1023 and the fifth code on the transistors
through the same netlist and compares their endpoint-corrected error with
the model's at that corner. The fifth code is the model's worst over the
three corners, written by `make worst-code` into `model/acceptance.py`.
The transistors show about 0.2 LSB a 1-bit at tt that none of the block
terms above gives (`doc/notes/model-bit-event.md`); the model misses it.
At ff_1v32_105 the step into 1023 from 0 leaves the held 1023 54 uV below
its refresh (`hold_step`, CI of 3941b6b), which tilts the endpoint line
of both the transistors and, since the hold-step term, the model.
