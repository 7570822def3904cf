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
with C2, and the track-and-hold takes the result. The circuit is described
in [doc/design.md](doc/design.md).

## 1. Block diagram

```
 Vr ---+--S--+                +--- C3 (6 pF) ---+
Vcm ---+--S--+  C1, C2 (3 pF)  |                 |
             +-- top plates ---X--[- OTA1]--+-- OUT1 --S--+  ping-pong hold  +-- OUT
              share, transfer  Vcm-[+     ]  |            +--[ OTA2 ]--------+
                 heal_sw                    heal_caps         heal_th
                   ^ 22 enables, break-before-make drivers (heal_drv)
                 heal_seq (SystemVerilog, 10 MHz phase clock, code[9:0])
```

| block | file | what it is |
|---|---|---|
| `heal_ota` | `cells/heal_ota.spice` | folded-cascode first stage, PMOS input pair, Miller second stage; OTA1 and OTA2 |
| `heal_sw` | `cells/heal_sw.spice` | the core's 14 switches: NMOS on the top plates, transmission gates on the bottom plates |
| `heal_drv` | `cells/heal_drv.spice` | break-before-make switch driver |
| `heal_caps` | `cells/heal_caps.spice` | C1, C2, C3 from sixteen 750 fF cap_cmim units |
| `heal_th` | `cells/heal_th.spice` | ping-pong flip-around track-and-hold around OTA2 |
| `heal_dac` | `cells/heal_dac.spice` | analog top |
| `heal_seq` | `rtl/heal_seq.sv` | conversion sequencer |

## 2. Results

Every figure below comes from the schematic (hand-written SPICE with
junction areas and estimated wire loads; no layout exists yet), simulated
with ngspice 45 and the kit's PSP models. The transistor rows come from one
whole `.ci/run` on a fresh clone of commit 20e5ebb (the CI run, which
includes the two `inject` rows); the `switch` figures come from `signoff
sim` on the same cells. The earlier CI run of df1d5e0 gave the same
transistor figures to the last digit. The limits are the specification's.

| row | figure | tt | ss_1v08_m20 | ff_1v32_105 | limit | status |
|---|---|---|---|---|---|---|
| function_tt, function_corners | `convert.err_max_lsb` (LSB) | 0.31 | 0.31 | 0.62 | <= 1.0 | met, schematic |
| error_mismatch | `convert.err_max_lsb`, 3 fixed seeds (LSB) | 0.29-0.36 | 0.25-0.28 | 0.61-0.74 | <= 1.0 | met, schematic |
| conversion_time | `convert.t_conv_us` (us) | 4.82 | 4.82 | 4.81 | <= 5.0 | met, schematic |
| power | `convert.power_mw` (mW), 200 kS/s | 0.82 | - | - | <= 1.2 | met, schematic |
| raw_offset | `convert.raw_offset_lsb` (LSB) | -52 | -30 | -82 | reported | schematic |
| raw_gain_error | `convert.raw_gain_lsb` (LSB) | -0.78 | -0.54 | -2.9 | reported | schematic |
| cap_mismatch_insensitivity | `mismatch.delta_worst_lsb` (LSB) | 0.003 | - | - | <= 0.25 | met, schematic |
| pm_dac_ota | `stability.pm_dac_deg` (deg) | 73.7 | 78.6 | 67.6 | >= 60 | met, schematic with transistor switch stand-ins |
| pm_hold_ota | `stability.pm_hold_deg` (deg) | 87.5 | 91.1 | 79.9 | >= 60 | met, same |
| logic_bench, logic_reset | `logic.failures`, `logic.unknown_outputs` | 0, 0 | - | - | 0 | met, Icarus |
| share_residue (project row) | `inject.tv_left_fc` (fC) | 0.0008 | 0.0098 | 0.0102 | <= 0.02 | met, schematic |
| top_event_difference (project row) | `inject.top_event_diff_fc` (fC) | 0.0003 | 0.0093 | 0.0100 | <= 0.03 | met, schematic |
| inl, dnl, noise, sfdr, model_agreement | model | - | - | - | | not built (pending) |
| flow_violations, setup_slack, hold_slack | OpenROAD flow | - | - | - | | not built (pending) |

![OUT and OUT1 against time, five codes at typical](doc/figures/convert_tt.png)

The plot shows the typical `convert` run of the CI run above (schematic);
`make convert` makes it again in `build/`. The acceptance codes are 0, 512,
511, 1023 and 896. Code 896 is the worst
code of the charge model at the plan's budgets (`make worst-code`), a
provisional choice until the model takes measured block figures. At
ff_1v32_105 the step from 511 to 512 is wrong by 1.08 LSB (errors -0.62
and +0.46 LSB), which the DNL row of the model will have to answer.

Further figures of the same runs, with no row of their own:

| figure | tt | ss_1v08_m20 | ff_1v32_105 | source |
|---|---|---|---|---|
| largest OUT excursion beyond old and new value at a swap (mV) | 17.8 | 13.5 | 23.8 | `convert` |
| share loop tau (ns) | 1.12 | 2.32 | 0.87 | `switch` |
| transfer tau, t?x + b?v with 3 pF (ns) | 0.59 | 1.17 | 0.47 | `switch` |
| O2 switch tau at 0.54 V (ns) | 0.14 | 1.58 | 0.06 | `switch` |
| reset tau (ns) | 1.95 | 4.08 | 1.50 | `switch` |
| break-before-make gap (ns) | 1.55 | 2.10 | 1.47 | `switch` |

## 2.1 Run time

The slowest whole-circuit transient, `convert` at ss_1v08_m20 with one
mismatch sample, took 758 s (12.6 minutes) on one ngspice thread in the CI
run of df1d5e0, against the plan's budget of 8 CPU-minutes; the typical
run took 732 s. Eight runs shared the eight cores. Each run takes about
65,000 time points, and each point evaluates about 420 PSP devices, of
which 350 sit in the 22 switch drivers, so the drivers dominate; a driver
with fewer devices is the next step. The two-DAC `mismatch` run took 25
minutes and is the last to finish. The whole CI run (`.ci/run` on a fresh
clone, empty HOME, 8 cores) took 2181 s (36 minutes) for commit 20e5ebb
and 2488 s (41 minutes) for 6cad090, over its 30-minute aim. Both are
listed as `runtime` in `signoff/pending`.

## 2.2 Design review

The findings of the plan's reviews, their fixes and the runs that show
them are in [doc/design_review.rst](doc/design_review.rst). Design failures
met on the way are in [doc/notes/](doc/notes/).

## 3. Set-up

The project needs the machine's EDA tools (ngspice 45 with its Icarus
bridge, Icarus Verilog, Yosys, the IHP SG13G2 kit under `$PDK_ROOT`) and
the `signoff` command, which is the project's sign-off: only a last line
of SIGNOFF PASS is signed off. Python packages: numpy, pytest, matplotlib.

The main job, five codes back to back at typical, with its table and a
plot of OUT against time (`build/convert_tt.png`):

    make convert

The tests (model, measurements, sequencer in Icarus, synthesis check):

    make test

`make signoff` runs the whole sign-off; `.ci/run` installs what it needs,
runs `make test` and `signoff run` on every configuration in `signoff/`.
