# ---------------------------------------------------------------------------
# kickback.py : OUT's recovery from a comparator-like kick
# ---------------------------------------------------------------------------
"""Figures of the kickback bench (benches/kickback.sp).

While OUT holds a code, the bench steps a small capacitor into OUT up
and, later, down, as a comparator's latch and reset do. For each kick:

    before   = mean of OUT over the 100 ns before the kick
    q        = integral of the kick source's current over the kick's edge
    step     = largest |OUT - before| within the kick's window
    recovery = last time |OUT - before| > 0.5 LSB, less the kick's time

The window of a kick runs to 1 ns before the next kick or to the end of
the table.
A kick whose OUT is still outside the band at its window's end, or a
window in which valid falls, gives no figure: the measurement fails.

    python3 -m heal.kickback [TABLE]   (default $SIGNOFF_DIR/kickback.txt)
"""

import os
import sys

import numpy as np

from heal import measure
from heal.measure import LSB, MeasureError, edges, mean_over

REQUIRED = ("time", "out", "valid", "kick", "kick_i")
BAND = 0.5 * LSB            # V
BEFORE = 100e-9             # s, OUT's reference before each kick
CHARGE_AFTER = 5e-9         # s, the kick's edge and its capacitor's charging
TAIL = 10e-9                # s, OUT must stay in the band this long before the window ends


def read_table(path):
    """The kickback table's columns by name; fails on a missing column or a garbled file."""
    return measure.read_table(path, REQUIRED)


def kicks(table):
    """[(time, sign)] of the kick source's edges, +1 up and -1 down, in time order."""
    time, kick = table["time"], table["kick"]
    if np.max(kick) - np.min(kick) < 0.1:
        raise MeasureError("the kick source never steps")
    found = [(t, +1) for t in edges(time, kick, rising=True)]
    found += [(t, -1) for t in edges(time, kick, rising=False)]
    if not found:
        raise MeasureError("no kick edge")
    return sorted(found)


def one_kick(table, t_kick, t_end):
    """(q in C, step in V, recovery in s) of the kick at t_kick, window to t_end."""
    time, out = table["time"], table["out"]
    if t_kick - BEFORE < time[0]:
        raise MeasureError(f"kick at {t_kick:.4e} s has no 100 ns of OUT before it")
    valid = table["valid"]
    high = 0.5 * np.max(valid)
    pick = (time >= t_kick - BEFORE) & (time <= t_end)
    if np.any(valid[pick] < high):
        raise MeasureError(f"valid is low around the kick at {t_kick:.4e} s")
    before = mean_over(time, out, t_kick - BEFORE, t_kick - 1e-9)

    edge = (time >= t_kick - 1e-9) & (time <= t_kick + CHARGE_AFTER)
    if np.count_nonzero(edge) < 2:
        raise MeasureError(f"no samples on the kick's edge at {t_kick:.4e} s")
    # the source's current flows into its + node: the charge into OUT is its negative
    q = -float(np.trapezoid(table["kick_i"][edge], time[edge]))

    after = (time >= t_kick) & (time <= t_end)
    deviation = np.abs(out[after] - before)
    step = float(np.max(deviation))
    outside = np.nonzero(deviation > BAND)[0]
    if outside.size == 0:
        return q, step, 0.0
    last = time[after][outside[-1]]
    if last > t_end - TAIL:
        raise MeasureError(f"OUT not back within 0.5 LSB by {t_end:.4e} s after the kick at {t_kick:.4e} s")
    return q, step, float(last - t_kick)


def figures(table):
    """{name: value} over every kick: the smallest charge, the largest step and recovery."""
    found = kicks(table)
    # a window stops 1 ns short of the next kick, whose edge starts before its mid-point
    ends = [t - 1e-9 for t, _ in found[1:]] + [float(table["time"][-1])]
    results = []
    for (t_kick, sign), t_end in zip(found, ends):
        q, step, recovery = one_kick(table, t_kick, t_end)
        if q * sign <= 0:
            raise MeasureError(f"kick at {t_kick:.4e} s: charge {q:.3e} C against its edge's sign")
        results.append((t_kick, sign, q, step, recovery))
    return {
        "kick_fc": min(abs(row[2]) for row in results) * 1e15,
        "kick_step_mv": max(row[3] for row in results) * 1e3,
        "kick_recovery_ns": max(row[4] for row in results) * 1e9,
        "kicks": len(results),
    }, results


def main(argv):
    if len(argv) > 2:
        print(f"kickback: usage: kickback [TABLE], not {argv[1:]}", file=sys.stderr)
        return 2
    path = argv[1] if len(argv) == 2 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "kickback.txt")
    try:
        values, results = figures(read_table(path))
    except MeasureError as error:
        print(f"kickback: {error}", file=sys.stderr)
        return 1
    print("kick  time_us   sign  q_fC     step_mV  recovery_ns")
    for index, (t_kick, sign, q, step, recovery) in enumerate(results, 1):
        print(f"  {index:<3d} {t_kick * 1e6:8.3f}  {sign:+d}   {q * 1e15:+7.2f}  {step * 1e3:7.3f}  {recovery * 1e9:8.1f}")
    for name in ("kick_fc", "kick_step_mv", "kick_recovery_ns"):
        print(f"{name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
