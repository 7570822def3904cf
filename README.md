# HEAL

HEAL (Hold-Exchange Algorithmic Level DAC) is a 10-bit switched-capacitor
algorithmic DAC on IHP SG13G2 that sets the threshold of a supply-droop
monitor: Vout = 0.3 V + code * 0.5 V / 1024, held between conversions by a
ping-pong flip-around track-and-hold. It uses sg13_lv devices only and runs
from 1.08 V to 1.32 V and -20 C to 105 C.

Two equal capacitors C1 and C2 (3 pF) halve a reference charge, MSB first;
the halves that belong to 1-bits are added on C3 (6 pF) in OTA1's feedback.
A second pass repeats the ten bits with C1 and C2 exchanged, which cancels
their mismatch to first order. O2 moves C3's charge onto C1 in parallel
with C2, and the track-and-hold takes the result and holds it, refreshed
every 5 us, for as long as `valid` is high. The circuit is described
in [doc/design.md](doc/design.md).

## 1. Block diagram

```
 Vr ---+--S--+                +--- C3 (6 pF) ---+
Vcm ---+--S--+  C1, C2 (3 pF)  |                 |
             +-- top plates ---X--[- OTA1]--+-- OUT1 --S--+  ping-pong hold  +-- OUT
              share, transfer  Vcm-[+     ]  |            +--[ OTA2 ]--------+
                 heal_sw                    heal_caps      Cr on vcmh  heal_th
                   ^ 26 enables, one break-before-make driver each (heal_drv)
                 heal_seq (SystemVerilog, 10 MHz phase clock, code[9:0])
```

| block | file | what it is | view in the whole-circuit runs |
|---|---|---|---|
| `heal_ota` | `cells/heal_ota.spice`, `layout/heal_ota.py` | folded-cascode first stage, PMOS input pair, chopper switches, filtered bias lines, Miller second stage; OTA1 and OTA2 | extracted, fingers merged by `layout/merge_fingers.py` (`make extracted-ota`); drawn and signed off alone in `signoff/heal_ota.toml` |
| `heal_sw` | `cells/heal_sw.spice`, `layout/heal_sw.py` | the core's switches: NMOS on the top plates, transmission gates on the bottom plates | extracted |
| `heal_caps` | `cells/heal_caps.spice`, `layout/heal_caps.py` | C1, C2, C3 from sixteen 750 fF cap_cmim units, common centroid | extracted |
| `heal_drv` | `cells/heal_drv.spice` | break-before-make switch driver, three inverters | schematic |
| `heal_th` | `cells/heal_th.spice` | ping-pong flip-around track-and-hold around OTA2, with its own Vcm feed held on Cr | schematic |
| `heal_dac` | `cells/heal_dac.spice` | analog top | schematic |
| `heal_seq` | `rtl/heal_seq.sv` | conversion sequencer | RTL in Icarus |

## 2. Results

The limits are the specification's; the project rows are the plan's
budgets or, for the glitch, the best value reached. Figures come from
ngspice 45 with the kit's PSP models, on the whole circuit with the three
drawn blocks (OTA, switches, capacitors) extracted, capacitance only,
and the drivers and hold stage's own parts as schematics. Model figures
come from the `model` bench, whose block parameters are simulated at the
same corner. Unless a row says otherwise they come from one whole
`.ci/run` on a fresh clone of commit 3941b6b with an empty HOME (8
cores): it exited 0, with SIGNOFF PASS on `signoff/crossings.toml`,
SIGNOFF OPEN on `signoff/heal.toml` (three rows fail, each listed in
`signoff/pending`), its faults check 3 of 3, and SIGNOFF PASS on
heal_caps, heal_ota and heal_sw. It took 85.5 minutes (413 CPU-minutes),
with other simulations on the same cores for some 40 minutes of it. The
CI of 90d99f7 (this circuit, with nothing else on the cores) gave the
same figures to the last digit and exited 0 in 66.0 minutes (section
2.5). The runs before 042f29f had 1 um X2 switches in the hold stage
(section 2.4); `doc/notes/hold-loop-x2-switch.md` sets the figures that
moved against those of the last of them, the CI of 1c406e7.

| row | figure | tt | ss_1v08_m20 | ff_1v32_105 | limit | status |
|---|---|---|---|---|---|---|
| function_tt, function_corners | `convert.err_max_lsb` (LSB) | 0.27 | 0.39 | 0.50 | <= 1.0 | met |
| error_mismatch | `convert.err_max_lsb`, 3 fixed seeds (LSB) | 0.25-0.31 | 0.40-0.41 | 0.46-0.58 | <= 1.0 | met |
| conversion_time | `convert.t_conv_us` (us), through a refresh | 4.81 | 4.85 | 4.81 | <= 5.0 | met |
| power | `convert.power_mw` (mW), 200 kS/s | 1.04 | 0.89 | 1.21 | <= 1.2 at tt | met |
| power_budget (project) | the same | 1.04 | - | - | <= 1.1 at tt | met |
| raw_offset | `convert.raw_offset_lsb` (LSB) | -41.2 | -18.8 | -78.3 | reported | |
| raw_offset_bound (project) | the same | -41.2 | -18.8 | -78.3 | -10 to 10 | missed (pending) |
| raw_gain_error | `convert.raw_gain_lsb` (LSB) | -0.74 | -2.33 | -1.79 | reported | |
| cap_mismatch_insensitivity | `mismatch.delta_worst_lsb` (LSB) | 0.0036 | - | - | <= 0.25 | met |
| pm_dac_ota | `stability.pm_dac_deg` (deg), both chopper states | 72.6 | 77.6 | 63.9 | >= 60 | met |
| pm_hold_ota | `stability.pm_hold_deg` (deg) | 71.6 | 75.9 | 65.2 | >= 60 | met |
| inl | `model.inl_lsb`, 3 seeds x 20 capacitor draws (LSB) | 0.10-0.14 | 0.13-0.14 | 0.17-0.32 | <= 1.0 | met, model |
| dnl | `model.dnl_lsb`, the same (LSB) | 0.17-0.24 | 0.18-0.21 | 0.22-0.42 | <= 0.5 | met, model |
| noise | `model.noise_uvrms` at 105 C (uVrms), an estimate | 238.6 | 218.8 | 257.3 | <= 240 | missed at ff (pending) |
| sfdr | `model.sfdr_db` (dB), nominal capacitors | 82.1 | 82.1 | 82.0 | >= 70, stretch | met, model |
| model_agreement | `agree.delta_lsb` at code 575 (LSB) | 0.46 | 0.21 | 0.40 | <= 0.3 | missed at tt and ff: a regression (pending) |
| logic_bench, logic_reset | `logic.failures`, `logic.unknown_outputs` | 0, 0 | - | - | 0 | met, Icarus |
| flow_violations, setup_slack, hold_slack | `flow.violations`, `flow.setup_slack_ns`, `flow.hold_slack_ns` | 0, 27.4, 0.09 | - | - | 0, >= 0, >= 0 | met, OpenROAD, 5 % derate |
| hold_ripple (project) | `convert.hold_ripple_lsb` (LSB) | 0.05 | 0.03 | 0.19 | <= 0.5 | met; 0.05-0.07, 0.04-0.05, 0.26-0.33 with mismatch |
| history (project) | `held.history_lsb` (LSB) | 0.032 | 0.049 | 0.046 | <= 0.1 | met |
| swap_glitch (project) | `convert.swap_glitch_mv` (mV), any swap | 0.64 | 6.9 | 5.0 | <= 20 | met |
| refresh_glitch (project) | `held.refresh_glitch_mv` (mV) | 0.25 | 0.79 | 0.48 | <= 2 | met; below the 1 mV aim |
| kickback_recovery (project) | `kickback.kick_recovery_ns` (ns), OUT back within 0.5 LSB | 21.7 | 25.7 | 18.9 | <= 100 | met |
| kickback_charge (project) | `kickback.kick_fc` (fC), the smaller kick | 11.5 | 12.7 | 10.5 | >= 10 | met |
| share_residue (project) | `inject.tv_left_fc` (fC) | 0.00002 | 0.004 | 0.006 | <= 0.02 | met |
| top_event_difference (project) | `inject.top_event_diff_fc` (fC) | 0.003 | 0.001 | 0.010 | <= 0.03 | met |
| first_after_idle (project) | `idle.first_err_lsb` after a 40 ms idle (LSB) | 0.13 | 0.29 | - | <= 1.0 | met |
| first_after_short_idle (project) | the same after 3 ms | - | - | 0.12 | <= 1.0 | met |
| first_after_step (project) | `step.step_err_lsb`, 992 after 0 (LSB) | - | - | 0.82 | <= 1.0 | met |
| holder_leak (project) | `leak.holder_leak_fc` (fC) | 0.0036 | 0.0002 | 0.281 | <= 0.3 | met, with the 1 um join |
| bbm_gap (project) | `switch.bbm_gap_ns` (ns) | 1.86 | 2.13 | 2.10 | 1 to 5 | met |

CI also runs `signoff/crossings.toml`. Its row `pm_hold_ota_crossings`
keeps the hold OTA at 63.25 deg or more at the four crossings of the
ranges (least at ff, 1.08 V, 105 C), and its row
`first_after_step_crossing` holds the first 992 after 0 within 0.83 LSB
of the line at ff, 1.08 V, 105 C (section 2.4).

The noise row is met at tt (by 1.4 uVrms) and ss_1v08_m20 and missed
at ff_1v32_105 by 17 uVrms; its steps from 574 uVrms and what is left to
try are in `doc/notes/ota-noise.md`. The agreement row, met at every
corner with the earlier OTA (0.28, 0.18, 0.29 in the CI of 8d3e3f3),
misses at tt and ff: at code 575 the transistors read +0.31 and +0.58
LSB while the model gives -0.16 and +0.18 (`agree`;
`signoff/pending`, review finding W3, `doc/notes/per-bit-charge.md`).
With the extracted OTA the hold stage's step memory grew (the hold stage
alone read 512 86 uV lower after 1023 than after 0, against 31 uV with
the schematic OTA; `doc/notes/hold-memory-extracted-ota.md`); the
`agree` bench's hold step up, +64 uV at tt, moves the model by about
-0.1 LSB there, and the whole-circuit `held` bench meets its history
row.
The raw offset is held by a code-independent charge into X of a few fC
a slot, not by OTA1's offset (`signoff/pending`); the X2 switches'
channel charge adds some 2 LSB of it.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives these figures
with the noise parts, the model's per-corner results and the layouts.

The three planted faults of `signoff/heal.toml` were caught in the same
run (the 0-bit slot that skips X by `logic_bench`, the short driver delay
by `bbm_gap`, the slow driver by the model's `dnl`), and the layout fault
of `signoff/heal_sw.toml` by its `plate_match` row.

![OUT and OUT1 against time at typical](doc/figures/convert_tt.png)

The plot is the typical `convert` run of the CI of 75d4047 (`make convert`
runs the main job at typical and makes it again in `build/`). The
code list is 0, 512, 511, 1023, 575, 575: the acceptance codes back to
back, 575 (the model's worst code, section 2.2) refreshed once to close
its window. The first conversion starts 5.35 us in: from zero the OTAs
take some 4 us to reach their operating point at ss_1v08_m20, and a
2 us lead left code 0 0.8 mV off there (`doc/notes/start-up.md`). The
benches run at reltol 3e-4: at 1e-3 each swap lost about 0.2 fC of the
fresh hold capacitor's charge to Newton's tolerance
(`doc/notes/history-regression.md`).

## 2.1 Held output

OUT holds each result from valid's rise to the next swap. The `held`
bench converts 0, 512, 1023, 512, 512, 512 on the whole circuit without
mismatch samples: 512 after a half-scale step up and after one down,
then refreshed. Its history and refresh-glitch rows are in the table
above; its other figures (CI of 3941b6b, extracted OTA) are listed below.

| figure | tt | ss_1v08_m20 | ff_1v32_105 |
|---|---|---|---|
| error at its codes (LSB) | 0.08 | 0.39 | 0.22 |
| hold ripple (LSB) | 0.05 | 0.03 | 0.19 |
| any-swap glitch (mV) | 0.64 | 2.9 | 5.0 |

The `idle` bench converts 512 after reset and a long idle, then 0 and
1023, on the whole circuit. Through the idle the phase clock stops and
the run takes a 1 us step limit, which reads the first conversion some
0.05 LSB high (`doc/notes/first-after-idle.md`). X2 has no DC path while
the sequencer is idle or in reset, so OTA2's output runs to ground, and
the first start exchanges the hold capacitors at its reference phase to
take X2 back to its level. The first 512's largest error while valid
is high, against the line of the 0 and 1023 after it, is 0.13 and 0.29
LSB after 40 ms at tt and ss_1v08_m20 and 0.12 LSB after 3 ms at
ff_1v32_105 (CI of 3941b6b, rows `first_after_idle` and
`first_after_short_idle`). Most of it is OUT's settling as valid rises:
the held value before the next swap is 0.07, 0.26 and 0.04 LSB off the
line at tt, ss_1v08_m20 and ff_1v32_105. With
the sequencer of 654e676 the same bench read 105.3 and 62.9 LSB at tt
and ss_1v08_m20 after 40 ms and 102.8 LSB at ff after 3 ms.

The `kickback` bench loads OUT as the droop monitor's comparator would:
while the hold stage (schematic, with OTA2 extracted) holds 512, a 1 V,
0.1 ns step through 100 ohm and a 2.75 um square kit MIM capacitor kicks
OUT up and, 1.5 us later, down. `heal/kickback.py` takes the charge
from the source's current, the step from OUT's value over the 100 ns
before, and the recovery as the last time OUT is outside 0.5 LSB; it
fails when OUT is not back before the next kick or valid falls. A kick
of 11.5, 12.7 and 10.5 fC steps OUT by 1.27 mV and OUT is back within
0.5 LSB after 21.7, 25.7 and 18.9 ns at tt, ss_1v08_m20 and ff_1v32_105
(CI of a9d4fa1). OUT's band limit stays outside OTA2's loop; the
datasheet states the load: up to 10 fC a kick, read at least 100 ns
after it.

Cr, the hold stage's reference capacitor, samples vcmh from the swap
until 50 ns after valid rises: frozen 150 ns after the swap it kept 0.3
LSB of a half-scale step up at ss_1v08_m20 with the chopper OTA
(`doc/notes/cr-freeze.md`). The hold stage alone (`signoff sim
signoff/heal.toml hold`, schematic OTA, fa08e82's sequencer) holds with a
history of 0.065, 0.082 and 0.013 LSB at tt, ss_1v08_m20 and
ff_1v32_105; with the extracted OTA it reads 0.177 LSB at tt (scratch
run; `doc/notes/hold-memory-extracted-ota.md`).

The `step` bench converts 0, 1023, 1023, 0, 992, 992 on the whole
circuit: 992 after a full-scale step up, against the line through the
0 before it and the refreshed 1023. The first 992's largest error while
valid is high is 0.82 LSB at ff_1v32_105 (CI of 3941b6b, row
`first_after_step`) and 0.83 LSB at ff, 1.08 V, 105 C (the same run,
row `first_after_step_crossing` of `signoff/crossings.toml`). The same
bench on the same circuit, run outside CI (`signoff sim`, one run a
corner, as `make step-corners` runs it), read 0.29 at tt, 0.27 at
ss_1v08_m20, 0.28 at ss, -20 C with bcs passives, 0.47 at ff, 105 C
with wcs passives and 0.25 at ss, 1.32 V, -20 C. At ff_1v32_105 the
first 992 holds 0.81 LSB below the line before the next swap. The hold
stage's memory of the step is some 0.06 LSB of it (-31 uV, the hold
stage alone with IN stepped to the ideal levels, scratch run); the rest
comes with the core's result. On 3b7b8bb the
bench read 1.09 LSB at ff_1v32_105 and 1.08 at ff, 1.08 V: as the
fresh capacitor enters, X2 drops by most of the step and returns only
as fast as OTA2 slews, and OTA2's crossed input switches, lying across
its inputs, conducted from Cr into X2. They are now tied across their
own on switches (`doc/notes/step-memory-crossed-switches.md`). The hold
stage alone now holds 1023 after 0 +65, +79 and -54 uV off its refresh
at tt, ss_1v08_m20 and ff_1v32_105 (`hold_step` in `agree`, CI of
3941b6b; -223 uV at ff on a9d4fa1). At ff the off X2 and Vcm switches
carry the rest; at tt and ss the memory is of the other sign and did
not move. It is listed in `signoff/pending` (`full_step_history`).

## 2.2 Worst code and the model

The fifth code of `convert`, `mismatch` and `agree` is the model's worst
over the three corners. `make worst-code` runs the `model` bench at each
corner, and `model/worst_code.py` writes `model/acceptance.py` from the
block parameters that the bench saved (run at commit fc77424, the chopper
OTA). The model's worst codes, with nominal capacitors, are listed
below; the choice stays 575.

| corner | model's worst code | its error (LSB) |
|---|---|---|
| tt | 513 | -0.04 |
| ss_1v08_m20 | 510 | +0.12 |
| ff_1v32_105 | 575 | +0.15 |

With the extracted OTA the `model` bench of CI a9d4fa1 gives 513
(-0.03 LSB), 504 (+0.11) and 575 (+0.14); `make worst-code` was not run
again, and 575 stays the worst over the corners.

The transistor superposition stays as a check of the model's choice. The
ten one-bit codes with 0 and 1023 were converted in one transient at each
corner and summed (`make worst-code-runs` on commit 402e22d's circuit, the
chopper OTA, with `benches/sweeps.toml`: schematic OTA, extracted switches
and capacitors; 18 minutes, three corners side by side).

| corner | worst code | its error (LSB) | largest \|error\| over all codes | largest DNL |
|---|---|---|---|---|
| tt | 961 | -0.37 | 0.37 | 0.28 |
| ss_1v08_m20 | 255 | -0.65 | 0.65 | 1.02 |
| ff_1v32_105 | 575 | +0.66 | 0.66 | 0.76 |

Before the chopper OTA (commit 10ed255) they were 31 (+0.37, DNL 0.42),
769 (+0.59, DNL 0.61) and 575 (+0.67, DNL 0.70). The one-bit errors of
this run are in `doc/notes/per-bit-charge.md`.

The same superposed runs with a 6.7 MHz phase clock (a scratch copy of
the bench with every time scaled by 1.5, the same circuit, not kept;
about 22 minutes of one thread a corner) give 960 (-0.43 LSB, DNL
0.49), 526 (+0.36, DNL 0.52) and 575 (+0.83, DNL 0.81). At ff bits 1
to 8 do not move with the slower clock, so the per-bit charge there is
injection, not settling; at ss the small bits' deficit shrinks by some
0.06 LSB, so part of it is settling there. A block fixture with X on
OTA1 and an empty T, each copy with its own feeds (scratch, not kept),
puts 0.060, 0.002 and 0.065 fC on a 1-bit more than on a 0-bit at tt,
ss and ff: a half to a third of what the one-bit runs fit at tt and ff,
and too small to close the agreement (it would move the model at 575
by +0.05 LSB), so the model does not carry it. The cause of the rest,
and of the MSB's own term, is still open.

The model's choice, 575, is also the superposition's worst code at ff.
With the chopper OTA (CI of fa08e82) the core's own OUT1 reads +0.36 LSB
at 575 at tt and +0.52 at ff, where 512 and 511 stay within 0.2 LSB:
the transistors' bits 0 to 5 weigh about 0.4 LSB more than the model's
and bits 6 to 8 about 0.35 less at tt. The model has no block bench for
that charge (review finding W3), and the agreement row misses at tt and
ff. The model and its block benches are described in
[doc/design.md](doc/design.md), section 7.

## 2.3 Drawn blocks

Each drawn block has its own configuration of kind analog, which checks
the kit's DRC deck, LVS and the capacitance extraction, and one row on the
block alone; all three end in SIGNOFF PASS (`signoff run` on each).

| block | row | tt | ss_1v08_m20 | ff_1v32_105 | area |
|---|---|---|---|---|---|
| `heal_caps` | C2/C1 - 1 (%), within +-0.1 | 0 | 0 | 0 | 48,010 um^2 |
| `heal_sw` | plate match (fF), <= 0.5 | 0 | 0 | 0 | 1,280 um^2 |
| `heal_ota` | least DC gain over OUT 0.25..0.85 V (dB), >= 70 | 77.8 | 80.3 | 70.6 | 19,073 um^2 |

![capacitor trio](doc/figures/heal_caps_layout.png)
![core switches](doc/figures/heal_sw_layout.png)
![OTA](doc/figures/heal_ota_layout.png)

The OTA was drawn anew for the chopper: its switches beside the input
pair, the bias lines' rppd and four 2 pF MIM capacitors, and the 5.2 pF
Miller capacitor (CI of fa08e82). The whole-circuit benches simulate all
three drawn blocks extracted (capacitance only). Magic extracts each
gate finger of the OTA as a device of its own; `layout/merge_fingers.py`
(run by `make extracted-ota`, its output under `build/` and never
committed) merges the fingers of one device into one instance of ng
fingers as the schematic writes them, 201 fingers into 37 devices, and
keeps every one of Magic's 325 wiring capacitors. Its tests
(`tests/test_merge_fingers.py`) take a case of flipped fingers and a
garbled netlist.

## 2.4 Crossings

The short benches ran at the crossings that the ranges allow (`make
crossings`, `signoff/crossings.toml`, outside CI, on 3941b6b's circuit;
heal_ota, heal_sw and heal_caps extracted, the hold stage alone in
`hold`). The whole-circuit `step` bench ran there too (CI of 3941b6b at
ff, 1.08 V, 105 C, `signoff sim` runs outside CI at the others). CI runs
that configuration's two rows: the hold OTA's margin at every crossing
(`pm_hold_ota_crossings`, at least 60 deg) and the first result after a
full-scale step at ff, 1.08 V, 105 C (`first_after_step_crossing`, at
most 1 LSB). Nothing stopped working. The history, the swap glitch and
the OTA's DC gain miss at some crossings and are listed in
`signoff/pending`.

| bench, figure | ff, 1.08 V, 105 C | ss, -20 C, bcs passives | ff, 105 C, wcs passives | ss, 1.32 V, -20 C |
|---|---|---|---|---|
| stability, pm_dac / pm_hold (deg) | 63.4 / 63.3 | 65.3 / 63.8 | 76.4 / 75.8 | 79.1 / 78.6 |
| ota, least DC gain (dB), budget 70 | 69.57 | 80.3 | 70.4 | 80.9 |
| switch, bbm gap (ns), 1 to 5 | 2.48 | 2.00 | 2.23 | 1.62 |
| inject, share residue / top event (fC) | 0.002 / 0.006 | 0.004 / 0.001 | 0.006 / 0.011 | 0.001 / 0.002 |
| leak, holder (fC) | 0.26 | 0.0002 | 0.28 | 0.0008 |
| hold, ripple / history (LSB) | 0.06 / 0.120 | 0.24 / 0.196 | 0.16 / 0.025 | 0.05 / 0.149 |
| hold, refresh / any swap glitch (mV) | 0.37 / 6.8 | 1.20 / 23.9 | 0.38 / 0.73 | 0.19 / 0.19 |
| step, first 992 after 0, whole circuit (LSB) | 0.83 | 0.28 | 0.47 | 0.25 |

On 042f29f, before OTA2's crossed input switches were tied across their
own switches, the hold stage alone read a history of 0.116, 0.198,
0.021 and 0.139 LSB at these crossings.
With 1 um X2 switches (135ed12's hold stage, the same benches, outside CI) the hold
OTA kept 53.7 deg at ss, -20 C with bcs passives and 58.5 deg at ff,
1.08 V; the hold stage alone read a history of 0.138, 0.274, 0.078 and
0.177 LSB and a ripple of up to 1.18 LSB
(`doc/notes/hold-loop-x2-switch.md`).

## 2.5 Run time

Wall time of each run in the CI run of 347386f (8 cores, every run one
ngspice thread, eight side by side, so about as many CPU-minutes), read
off the times of the files in each run's folder (from the deck's writing
to the last log line):

| bench | runs | minutes each | thread-minutes |
|---|---|---|---|
| `convert` (35.35 us, six conversions, reltol 3e-4) | 12 | 9.3 to 10.2 | 117 |
| `held` (35.35 us, six conversions) | 3 | 9.7 to 10.0 | 30 |
| `idle` (an idle of 3 or 40 ms, then four conversions) | 3 | 6.1 to 8.4 | 23 |
| `mismatch` (three copies side by side in one deck) | 1 | 22.4 | 22 |
| `model` (block benches and the charge model) | 15 | 2.1 to 3.1 | 40 |
| `agree` (block benches, hold step, whole circuit) | 3 | 7.4 to 8.7 | 24 |
| `flow` (the sequencer through OpenROAD and the kit's DRC) | 1 | 5.3 | 5 |
| `stability` (both chopper states) | 3 | 0.9 to 1.3 | 3 |
| `inject`, `switch`, `kickback`, `leak` | 12 | under 1 | 5 |

The whole `.ci/run` of 90d99f7 took 66.0 minutes and 403 CPU-minutes
(8 cores, nothing else running). Its configurations ran side by side:
the rows of `signoff/heal.toml` 49.3 minutes and its faults check 16.4
minutes, `signoff/crossings.toml` 14.9 minutes beside them (four
`stability` runs and one `step` run). The `step` bench adds a
whole-circuit run to each of the two. A `convert` run took 10 to 15
minutes there. A `held` run at tt took 14.7 minutes on the circuit of
3b7b8bb and on that of 3941b6b, side by side on the same machine the
same day (scratch runs), so the change of 3941b6b did not slow the runs;
the machine ran them slower than in the CI of 347386f (9.7 to 10.0
minutes), for reasons not looked into. On 2 cores the run would take some 200
minutes (not run on 2 cores), over CI's 120-minute limit (`ci_time` in
`signoff/pending`).
The whole `.ci/run` of a9d4fa1 took 45.5 minutes and 252 CPU-minutes:
`signoff/crossings.toml` 1.3 minutes (four `stability` runs), the rows
of `signoff/heal.toml` 32.8 minutes, its faults check 10.6 minutes; on
2 cores that would be some 130 minutes (not run on 2 cores). The per-bench
times above were not read again for it.
The whole `.ci/run` of 347386f took 51.0 minutes and 298 CPU-minutes
(user time): `make all` and `make test` under a minute, the rows of
`signoff/heal.toml` 36.1 minutes, its faults check 13.9 minutes (the
slow-driver fault's `model` runs), the three drawn blocks'
configurations about a minute. The run of 1c406e7, the same benches,
took 63.6 minutes and 377 CPU-minutes, every bench some 11 to 29 %
slower (a `convert` run 11.4 to 14.0 minutes; why was not looked into),
and that of c871b27, one `idle` run more, 62.6 minutes and 380
CPU-minutes. On 2 cores the run would take some 150 minutes (190 by the
run of 1c406e7), over CI's 120-minute limit (not run on 2 cores), and
one `convert` run is over the plan's 6 CPU-minutes; both are listed in
`signoff/pending` (`ci_time`, `runtime`). The run of 75d4047, without
`idle`, took 50.8 minutes and 264 CPU-minutes, that of 64531a8 41.3
minutes and 230 CPU-minutes.
With the extracted OTA a `convert` run took 9.6 to 10.8 minutes in the
CI of 75d4047 against 13.6 to 14.6 with the schematic OTA in the CI of
fa08e82 (why was not looked into). The earlier runs: fa08e82 84.9
minutes (450 CPU-minutes), 402e22d 47.1 minutes (253), 8d3e3f3 47.6
minutes (298) with ten conversions in `convert` and the earlier OTA; the
six-device driver cut the time a simulated microsecond from 29 s to
7.8 s on the schematic.

## 2.6 Release

`signoff run signoff/heal.toml --release` ran to its end on commit
75d4047's circuit, from the project's root beside `../shared` (8 cores,
42.4 minutes, 238 CPU-minutes): SIGNOFF FAIL, exit 1. The lock check
passed (none of the four locked files missing or changed); 26 of the 29
rows passed with the same figures as CI 75d4047, and noise,
model_agreement and raw_offset_bound failed, which a release does not
excuse by `signoff/pending`; the faults check caught 3 of 3. It cannot
pass while `signoff/pending` holds rows: twelve stand there now. It was
not run again on the later circuits.

## 2.7 Design review

The findings of the plan's reviews, of the first circuit's review (V1 to
V10) and of the drawn core's review (W1 to W8, with W9 to W11 found
later), their fixes and the runs
that show them are in
[doc/design_review.rst](doc/design_review.rst). Design failures met on the
way are in [doc/notes/](doc/notes/).

## 3. Set-up

The project needs the machine's EDA tools (ngspice 45 with its Icarus
bridge, Icarus Verilog, Yosys, KLayout's Python module as `$PYTHON_EXE`,
OpenROAD with the flow scripts in `$FLOW_HOME`, the IHP SG13G2 kit under
`$PDK_ROOT`) and the `signoff` command, which is
the project's sign-off: only a last line of SIGNOFF PASS is signed off.
The two commands below install the Python packages they use (numpy,
pytest, matplotlib).

The main job, the acceptance codes back to back at typical, with its table
and a plot of OUT against time (`build/convert_tt.png`):

    make convert

The tests (measurements, superposition, sequencer in Icarus, synthesis
check):

    make test

`make signoff` runs the whole sign-off, `make worst-code` the model at
the three corners and the fifth code from it, `make worst-code-runs` the
superposed transistor runs, `make crossings` the short benches at the
crossings of the ranges, `make step-corners` the whole-circuit `step`
bench at every corner and crossing, `make flow` the sequencer's OpenROAD
flow; `.ci/run` installs what it needs, builds the layouts, runs `make
test` and `signoff run` on every configuration in `signoff/`, side by
side.
