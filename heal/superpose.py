# ---------------------------------------------------------------------------
# superpose.py : every code's error from its one-bit conversions
# ---------------------------------------------------------------------------
"""Predicts every code's output from the `codes` bench by superposition.

codes.txt holds conversions of 0, 1023 and the ten one-bit codes:

    out(c) = out(0) + sum over set bits i of (out(2^i) - out(0))
    step   = (out(1023) - out(0)) / 1023                 measured endpoints
    err(c) = (out(c) - out(0) - c * step) / step         LSB

err(c) + err(1023 - c) = err(1023), the closure of the sum at full
scale, so a code and its complement nearly tie; the lower code wins.

    python3 -m heal.superpose                  reads $SIGNOFF_DIR/codes.txt
    python3 -m heal.superpose --worst DIR ...  worst code over the corners
"""

import argparse
import os
import sys

import numpy as np

from heal.measure import BITS, MeasureError, conversions, edges, read_table
from model.bench import FIXED_CODES

FULL = 2 ** BITS - 1
CODES = np.arange(FULL + 1)
ONE_BIT = tuple(1 << bit for bit in range(BITS))
TIE = 1e-6                                  # LSB


def held_values(table):
    """{code: held OUT} of every conversion but the last."""
    count = len(edges(table["time"], table["valid"], rising=True)) - 1
    runs = conversions(table, count)
    found = sorted(run.code for run in runs)
    if found != sorted((0, FULL) + ONE_BIT):
        raise MeasureError(f"codes {found}, not 0, 1023 and the ten one-bit codes")
    return {run.code: run.final for run in runs}, sum(not run.settled for run in runs)


def predict(held):
    """Predicted OUT (V), error (LSB) and bit weights (LSB) of every code."""
    zero = held[0]
    step = (held[FULL] - zero) / FULL
    if step <= 0:
        raise MeasureError("output does not rise from code 0 to 1023")
    rise = np.array([held[code] - zero for code in ONE_BIT])
    bits = (CODES[:, None] >> np.arange(BITS)) & 1
    out = zero + bits @ rise
    err = (out - zero - CODES * step) / step
    return out, err, rise / step


def worst(size, exclude=FIXED_CODES):
    """Code of the largest `size` outside `exclude`; a tie goes to the lower."""
    size = np.array(size, dtype=float)
    size[list(exclude)] = -1.0
    return int(np.flatnonzero(size >= size.max() - TIE)[0])


def figures(held):
    out, err, weight = predict(held)
    step = (held[FULL] - held[0]) / FULL
    code = worst(np.abs(err))
    values = {
        "worst_code": code,
        "worst_err_lsb": err[code],
        "worst_abs_lsb": abs(err[code]),
        "inl_sup_lsb": np.max(np.abs(err)),
        "dnl_sup_lsb": np.max(np.abs(np.diff(out) / step - 1)),
        "closure_lsb": err[FULL],           # predicted - measured at 1023
    }
    return values, out, err, weight


def read_csv(folder):
    """superpose.csv of one run as columns code, out_V, err_LSB."""
    path = os.path.join(folder, "superpose.csv")
    try:
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape != (FULL + 1, 3) or np.any(data[:, 0] != CODES) \
            or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: not one row for each of the {FULL + 1} codes")
    return data


def worst_over(folders):
    """Code whose largest |error| over the runs is largest, and its errors."""
    err = np.array([read_csv(folder)[:, 2] for folder in folders])
    code = worst(np.max(np.abs(err), axis=0))
    return code, err[:, code]


def post():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    held, unsettled = held_values(read_table(os.path.join(folder, "codes.txt")))
    values, out, err, weight = figures(held)
    np.savetxt(os.path.join(folder, "superpose.csv"),
               np.column_stack([CODES, out, err]), delimiter=",",
               fmt=("%d", "%.9f", "%+.6f"), header="code,out_V,err_LSB", comments="")
    print("bit  code  weight_LSB  error_LSB")
    for bit, code in enumerate(ONE_BIT):
        print(f"  {bit:<3d}{code:<5d} {weight[bit]:10.4f}  {weight[bit] - code:+9.4f}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"unsettled = {unsettled}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m heal.superpose")
    parser.add_argument("--worst", nargs="+", metavar="DIR",
                        help="folders holding superpose.csv, one for each corner")
    args = parser.parse_args(argv)
    try:
        if not args.worst:
            post()
            return 0
        code, err = worst_over(args.worst)
    except MeasureError as error:
        print(f"superpose: {error}", file=sys.stderr)
        return 1
    print(f"worst_code = {code}")
    print(f"worst_abs_lsb = {np.max(np.abs(err)):.6g}")
    print("corner          err_LSB")
    for folder, value in zip(args.worst, err):
        print(f"  {os.path.basename(os.path.normpath(folder)):<14s}{value:+8.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
