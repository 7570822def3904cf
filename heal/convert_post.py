# ---------------------------------------------------------------------------
# convert_post.py : figures of the conversion bench after its run
# ---------------------------------------------------------------------------
"""Reads $SIGNOFF_DIR/convert.txt (or the table named) and prints `name = number` lines.

    python3 -m heal.convert_post [TABLE] [--history] [--first] [--step]

--history also prints history_lsb, for a table that converts a code fresh
twice; --first prints first_err_lsb, the first conversion's largest error
while valid is high; --step prints step_err_lsb, the largest error while
valid is high of any conversion after a step of half scale or more,
against the line through the last 0 and the last refresh of 1023.
"""

import os
import sys

from heal.measure import (BITS, LSB, MeasureError, figures, first_finals, read_table, run_error,
                          step_errors)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vcm = float(os.environ.get("SIGNOFF_VCM", "0.3"))
    options = {"--history", "--first", "--step"}
    words = [word for word in argv[1:] if word not in options]
    if len(words) > 1 or any(word.startswith("--") for word in words):
        print(f"convert_post: usage: convert_post [TABLE] [--history] [--first] [--step], not {argv[1:]}",
              file=sys.stderr)
        return 2
    name = words[0] if words else "convert.txt"
    try:
        table = read_table(os.path.join(folder, name))
        values, runs, _ = figures(table, vcm=vcm, history="--history" in argv[1:],
                                  first="--first" in argv[1:], after_step="--step" in argv[1:])
        steps = step_errors(table, runs) if "--step" in argv[1:] else {}
    except MeasureError as error:
        print(f"convert_post: {error}", file=sys.stderr)
        return 1

    firsts = first_finals(runs)
    zero = firsts[0]
    step = (firsts[2 ** BITS - 1] - zero) / (2 ** BITS - 1)
    print("conversion  code  fresh  out_V        error_LSB  t_conv_us  ripple_LSB")
    for index, run in enumerate(runs, 1):
        error = run_error(run, zero, step)
        print(f"  {index:<9d} {run.code:<5d} {'yes' if run.fresh else 'no':<6s} {run.final:.6f}"
              f"   {error:+8.3f}  {run.t_conv * 1e6:8.3f}{'' if run.settled else ' (unsettled)'}"
              f"  {run.ripple / LSB:8.3f}")
    print(f"  ideal LSB {LSB * 1e3:.4f} mV")
    for index, error in steps.items():
        run, before = runs[index], runs[index - 1]
        print(f"  conversion {index + 1} ({run.code} after {before.code}): largest error while"
              f" valid is high {error:+.3f} LSB against the last 0 and the refreshed 1023")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
