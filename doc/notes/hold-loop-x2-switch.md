# The hold loop's margin with slow transistors and fast passives

**Seen.** At the crossing of slow transistors, 1.08 V and -20 C with bcs
resistors and capacitors (`ss_1v08_m20_bcs` in `signoff/crossings.toml`),
OTA2's loop kept 56.0 deg in hold and 53.7 deg in the swap's first half,
against 60. At ff_1v08_105 the swap's first half kept 58.5 deg. Both from
the `stability` deck with the extracted OTA (scratch runs on 10f3318).
The three corners of `signoff/heal.toml` kept 62.1 deg or more, and the
crossings had last been run on an earlier circuit (6474e81).

**Cause.** The loop's phase falls off slowly from 1 MHz up (-98 deg at
3 MHz, -114 at 10 MHz, -127 at 20 MHz at ss_1v08_m20_bcs), as from a pole
in the loop besides OTA2's own. It is the X2 switch: the
capacitor in feedback reaches X2 through a 1 um NMOS, and X2 carries
OTA2's input pair. At 1.08 V and -20 C with slow devices that switch is
at its most resistive, while the fast MIM Miller capacitor and low-ohm
rppd put the crossover at its highest (17.7 MHz).

**First attempt.** A capacitor from X2 to ground, to lower the loop's
feedback factor and so its crossover (Cr grown by the same, so that both
inputs still droop alike). 0.5 to 2 pF moved the crossover from 17.7 to
12.4 MHz and the margin down, from 53.7 to 50.0 deg in the swap: the
added capacitance lowers the switch's pole further. Left out.

**Fix.** The X2 switches at 4 um (and Cr's always-on device with them,
so that both inputs still droop alike): 66.3 deg in hold and 63.7 in the
swap at ss_1v08_m20_bcs, 63.2 at ff_1v08_105 (`signoff run
signoff/crossings.toml`). 2 um gave 60.4 and 3 um 62.6 in the swap at
ss_1v08_m20_bcs; 8 um 65.2. The X2 switch's channel charge at a swap is
the same every time (X2 sits at Cr's level), so it moves OUT by a fixed
amount: the hold stage alone at ff_1v32_105 reads a raw offset of -5.2
LSB against -2.8 (3 um: -4.4), and the whole circuit -41.2 LSB at tt
against -39.4 (scratch runs). The swap glitch and the history fell with
the faster loop (hold stage alone at ff: 5.2 against 6.4 mV, 0.066
against 0.120 LSB); the refresh glitch rose from 0.21 to 0.47 mV there.

**What moved.** The rows that moved between the CI of 1c406e7 (1 um X2
switches) and that of a9d4fa1 (4 um), at tt, ss_1v08_m20 and
ff_1v32_105:

| figure | 1 um (CI 1c406e7) | 4 um (CI a9d4fa1) |
|---|---|---|
| pm_hold_ota (deg) | 66.9, 65.5, 62.1 | 71.5, 75.8, 65.2 |
| function (LSB) | 0.26, 0.39, 0.47 | 0.27, 0.40, 0.51 |
| error_mismatch, worst of three seeds (LSB) | 0.28, 0.41, 0.51 | 0.31, 0.41, 0.58 |
| raw offset (LSB) | -39.4, -17.5, -75.9 | -41.2, -18.8, -78.3 |
| hold ripple (LSB) | 0.05, 0.18, 0.18 | 0.05, 0.03, 0.19 |
| history (LSB) | 0.053, 0.044, 0.001 | 0.031, 0.048, 0.051 |
| swap glitch (mV) | 0.80, 13.5, 6.2 | 0.65, 7.0, 5.0 |
| refresh glitch (mV) | 0.11, 0.37, 0.31 | 0.25, 0.79, 0.48 |
| first after idle (LSB; 40, 40, 3 ms) | 0.14, 0.30, 0.19 | 0.13, 0.29, 0.29 |
| noise, model (uVrms) | 239.6, 220.6, 258.1 | 238.6, 218.8, 257.3 |
| model agreement (LSB) | 0.45, 0.25, 0.42 | 0.47, 0.21, 0.41 |
| full-scale step up, held 1023 off its refresh (uV) | +77, +78, -121 | +64, +80, -223 |

The full-scale step's memory at ff grows with the X2 switch's width: X2
dips below ground as the fresh capacitor enters, and the off X2 switch
conducts. The `hold_step` deck of that run with X2 switches of 1, 2, 3
and 4 um read -121, -163, -194 and -223 uV (scratch runs). It stays in
`signoff/pending` (`full_step_history`).
