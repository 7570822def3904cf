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
extracted (capacitance only). Runs named "CI 8d3e3f3" come from one whole
`.ci/run` on a fresh clone of commit 8d3e3f3 with an empty HOME. In the
whole-circuit runs the capacitor trio and the core switches are extracted
from their drawn layouts, and the OTAs, drivers and hold stage are
schematics with estimated wire loads.

## 1. Block diagram

The converter is four analog blocks and a sequencer.

```
 Vr ---+--S--+                +--- C3 (6 pF) ---+
Vcm ---+--S--+  C1, C2 (3 pF)  |                 |
             +-- top plates ---X--[- OTA1]--+-- OUT1 --S--+  ping-pong hold  +--R--+-- OUT
              share, transfer  Vcm-[+     ]  |            +--[ OTA2 ]--------+     C
                 heal_sw                    heal_caps      Cr on vcmh  heal_th
                   ^ 23 enables, one break-before-make driver each (heal_drv)
                 heal_seq (SystemVerilog, 10 MHz phase clock, code[9:0])
```

| block | function |
|---|---|
| `heal_ota` | two-stage Miller OTA, PMOS folded-cascode input, chopper switches (both OTAs tied straight for now); OTA1 and OTA2 |
| `heal_sw` | core switches: NMOS on the top plates, transmission gates on the bottom plates |
| `heal_caps` | C1, C2 (3 pF) and C3 (6 pF) from sixteen 750 fF cap_cmim units, common centroid |
| `heal_drv` | break-before-make switch driver |
| `heal_th` | flip-around track-and-hold around OTA2, its own Vcm feed held on Cr, 1.4 kohm and 3 pF band limit at OUT |
| `heal_seq` | conversion sequencer: code latch, phase counter, enables on both clock edges |

## 2. Pins

The analog top `heal_dac` and the sequencer `heal_seq` have these ports.
The 23 enables run from `heal_seq.en[22:0]` to the drivers of `heal_dac`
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
| `start` | input | starts a conversion of `code` at the next reference phase |
| `code[9:0]` | input | code, MSB first in time |
| `busy` | output | high from the reference phase to the end of the swap |
| `valid` | output | OUT holds the result; low only in the swap phase |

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

## 4. Transfer function and range

OUT = Vcm + (Vr - Vcm) x sum(b_i 2^-i), with i = 1 for the MSB, so 1 LSB is
0.488 mV and OUT spans 0.3 V to 0.7995 V. Errors are taken against the line
through codes 0 and 1023 (endpoint correction). The raw offset and gain
error before that correction are listed in the table below (CI 8d3e3f3,
`convert`, extracted core).

| figure | tt | ss_1v08_m20 | ff_1v32_105 |
|---|---|---|---|
| raw offset at code 0 (LSB) | -37.7 | -16.1 | -70.2 |
| raw gain error, 0 to 1023 (LSB) | -0.68 | -2.33 | -1.39 |

## 5. Timing

A conversion takes 50 phases of the 10 MHz clock (5 us, 200 kS/s). The
result is valid 47 phases after the reference phase, and the same code is
converted again every 5 us, so OUT is refreshed through a swap of the two
hold capacitors. The figures are from CI 8d3e3f3 (`convert`, ten
conversions back to back, extracted core).

| figure | tt | ss_1v08_m20 | ff_1v32_105 | limit |
|---|---|---|---|---|
| conversion time to OUT within 0.5 LSB for good (us) | 4.68 | 4.69 | 4.68 | 5.0 |
| hold ripple while valid is high (LSB) | 0.09 | 0.12 | 0.13 | 0.5 (project) |
| history, 512 after 0 and after 1023 (LSB) | 0.010 | 0.017 | 0.022 | 0.1 (project) |
| swap glitch, any swap (mV) | 4.2 | 9.8 | 10.9 | 30 (project) |
| refresh glitch, same code (mV) | 0.90 | 0.98 | 1.50 | 15 (project) |

![OUT and OUT1 over the acceptance codes at typical](figures/convert_tt.png)

## 6. Linearity

The transistor figures convert the codes 0, 512, 511, 1023 and the model's
worst code (575) back to back (CI 8d3e3f3, `convert`, extracted core),
without mismatch and with three fixed mismatch seeds. The model sweeps all
1024 codes with its block parameters from that corner's benches, each
mismatch sample over 20 draws of the capacitor units (CI 8d3e3f3, `model`).

| figure | tt | ss_1v08_m20 | ff_1v32_105 | limit |
|---|---|---|---|---|
| error at the listed codes, transistors (LSB) | 0.29 | 0.42 | 0.50 | 1.0 |
| the same, three mismatch seeds (LSB) | 0.29-0.33 | 0.42-0.47 | 0.49-0.58 | 1.0 |
| INL, model, three seeds (LSB) | 0.05-0.24 | 0.09-0.24 | 0.19-0.25 | 1.0 |
| DNL, model, three seeds (LSB) | 0.07-0.32 | 0.07-0.31 | 0.15-0.47 | 0.5 |
| model against transistors at code 575 (LSB) | 0.28 | 0.18 | 0.29 | 0.3 |
| SFDR, model, slow sine code ramp (dB) | 82.1 | 82.1 | 82.0 | 70 (stretch) |

With C2 0.5 % below C1 the worst-code error moves by 0.003 LSB at tt
(`mismatch`, schematic capacitor ratio forced in the bench; limit 0.25).

At code 575 the transistors read +0.32, +0.20 and +0.71 LSB and the model +0.04, +0.02 and +0.42 at tt,
ss_1v08_m20 and ff_1v32_105. The model takes the hold stage's memory of
the `agree` sequence's two steps from `benches/hold_step.sp`: at ff the
step into 1023 from 0 leaves the held 1023 0.43 LSB low, which tilts the
endpoint line. The model still misses a term of about 0.2 LSB for every
1-bit that the transistors show at tt. The superposed one-bit transistor runs (`make
worst-code-runs`, an earlier circuit, commit 10ed255) gave a largest
error over all codes of 0.37, 0.59 and 0.67 LSB and a DNL of 0.42, 0.61
and 0.70 LSB at tt, ss_1v08_m20 and ff_1v32_105, above the model's.

![INL and DNL against code, model](figures/inl_dnl_model.png)

## 7. Noise

The held-output noise is an estimate, not a periodic noise analysis: the
.noise of OTA1 in its transfer and O2 states and of OTA2 in hold,
integrated and sampled at each transfer, plus the kT/C of every sampling
event carried through the charge equations, and the OTAs' slow noise at
the gain of their offset (`model/noise.py`). CI 8d3e3f3, `model` at 105 C.

| part (uVrms) | tt, 105 C | ss_1v08_m20, 105 C | ff_1v32_105, 105 C |
|---|---|---|---|
| total | 541 | 499 | 574 |
| core kT/C | 138 | 132 | 146 |
| OTA1, 20 transfers and O2 | 396 | 334 | 433 |
| hold stage | 182 | 180 | 197 |
| flicker at the offset gain | 290 | 297 | 285 |

The limit is 240 uVrms, which the converter misses (`signoff/pending`).

## 8. Power

Supply power over the conversions at 200 kS/s, VDD, Vr, Vcm and vcmh
together, is 0.82 mW at tt, 1.2 V (CI 8d3e3f3, `convert`; limit 1.2 mW).

## 9. Stability

Each OTA's least phase margin over its configurations, with the switches
and capacitors of the core themselves as loads, is listed below (CI
8d3e3f3, `stability`, schematic OTA with extracted switches and
capacitors).

| figure | tt | ss_1v08_m20 | ff_1v32_105 | limit |
|---|---|---|---|---|
| OTA1, six configurations (deg) | 74.1 | 81.6 | 67.6 | 60 |
| OTA2, track and hold (deg) | 74.5 | 77.9 | 67.0 | 60 |

## 10. Sequencer

The sequencer passes its self-checking bench against `model/sequence.py`
and the reset test in Icarus, and the kit's stock OpenROAD flow places
and routes it with the figures below (CI 8d3e3f3, `flow`; slack with a 5 %
derate, slow Liberty for setup and fast for hold).

| figure | value | limit |
|---|---|---|
| violations after routing, antenna and the kit's DRC deck | 0 | 0 |
| setup slack (ns) | 28.2 | >= 0 |
| hold slack (ns) | 0.10 | >= 0 |

## 11. Area and layout

The OTA, the core switches and the capacitor trio are drawn by one
klayout.db script each (`layout/`) and pass the kit's DRC deck, LVS and
extraction in their own configurations (CI 8d3e3f3). The hold stage and the
drivers are not drawn.

| block | area (um^2) |
|---|---|
| `heal_caps` | 48,010 |
| `heal_ota` (one of two) | 8,056 |
| `heal_sw` | 1,280 |

![capacitor trio](figures/heal_caps_layout.png)
![core switches](figures/heal_sw_layout.png)
![OTA](figures/heal_ota_layout.png)

## 12. Open items

The rows the converter does not yet meet, each with its best figure and
its attempts, are listed in `signoff/pending`: held-output noise, the
holder leakage at ff_1v32_105, the held value after a full-scale step up
at ff_1v32_105, the OTA's extracted view in the whole-circuit runs, the
run time of one whole-circuit transient, the refresh glitch's 1 mV aim,
the transistors' DNL and code bow at ss and ff, and two figures at the
crossings of the ranges.
