# HEAL datasheet

HEAL (Hold-Exchange Algorithmic Level DAC) is a 10-bit switched-capacitor
algorithmic DAC on IHP SG13G2 that sets the threshold of a supply-droop
monitor. It converts a 10-bit code into Vout = 0.3 V + code x 0.5 V / 1024
and holds the result on a ping-pong flip-around track-and-hold, refreshed
every 5 us, for as long as `valid` is high. The two-pass charge-halving
scheme cancels the first-order mismatch of its two halving capacitors, so
the converter needs no trim. It uses sg13_lv devices only.

Every figure below names the run that made it and its state: model
(`model/`, block parameters from that corner's benches), schematic, or
extracted (capacitance only). Runs named "CI 3941b6b" come from one whole
`.ci/run` on a fresh clone of commit 3941b6b with an empty HOME; runs
named "CI 75d4047" from an earlier one, before the sequencer exchanged
the hold capacitors at the first start and before the hold stage's X2
switches grew from 1 to 4 um. In the whole-circuit runs of CI 3941b6b
the capacitor trio, the core switches and both OTAs are extracted from
their drawn layouts,
and the drivers and the hold stage's own switches and capacitors are
schematics with estimated wire loads.

## 1. Block diagram

The converter is four analog blocks and a sequencer.

```
 Vr ---+--S--+                +--- C3 (6 pF) ---+
Vcm ---+--S--+  C1, C2 (3 pF)  |                 |
             +-- top plates ---X--[- OTA1]--+-- OUT1 --S--+  ping-pong hold  +--R--+-- OUT
              share, transfer  Vcm-[+     ]  |            +--[ OTA2 ]--------+     C
                 heal_sw                    heal_caps      Cr on vcmh  heal_th
                   ^ 26 enables, one break-before-make driver each (heal_drv)
                 heal_seq (SystemVerilog, 10 MHz phase clock, code[9:0])
```

| block | function |
|---|---|
| `heal_ota` | two-stage Miller OTA, PMOS folded-cascode input, chopper switches, filtered bias lines; OTA1 chopped by `cs` and `cx`, OTA2 tied straight |
| `heal_sw` | core switches: NMOS on the top plates, transmission gates on the bottom plates |
| `heal_caps` | C1, C2 (3 pF) and C3 (6 pF) from sixteen 750 fF cap_cmim units, common centroid |
| `heal_drv` | break-before-make switch driver |
| `heal_th` | flip-around track-and-hold around OTA2, its own Vcm feed held on Cr, a 15 kohm band limit on the tracking capacitor's Vcm, 1.4 kohm and 9 pF band limit at OUT |
| `heal_seq` | conversion sequencer: code latch, phase counter, enables on both clock edges |

## 2. Pins

The analog top `heal_dac` and the sequencer `heal_seq` have these ports.
The 26 enables run from `heal_seq.en[25:0]` to the drivers of `heal_dac`
in the order of `model/sequence.py`.

| pin | direction | description |
|---|---|---|
| `out` | output | held output, 0.3 to 0.8 V |
| `vr` | input | reference, Vcm + 0.5 V (0.8 V) |
| `vcm` | input | core common level, 0.3 V |
| `vcmh` | input | hold-stage common level, 0.3 V, a separate feed |
| `ib1`, `ib2` | input | OTA bias, 10 uA drawn out of each pin |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |
| `clk` | input | phase clock, 10 MHz |
| `rst_n` | input | asynchronous reset, active low |
| `start` | input | loads `code`, converted from the next reference phase (section 5) |
| `code[9:0]` | input | code, MSB first in time |
| `busy` | output | high from the reference phase to the end of the swap |
| `valid` | output | OUT holds a result; low from reset to the first result and in each swap phase and the next |

## 3. Operating conditions

The converter is specified and simulated at the three corners below. Each
corner's benches drive Vr and Vcm through 100 ohm, the bias currents from
sources with 1 pF at the pin, the clock and code with 1 ns edges, and load
OUT with 150 fF.

| corner | process | VDD | temperature | passives |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| ss_1v08_m20 | slow | 1.08 V | -20 C | wcs |
| ff_1v32_105 | fast | 1.32 V | 105 C | bcs |

The OTAs start from zero in some microseconds: one OTA alone reaches its
supply current within 1 % 4 us after the supply and its bias current
come up at ss_1v08_m20, and within 0.04 % at 5 us (scratch deck of the
OTA alone, `doc/notes/start-up.md`). The first `start` must come at
least 5 us after the supply and both bias currents are up; the benches
start their first conversion 5.35 us in. A conversion started earlier
is not specified, and `valid` does not show it.

From reset to the first `start` the converter is idle, for as long as
`rst_n` is low too: OTA1 is a follower, one hold capacitor sits in
OTA2's loop, the other tracks OUT1, and `valid` is low. OUT is not held
then. OTA2's summing node X2 has no DC path, and its leakage takes
OTA2's output and OUT to ground (below 30 mV) within about 0.4 ms at
ff_1v32_105, 3 ms at tt and 13 ms at ss_1v08_m20 (`idle` runs on
042f29f outside CI). The first `start` after reset
exchanges the hold capacitors at its reference phase, which takes X2
back to its level within 150 ns, and the first result is held as the
table below gives it after any idle. The table gives the first
conversion's largest error while `valid` is high, against the line of
the 0 and 1023 converted after it (`idle`, whole circuit, extracted core
and OTAs, no mismatch, 1 us step limit; CI 3941b6b). Most of it is
OUT's settling as `valid` rises. A 3 ms idle was not run at tt and
ss_1v08_m20, nor a 40 ms idle at ff_1v32_105, on this circuit.

| idle after reset | tt | ss_1v08_m20 | ff_1v32_105 | limit |
|---|---|---|---|---|
| 3 ms (LSB) | - | - | 0.12 | 1.0 (project) |
| 40 ms (LSB) | 0.13 | 0.29 | - | 1.0 (project) |

## 4. Transfer function and range

OUT = Vcm + (Vr - Vcm) x sum(b_i 2^-i), with i = 1 for the MSB, so 1 LSB is
0.488 mV and OUT spans 0.3 V to 0.7995 V. Errors are taken against the line
through codes 0 and 1023 (endpoint correction). The raw offset and gain
error before that correction are listed in the table below (CI 3941b6b,
`convert`, extracted core and OTAs, no mismatch).

| figure | tt | ss_1v08_m20 | ff_1v32_105 |
|---|---|---|---|
| raw offset at code 0 (LSB) | -41.2 | -18.8 | -78.3 |
| raw gain error, 0 to 1023 (LSB) | -0.74 | -2.33 | -1.79 |

The raw offset misses the project's +-10 LSB: OTA1's chopper cancels its
own offset to about a tenth, but a code-independent charge of a few fC a
slot reaches X (at code 0 OUT1 falls 0.4 to 1.5 mV a slot), which the
model does not carry (`signoff/pending`). The hold stage's X2 switches
add some 2 LSB: their channel charge at each swap, the same every time.

## 5. Timing

A conversion takes 50 phases of the 10 MHz clock (5 us, 200 kS/s). The
result is valid 49 phases after the reference phase, and the same code is
converted again every 5 us, so OUT is refreshed through a swap of the two
hold capacitors; `valid` is low in the swap phase and the next.

`start` is taken at a rising clock edge and loads `code` into a buffer.
From idle, the conversion begins at the next edge and OUT holds its
result from valid's rise 50 phases after the edge that took `start`.
While the converter runs, the buffer is latched at the next reference
phase, the edge that begins a conversion; a `start` taken on that edge
itself waits for the next one. Until then the converter refreshes the
previous code, and `valid` stays high on the previous result, low only
in each swap phase and the next, so the first rise of `valid` after
`start` can still carry the previous code. OUT holds the new code from
the second rise of `valid` after the edge that took `start` (from the
first, if that edge raised `valid` itself), at most 99 phases (9.9 us)
after it. Neither `busy` nor `valid` shows which code OUT holds. In the
sequencer's logic bench a `start` taken on the edge that begins a
reference phase (edge 108 of `tests/rtl/make_vectors.py`) is converted
from edge 158; `valid` rises on the previous code at edge 157 and on the
new one at edge 207, 99 phases after the `start`.

The figures are from CI 3941b6b: `convert` (the acceptance codes 0, 512, 511,
1023 and 575 back to back, 575 refreshed) and `held` (0, 512, 1023, 512
refreshed twice), extracted core and OTAs.

| figure | tt | ss_1v08_m20 | ff_1v32_105 | limit |
|---|---|---|---|---|
| conversion time to OUT within 0.5 LSB for good (us) | 4.81 | 4.85 | 4.81 | 5.0 |
| hold ripple while valid is high, `convert` (LSB) | 0.05 | 0.03 | 0.19 | 0.5 (project) |
| history, 512 after 0 and after 1023, `held` (LSB) | 0.032 | 0.049 | 0.046 | 0.1 (project) |
| swap glitch, any swap, `convert` (mV) | 0.64 | 6.9 | 5.0 | 20 (project) |
| refresh glitch, same code, `held` (mV) | 0.25 | 0.79 | 0.48 | 2 (project) |
| kickback recovery to 0.5 LSB, `kickback` (ns) | 21.7 | 25.7 | 18.9 | 100 (project) |

OUT's 1.4 kohm and 9 pF band limit sits outside OTA2's loop, so a load
that kicks charge back into OUT (a comparator's latch and reset) moves it
directly. OUT may be loaded with up to 10 fC a kick: a kick of 10.5 to
12.7 fC, up and then down, steps OUT by 1.27 mV, and OUT is back within
0.5 LSB of its held value after 21.7, 25.7 and 18.9 ns at tt,
ss_1v08_m20 and ff_1v32_105 (CI 3941b6b, `kickback`, hold stage
schematic with OTA2 extracted; limit 100 ns, project row). A kick must come at least 100 ns before the
point at which OUT is read.

The first result after a full-scale step up is held as well. The `step`
bench converts 0, 1023, 1023, 0, 992, 992 on the whole circuit, and the
table below gives the first 992's largest error while `valid` is high,
against the line through the 0 before it and the refreshed 1023
(extracted core and OTAs, no mismatch; limit 1 LSB, project row). The
ff_1v32_105 and ff, 1.08 V, 105 C figures are CI 3941b6b's (rows
`first_after_step` and `first_after_step_crossing`); the others are the
same bench on the same circuit outside CI (`signoff sim`, one run a
corner, as `make step-corners` runs it).

| corner | first 992 after 0 (LSB) |
|---|---|
| tt | 0.29 |
| ss_1v08_m20 | 0.27 |
| ff_1v32_105 | 0.82 |
| ff, 1.08 V, 105 C, bcs passives | 0.83 |
| ss, 1.08 V, -20 C, bcs passives | 0.28 |
| ff, 1.32 V, 105 C, wcs passives | 0.47 |
| ss, 1.32 V, -20 C | 0.25 |

At ff_1v32_105 the first 992 holds 0.81 LSB below the line before the
next swap. The hold stage's own memory of the step is some 0.06 LSB of
it; the rest comes with the core's result near full scale. The hold
stage alone (IN stepped to the ideal levels, `hold_step` in `agree`, CI
3941b6b) holds 1023 after 0 +65, +79 and -54 uV (up to 0.16 LSB) off
its refresh at tt, ss_1v08_m20 and ff_1v32_105, above the project's
0.1 LSB aim (`signoff/pending`).

![OUT and OUT1 over the acceptance codes at typical](figures/convert_tt.png)

## 6. Linearity

The transistor figures convert the codes 0, 512, 511, 1023 and the model's
worst code (575) back to back (CI 3941b6b, `convert`, extracted core and
OTAs), without mismatch and with three fixed mismatch seeds. The model
sweeps all 1024 codes with its block parameters from that corner's
benches, each mismatch sample over 20 draws of the capacitor units (CI
a9d4fa1, `model`).

| figure | tt | ss_1v08_m20 | ff_1v32_105 | limit |
|---|---|---|---|---|
| error at the listed codes, transistors (LSB) | 0.27 | 0.39 | 0.50 | 1.0 |
| the same, three mismatch seeds (LSB) | 0.25-0.31 | 0.40-0.41 | 0.46-0.58 | 1.0 |
| INL, model, three seeds (LSB) | 0.10-0.14 | 0.13-0.14 | 0.17-0.32 | 1.0 |
| DNL, model, three seeds (LSB) | 0.17-0.24 | 0.18-0.21 | 0.22-0.42 | 0.5 |
| model against transistors at code 575 (LSB) | 0.46 | 0.21 | 0.40 | 0.3 |
| SFDR, model, slow sine code ramp, nominal capacitors (dB) | 82.1 | 82.1 | 82.0 | 70 (stretch) |

With C2 0.5 % below C1 the worst-code error moves by 0.0035 LSB at tt
(`mismatch`, schematic capacitor ratio forced in the bench; limit 0.25).

At code 575 the transistors read +0.31, +0.03 and +0.58 LSB in `agree`
and the model -0.16, -0.19 and +0.18 at tt, ss_1v08_m20 and ff_1v32_105
(CI 3941b6b): the agreement row misses at tt and ff. The core's own OUT1 carries the
difference: the transistors' bits 0 to 5 weigh about 0.4 LSB more than
the model's at tt, a per-bit charge that no block bench of the model
measures yet. The superposed one-bit transistor runs (`make
worst-code-runs` on commit 402e22d's circuit, schematic OTA, extracted
switches and capacitors, no mismatch) give a largest error over all
codes of 0.37, 0.65 and 0.66 LSB and a DNL of 0.28, 1.02 and 0.76 LSB
at tt, ss_1v08_m20 and ff_1v32_105, above the model's; the DNL misses
the 0.5 LSB aim at ss and ff.

The plot below is drawn by `python3 -m model.plot` from the block
parameters that the `model` bench saved at each corner in the run of
`signoff run signoff/heal.toml --release` on commit 75d4047's circuit
(extracted OTA; the same model figures as CI 75d4047).

![INL and DNL against code, model](figures/inl_dnl_model.png)

## 7. Noise

The held-output noise is an estimate for a clocked circuit, not a
periodic noise analysis: the .noise of OTA1 in its transfer and O2
states and of OTA2 in hold, integrated and sampled at each transfer,
plus the kT/C of every sampling event carried through the charge
equations, and OTA1's slow noise through the sampling comb of its
freezes with the chopper's signs (`model/noise.py`). CI 3941b6b, `model`
at 105 C, the OTA's .noise taken on its extracted view.

| part (uVrms) | tt, 105 C | ss_1v08_m20, 105 C | ff_1v32_105, 105 C |
|---|---|---|---|
| total | 238.6 | 218.8 | 257.3 |
| core kT/C | 138.3 | 131.9 | 145.8 |
| OTA1, 20 transfers and O2 | 161.6 | 138.4 | 178.5 |
| hold stage | 90.5 | 87.5 | 98.5 |
| flicker, chopped | 59.1 | 60.6 | 58.1 |
| flicker without the chopper (not in the total) | 151.0 | 155.0 | 147.4 |

The limit is 240 uVrms, met at tt (by 1.4 uVrms) and ss_1v08_m20 and
missed at ff_1v32_105 (`signoff/pending`; the steps from 574 uVrms are in
`doc/notes/ota-noise.md`).

## 8. Power

Supply power over the conversions at 200 kS/s, VDD, Vr, Vcm and vcmh
together, is 1.04 mW at tt, 1.2 V (CI 3941b6b, `convert`; limit 1.2 mW,
project row 1.1 mW), 0.89 mW at ss_1v08_m20 and 1.21 mW at ff_1v32_105.

## 9. Stability

Each OTA's least phase margin over its configurations, with the switches
and capacitors of the core themselves as loads and OTA1 in both chopper
states, is listed below (CI 3941b6b, `stability`, extracted OTA,
switches and capacitors).

| figure | tt | ss_1v08_m20 | ff_1v32_105 | limit |
|---|---|---|---|---|
| OTA1, every configuration (deg) | 72.6 | 77.6 | 63.9 | 60 |
| OTA2, track and hold (deg) | 71.6 | 75.9 | 65.2 | 60 |

At the crossings of the ranges the hold OTA keeps 63.3 deg at ff,
1.08 V, 105 C, 63.8 deg at ss, -20 C with bcs passives, 75.8 deg at ff,
105 C with wcs passives and 78.6 deg at ss, 1.32 V, -20 C, and OTA1
63.4, 65.3, 76.4 and 79.1 deg (CI 3941b6b for OTA2, `make crossings` on
3941b6b's circuit for OTA1). The X2 switches set the hold loop's margin there:
at 1 um it fell to 53.7 deg with slow devices and bcs passives.

## 10. Sequencer

The sequencer passes its self-checking bench against `model/sequence.py`
and the reset test in Icarus, and the kit's stock OpenROAD flow places
and routes it with the figures below (CI 3941b6b, `flow`; slack with a 5 %
derate, slow Liberty for setup and fast for hold).

| figure | value | limit |
|---|---|---|
| violations after routing, antenna and the kit's DRC deck | 0 | 0 |
| setup slack (ns) | 27.4 | >= 0 |
| hold slack (ns) | 0.090 | >= 0 |

## 11. Area and layout

The OTA, the core switches and the capacitor trio are drawn by one
klayout.db script each (`layout/`) and pass the kit's DRC deck, LVS and
extraction in their own configurations (CI 3941b6b). The hold stage and
the drivers are not drawn.

| block | area (um^2) |
|---|---|
| `heal_caps` | 48,010 |
| `heal_ota` (one of two) | 19,073 |
| `heal_sw` | 1,280 |

![capacitor trio](figures/heal_caps_layout.png)
![core switches](figures/heal_sw_layout.png)
![OTA](figures/heal_ota_layout.png)

## 12. Open items

The rows the converter does not yet meet, each with its best figure and
its attempts, are listed in `signoff/pending`: held-output noise at
ff_1v32_105, the raw offset, the model's agreement at tt and ff (a
regression), the held value after a full-scale step up, the run time
of one whole-circuit transient and of CI, the swap glitch's 1 mV aim,
the transistors' DNL and code bow at ss and ff, and at the crossings of
the ranges the OTA's DC gain, the swap glitch and the hold stage's
history.
