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
in [docs/design.md](docs/design.md).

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

RESULTS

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
