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
                   ^ 23 enables, one break-before-make driver each (heal_drv)
                 heal_seq (SystemVerilog, 10 MHz phase clock, code[9:0])
```

| block | file | what it is | view in the whole-circuit runs |
|---|---|---|---|
| `heal_ota` | `cells/heal_ota.spice`, `layout/heal_ota.py` | folded-cascode first stage, PMOS input pair, chopper switches, Miller second stage; OTA1 and OTA2 | schematic (the drawn view predates the chopper) |
| `heal_sw` | `cells/heal_sw.spice`, `layout/heal_sw.py` | the core's switches: NMOS on the top plates, transmission gates on the bottom plates | extracted |
| `heal_caps` | `cells/heal_caps.spice`, `layout/heal_caps.py` | C1, C2, C3 from sixteen 750 fF cap_cmim units, common centroid | extracted |
| `heal_drv` | `cells/heal_drv.spice` | break-before-make switch driver, three inverters | schematic |
| `heal_th` | `cells/heal_th.spice` | ping-pong flip-around track-and-hold around OTA2, with its own Vcm feed held on Cr | schematic |
| `heal_dac` | `cells/heal_dac.spice` | analog top | schematic |
| `heal_seq` | `rtl/heal_seq.sv` | conversion sequencer | RTL in Icarus |

## 2. Results

The limits are the specification's; the project rows are the plan's
budgets or, for the glitch, the best value reached. Figures come from
ngspice 45 with the kit's PSP models, on the whole circuit with the drawn
switches and capacitors extracted (capacitance only) and the OTAs, drivers
and hold stage as schematics. Model figures come from the `model` bench,
whose block parameters are simulated at the same corner. Unless a row
says otherwise they come from one whole `.ci/run` on a fresh clone of
commit 8d3e3f3 with an empty HOME (8 cores, 47.6 minutes, 298
CPU-minutes; at that rate about 150 minutes on 2 cores, over CI's
120-minute limit, which is listed in `signoff/pending` as `ci_time`).
That run ended
SIGNOFF OPEN on `signoff/heal.toml`, with the faults check passing, and
SIGNOFF PASS on the three drawn blocks' configurations.

| row | figure | tt | ss_1v08_m20 | ff_1v32_105 | limit | status |
|---|---|---|---|---|---|---|
| function_tt, function_corners | `convert.err_max_lsb` (LSB) | 0.29 | 0.42 | 0.50 | <= 1.0 | met |
| error_mismatch | `convert.err_max_lsb`, 3 fixed seeds (LSB) | 0.29-0.33 | 0.42-0.47 | 0.49-0.58 | <= 1.0 | met |
| conversion_time | `convert.t_conv_us` (us), through a refresh | 4.68 | 4.69 | 4.68 | <= 5.0 | met |
| power | `convert.power_mw` (mW), 200 kS/s | 0.82 | - | - | <= 1.2 | met |
| raw_offset | `convert.raw_offset_lsb` (LSB) | -37.7 | -16.1 | -70.2 | reported | |
| raw_gain_error | `convert.raw_gain_lsb` (LSB) | -0.68 | -2.33 | -1.39 | reported | |
| cap_mismatch_insensitivity | `mismatch.delta_worst_lsb` (LSB) | 0.0035 | - | - | <= 0.25 | met |
| pm_dac_ota | `stability.pm_dac_deg` (deg) | 74.1 | 81.6 | 67.6 | >= 60 | met, six configurations with `heal_sw` and `heal_th` themselves |
| pm_hold_ota | `stability.pm_hold_deg` (deg) | 74.5 | 77.9 | 67.0 | >= 60 | met |
| inl | `model.inl_lsb`, 3 seeds x 20 capacitor draws (LSB) | 0.05-0.24 | 0.09-0.24 | 0.19-0.25 | <= 1.0 | met, model |
| dnl | `model.dnl_lsb`, the same (LSB) | 0.07-0.32 | 0.07-0.31 | 0.15-0.47 | <= 0.5 | met, model |
| noise | `model.noise_uvrms` at 105 C (uVrms), an estimate | 541 | 499 | 574 | <= 240 | missed (pending) |
| sfdr | `model.sfdr_db` (dB) | 82.1 | 82.1 | 82.0 | >= 70, stretch | met, model |
| model_agreement | `agree.delta_lsb` at code 575 (LSB) | 0.28 | 0.18 | 0.29 | <= 0.3 | met, with the hold-step term (`benches/hold_step.sp`) |
| logic_bench, logic_reset | `logic.failures`, `logic.unknown_outputs` | 0, 0 | - | - | 0 | met, Icarus |
| flow_violations, setup_slack, hold_slack | `flow.violations`, `flow.setup_slack_ns`, `flow.hold_slack_ns` | 0, 28.2, 0.10 | - | - | 0, >= 0, >= 0 | met, OpenROAD, 5 % derate |
| hold_ripple (project) | `convert.hold_ripple_lsb` (LSB) | 0.09 | 0.12 | 0.13 | <= 0.5 | met |
| history (project) | `convert.history_lsb` (LSB) | 0.010 | 0.017 | 0.022 | <= 0.1 | met; missed at tt from f4b68c7 until 05488e6 |
| swap_glitch (project) | `convert.swap_glitch_mv` (mV), any swap | 4.2 | 9.8 | 10.9 | <= 30 | met |
| refresh_glitch (project) | `convert.refresh_glitch_mv` (mV) | 0.90 | 0.98 | 1.50 | <= 15 | met; aim 1 mV |
| share_residue (project) | `inject.tv_left_fc` (fC) | 0.002 | 0.002 | 0.009 | <= 0.02 | met |
| top_event_difference (project) | `inject.top_event_diff_fc` (fC) | 0.005 | 0.001 | 0.013 | <= 0.03 | met |
| holder_leak (project) | `leak.holder_leak_fc` (fC) | 0.0038 | 0.0002 | 0.3140 | <= 0.3 | missed at ff (pending) |
| bbm_gap (project) | `switch.bbm_gap_ns` (ns) | 1.86 | 2.13 | 2.10 | 1 to 5 | met |

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives these figures
with the noise parts, the model's per-corner results and the layouts.

The three planted faults of `signoff/heal.toml` were caught in the same
run (the 0-bit slot that skips X by `logic_bench`, the short driver delay
by `bbm_gap`, the slow driver by the model's `dnl`, 1.09 LSB at ss), and
the layout fault of `signoff/heal_sw.toml` by its `plate_match` row.

The glitch areas are 86, 167 and 183 mV ns at tt, ss and ff over all
swaps, and 9, 11 and 18 mV ns at a refresh. Since f4b68c7 OUT leaves the
hold stage through 1.4 kohm into 3 pF, a band limit against OTA2's noise,
which also smooths the swap: the refresh glitch fell from 11 to 13 mV to
about 1 mV, and the steps now take a few ns longer to arrive.

![OUT and OUT1 against time at typical](doc/figures/convert_tt.png)

The plot is the typical `convert` run of that CI run; `make convert`
runs the main job at typical and makes it again in `build/`. The code
list is 0, 0, 512, 512, 1023, 1023, 512, 511, 575, 575: every code but
511 is refreshed once, 512 follows both 0 and 1023, 511 follows 512, and
575 is the model's worst code of section 2.2. The benches run at reltol
3e-4: at 1e-3 each swap lost about 0.2 fC of the fresh hold capacitor's
charge to Newton's tolerance, which read as 0.11 LSB of history at tt
(`doc/notes/history-regression.md`).

## 2.1 Held output

OUT holds each result from valid's rise to the next swap. The held
output's own figures, with the hold stage alone driven at the same code
levels (`signoff sim signoff/heal.toml hold` at each corner on the hold
stage as committed in 448e191, schematic): error 0.02 LSB, ripple 0.13 to 0.19 LSB, history 0.02
to 0.03 LSB at the three corners (before the OUT band limit of
f4b68c7; not run again since). In the whole circuit the ripple was 0.25
to 0.43 LSB before that band limit, mostly a spike of about 0.1 mV for
1 ns at valid's rise, and is 0.09 to 0.13 LSB with it. The design
of the hold stage is in [doc/design.md](doc/design.md), section 6.

The hold stage alone at reltol 1e-4 (scratch runs of `benches/hold.sp`
with 0, 1023 and 512 stepped in turn, commit 05488e6's sequencer, this
session) holds 1023 after 512, a half-scale step up, within 7 uV of its
refresh at tt, ss_1v08_m20 and ff_1v32_105, and 0 after 1023, a
full-scale step down, within 17 uV. A full-scale step up at ff_1v32_105 leaves
the held 1023 208 uV (0.43 LSB) below its refresh: X2 and the fresh top
dip to -0.11 V and the off top switches conduct. It is listed in
`signoff/pending` (`full_step_history`); `agree` takes it into the
model through `benches/hold_step.sp`.

## 2.2 Worst code and the model

The fifth code of `convert`, `mismatch` and `agree` is the model's worst
over the three corners. `make worst-code` runs the `model` bench at each
corner, and `model/worst_code.py` writes `model/acceptance.py` from the
block parameters that the bench saved (run at commit 05488e6, with the
OTA of f4b68c7). The model's worst codes, with nominal capacitors, are
listed below; 575 replaced 543, which the same command gave with the OTA
before f4b68c7.

| corner | model's worst code | its error (LSB) |
|---|---|---|
| tt | 767 | +0.03 |
| ss_1v08_m20 | 510 | +0.10 |
| ff_1v32_105 | 575 | +0.17 |

The transistor superposition stays as a check of the model's choice. The
ten one-bit codes with 0 and 1023 were converted in one transient at each
corner and summed (`make worst-code-runs`, runs of commit 10ed255 with
`benches/sweeps.toml`, schematic OTA, extracted switches and capacitors).

| corner | worst code | its error (LSB) | largest \|error\| over all codes | largest DNL |
|---|---|---|---|---|
| tt | 31 | +0.37 | 0.37 | 0.42 |
| ss_1v08_m20 | 769 | +0.59 | 0.59 | 0.61 |
| ff_1v32_105 | 575 | +0.67 | 0.67 | 0.70 |

The model's choice, 575, is also the superposition's worst code at ff.
The transistors show a charge of about 0.2 LSB for every 1-bit at tt
that no block term of the model gives, so at tt and ss the model finds
its errors smaller and elsewhere (`doc/notes/model-bit-event.md`). The
agreement at 575 is met at all three corners since the model takes the
hold stage's memory of the `agree` sequence's full-scale step
(`benches/hold_step.sp`), but with little margin. The aim of every code
within 0.5 LSB on the transistors is not reached at ss and ff. At ss the
MSB weighs 0.41 LSB too much; at ff the lower bits are heavy and bits 7
and 8 light. Both are listed in `signoff/pending`. The model and its
block benches are described in [doc/design.md](doc/design.md), section 7.

## 2.3 Drawn blocks

Each drawn block has its own configuration of kind analog, which checks
the kit's DRC deck, LVS and the capacitance extraction, and one row on the
block alone; all three end in SIGNOFF PASS (`signoff run` on each).

| block | row | tt | ss_1v08_m20 | ff_1v32_105 | area |
|---|---|---|---|---|---|
| `heal_caps` | C2/C1 - 1 (%), within +-0.1 | 0 | 0 | 0 | 48,010 um^2 |
| `heal_sw` | plate match (fF), <= 0.5 | 0 | 0 | 0 | 1,280 um^2 |
| `heal_ota` | least DC gain over OUT 0.25..0.85 V (dB), >= 70 | 78.4 | 80.3 | 70.7 | 8,056 um^2 |

![capacitor trio](doc/figures/heal_caps_layout.png)
![core switches](doc/figures/heal_sw_layout.png)
![OTA](doc/figures/heal_ota_layout.png)

The whole-circuit benches simulate the extracted switches and capacitors.
They still simulate the OTA's schematic: Magic extracts every gate finger
as a device, 120 for one OTA against 19 instances, and the kit's models
hold only up to 10 um a finger, so the extracted OTA would nearly double
every whole-circuit run (`signoff/pending`).

## 2.4 Crossings

The short benches ran once at the crossings that the ranges allow
(`make crossings`, `benches/crossings.toml`, outside CI; commit 6474e81's
circuit with the switch layout of that time, before its dummy gate pad
moved in d92d679). Nothing stopped working. Two figures miss a budget
there and are listed in `signoff/pending`.

| bench, figure | ff, 1.08 V, 105 C | ss, -20 C, bcs passives | ff, 105 C, wcs passives | ss, 1.32 V, -20 C |
|---|---|---|---|---|
| stability, pm_dac / pm_hold (deg) | 71.4 / 73.5 | 75.0 / 72.7 | 76.9 / 83.7 | 68.8 / 80.8 |
| ota, least DC gain (dB), budget 70 | 70.5 | 80.4 | 69.98 | 81.4 |
| switch, bbm gap (ns), 1 to 5 | 2.48 | 2.00 | 2.23 | 1.62 |
| inject, share residue / top event (fC) | 0.004 / 0.008 | 0.002 / 0.001 | 0.009 / 0.013 | 0.001 / 0.005 |
| leak, holder (fC) | 0.29 | 0.0002 | 0.31 | 0.0008 |
| hold, ripple / history (LSB) | 0.16 / 0.026 | 0.10 / 0.003 | 0.20 / 0.015 | 0.15 / 0.005 |
| hold, refresh / any swap glitch (mV) | 9.2 / 9.2 | 9.2 / 43.2 | 12.7 / 12.7 | 11.6 / 11.6 |

The hold ripple at ff, 1.08 V first read 2.6 LSB: the swap's first edge
fell 0.07 ns before valid's measured fall. The held-output window now
ends 1 ns before valid falls, since both come from the same clock edge.

## 2.5 Run time

One `convert` run (50 us, ten conversions, reltol 3e-4) took 12.2 to
16.3 minutes of one ngspice thread in the CI run of 8d3e3f3, twelve runs
side by side on 8 cores, against the plan's 6 CPU-minutes. Before
05488e6 (55 us, eleven conversions, reltol 1e-3) a run took 9.6 to 10.7
CPU-minutes; reltol 3e-4 costs 1.3 times as much on its own (scratch runs
of 40 us at tt, two side by side), and the conversion dropped from the
list pays back about a tenth. The 25.5 us run of the first circuit took
12.6; the six-device driver cut the time a simulated microsecond from
29 s to 7.8 s on the schematic, and the extracted switches' 82 finger
devices added about 40 %. The whole `.ci/run` of b3e2f64 took 31.0
minutes on 8 cores (178 CPU-minutes); that of 8d3e3f3 took 47.6
minutes (298 CPU-minutes).

## 2.6 Release

`signoff run signoff/heal.toml --release` was started on commit bae1130
and stopped by hand after 60 seconds, with only the lock check done, for
lack of time in that session. It has not been run to its end since: the
session of 8d3e3f3 spent its time on CI. It cannot pass while
`signoff/pending` holds rows: eleven stand there now.

## 2.7 Design review

The findings of the plan's reviews and of the first circuit's review
(V1 to V10), their fixes and the runs that show them are in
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
superposed transistor runs, `make flow` the sequencer's OpenROAD flow; `.ci/run` installs what it needs, builds the
layouts, runs `make test` and `signoff run` on every configuration in
`signoff/`.
