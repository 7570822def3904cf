# ---------------------------------------------------------------------------
# mismatch_post.py : change of the code errors with C2 = 0.995 C1
# ---------------------------------------------------------------------------
"""Reads mismatch.txt from $SIGNOFF_DIR (out: C2 = C1, out2: C2 = 0.995 C1)
and prints delta_worst_lsb, the largest change of any acceptance code's
endpoint-corrected error between the two DACs."""

import os
import sys

from heal.measure import MeasureError, figures, read_table


def delta_worst(errors_equal, errors_skewed):
    if set(errors_equal) != set(errors_skewed):
        raise MeasureError("the two runs converted different codes")
    return max(abs(errors_skewed[code] - errors_equal[code]) for code in errors_equal)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        table = read_table(os.path.join(folder, "mismatch.txt"))
        if "out2" not in table:
            raise MeasureError("mismatch.txt has no column out2")
        equal = figures(table)
        skewed = figures(dict(table, out=table["out2"]))
        delta = delta_worst(equal[2], skewed[2])
    except MeasureError as error:
        print(f"mismatch_post: {error}", file=sys.stderr)
        return 1
    print("code  error_equal_LSB  error_skewed_LSB")
    for code in sorted(equal[2]):
        print(f"  {code:<5d} {equal[2][code]:+10.3f}  {skewed[2][code]:+10.3f}")
    print(f"err_equal_lsb = {equal[0]['err_max_lsb']:.6g}")
    print(f"err_skewed_lsb = {skewed[0]['err_max_lsb']:.6g}")
    print(f"delta_worst_lsb = {delta:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
