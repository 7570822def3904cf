# ---------------------------------------------------------------------------
# make_codes.py : code and start sources of the conversion benches
# ---------------------------------------------------------------------------
"""Writes the phase clock, code and start sources of the conversion benches
(codes_*.inc) and the hold-stage benches' IN levels (hold_input.inc,
hold_step_input.inc).

The sequencer converts the loaded code again every 50 phases, so a code
repeated in a list is a refresh and needs no start pulse.  A new code is
set 100 ns before its start pulse, halfway through the conversion before
it, and the buffer takes it at the next reference phase.

    python3 -m benches.make_codes
"""

import pathlib
import sys

from model.acceptance import ACCEPTANCE_WORST

ROOT = pathlib.Path(__file__).resolve().parents[1]
BITS = 10
# The runs start from zero (uic). From zero the OTA's supply current
# reaches 1 % of its final value 4 us in and 0.04 % 5 us in at
# ss_1v08_m20 (doc/notes/start-up.md); the first start comes after 5 us.
LEAD = 5.0e-6
FIRST = LEAD + 0.35e-6      # first conversion's reference phase
PERIOD = 5e-6               # 50 phases at 10 MHz
EDGE = 1e-9

# The acceptance codes back to back; the worst code's refresh closes its
# window.
CONVERT = (0, 512, 511, 1023, ACCEPTANCE_WORST, ACCEPTANCE_WORST)
MISMATCH = CONVERT
# The held output's history and refresh: 512 follows 0 and later 1023,
# then is refreshed; the last conversion closes the refresh's window.
HELD = (0, 512, 1023, 512, 512, 512)
# Endpoints and one-bit codes, each after another code; the repeated 512
# only closes the window of the one before it.
SUPERPOSE = (0, 1023, 1, 2, 4, 8, 16, 32, 64, 128, 256, 512, 512)
# The model's agreement: endpoints and the worst code, whose refresh closes
# its window.
AGREE = (0, 1023, ACCEPTANCE_WORST, ACCEPTANCE_WORST)
# The hold stage's memory of the agreement's two steps: 1023 after 0 and
# the worst code after 1023, each against its refresh; the last
# conversion only closes the window of the one before it.
HOLD_STEP = (0, 0, 1023, 1023, ACCEPTANCE_WORST, ACCEPTANCE_WORST, ACCEPTANCE_WORST)
# The first result after a full-scale step up: 0, then 1023 and its
# refresh for the line, then 992 after 0; the last 992 closes the window
# of the first.
STEP = (0, 1023, 1023, 0, 992, 992)
# OUT's recovery from a comparator-like kick: mid-scale, held from 10.25 us
# until the refresh's swap at 15.05 us.
KICK = (512, 512)
# The first conversion after reset and a long idle, then the endpoints
# for the line it is judged against; the last one closes 1023's window.
# Every time after the reset is later by the deck's parameter `idle`.
IDLE = (512, 0, 1023, 512)
IDLE_AFTER = "idle"
# In the idle bench the clock runs through the reset's release, stops, and
# runs again 1.1 us before the first start: the sequencer holds its idle
# word without a clock edge, and the quiet circuit takes long time steps.
CLOCK_FIRST = 10            # periods from 50 ns
CLOCK_AGAIN = 4.05e-6       # plus idle


def _ns(seconds, after=""):
    """A time in ns, or an expression `after` + that time."""
    text = f"{seconds * 1e9:.0f}n"
    return f"{{{after}+{text}}}" if after else text


def _pwl(points, after=""):
    """points: [(time, level)] with level 0 or 1; a step takes EDGE."""
    words = ["0", "0" if not points or points[0][0] > 0 or not points[0][1] else "{vdd}"]
    level = 0 if words[1] == "0" else 1
    for time, new in points:
        if new == level or time == 0:
            continue
        words += [_ns(time, after), "0" if not level else "{vdd}",
                  _ns(time + EDGE, after), "{vdd}" if new else "0"]
        level = new
    return " ".join(words)


def clock(after=""):
    """Phase clock, rising edges at 50 ns + n * 100 ns, through 100 ohm."""
    if not after:
        return ["vclk   clk_s   0  pulse(0 {vdd} 50n 1n 1n 49n 100n)",
                "rclk   clk_s   clk_a 100"]
    return [f"vclkr  clk_r   0  pulse(0 {{vdd}} 50n 1n 1n 49n 100n {CLOCK_FIRST})",
            f"vclk   clk_s   clk_r  pulse(0 {{vdd}} {_ns(CLOCK_AGAIN + 50e-9, after)} 1n 1n 49n 100n)",
            "rclk   clk_s   clk_a 100"]


def sources(codes, after=""):
    """Start and code sources that convert `codes` back to back."""
    starts = [(LEAD + 0.20e-6, LEAD + 0.30e-6)]
    changes = [(0.0, codes[0])]
    for index in range(1, len(codes)):
        if codes[index] != codes[index - 1]:
            load = FIRST + (index - 1) * PERIOD + 2.45e-6
            starts.append((load, load + 0.1e-6))
            changes.append((load - 0.1e-6, codes[index]))

    start_points = []
    for rise, fall in starts:
        start_points += [(rise, 1), (fall, 0)]
    lines = [f"vstart start_s 0  pwl({_pwl(start_points, after)})",
             "rstart start_s start_a 100"]
    for bit in range(BITS):
        points = [(time, (code >> bit) & 1) for time, code in changes]
        lines.append(f"vcode{bit} code{bit} 0 pwl({_pwl(points, after)})")
    for bit in range(BITS):
        lines.append(f"rcode{bit} code{bit} code{bit}_a 100")
    return lines


def write(name, codes, after=""):
    swap = FIRST + (len(codes) - 1) * PERIOD + 4.7e-6
    later = f"{after} + " if after else ""
    text = [f"* {name} : generated by benches/make_codes.py, do not edit",
            f"* codes {', '.join(str(code) for code in codes)}",
            f"* the last swap is at {later}{_ns(swap)}, valid rises at {later}{_ns(swap + 0.2e-6)};"
            f" run to {later}{_ns(swap + 0.3e-6)}", ""]
    text += clock(after) + sources(codes, after)
    if after:
        text.append(f".csparam run_to = {_ns(swap + 0.3e-6, after)}")
    (ROOT / "benches" / name).write_text("\n".join(text) + "\n")


def hold_input(codes):
    """IN of the hold-stage bench: each code's ideal OUT1 from its first pass on."""
    words, level = ["0 0.3"], 0.3
    for index, code in enumerate(codes):
        change = FIRST + index * PERIOD + 1e-6
        words.append(f"{_ns(change)} {level:.6f}")
        level = 0.3 + 0.5 * code / 2 ** BITS
        words.append(f"{_ns(change + 20 * EDGE)} {level:.6f}")
    return f"vin    in_s    0  pwl({' '.join(words)})"


def main():
    write("codes_convert.inc", CONVERT)
    write("codes_held.inc", HELD)
    write("codes_mismatch.inc", MISMATCH)
    write("codes_superpose.inc", SUPERPOSE)
    write("codes_agree.inc", AGREE)
    write("codes_hold_step.inc", HOLD_STEP)
    write("codes_step.inc", STEP)
    write("codes_kick.inc", KICK)
    write("codes_idle.inc", IDLE, IDLE_AFTER)
    for name, codes, source in (("hold_input.inc", HELD, "codes_held.inc"),
                                ("hold_step_input.inc", HOLD_STEP, "codes_hold_step.inc"),
                                ("kick_input.inc", KICK, "codes_kick.inc")):
        text = [f"* {name} : generated by benches/make_codes.py, do not edit",
                f"* IN levels of the codes of {source}, 20 ns edges", "",
                hold_input(codes)]
        (ROOT / "benches" / name).write_text("\n".join(text) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
