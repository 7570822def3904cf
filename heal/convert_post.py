# ---------------------------------------------------------------------------
# convert_post.py : figures of the conversion bench after its run
# ---------------------------------------------------------------------------
"""Reads $SIGNOFF_DIR/convert.txt and prints `name = number` lines."""

import os
import sys

from heal.measure import LSB, MeasureError, figures, read_table


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vcm = float(os.environ.get("SIGNOFF_VCM", "0.3"))
    try:
        table = read_table(os.path.join(folder, "convert.txt"))
        values, runs, errors = figures(table, vcm=vcm)
    except MeasureError as error:
        print(f"convert_post: {error}", file=sys.stderr)
        return 1

    print("conversion  code  out_V        error_LSB  t_conv_us")
    for index, run in enumerate(runs, 1):
        print(f"  {index:<9d} {run.code:<5d} {run.final:.6f}   {errors[run.code]:+8.3f}  "
              f"{run.t_conv * 1e6:8.3f}")
    print(f"  ideal LSB {LSB * 1e3:.4f} mV")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
