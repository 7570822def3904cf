# ---------------------------------------------------------------------------
# agree.py : the model against the transistors at the worst code
# ---------------------------------------------------------------------------
"""Endpoint-corrected error of the worst code, model and transistors.

    python3 -m model.agree          (under signoff, in $SIGNOFF_DIR)

The block benches of this corner give the model its parameters; the whole
circuit then converts 0, 1023 and the worst code (benches/agree.sp). Both
errors are taken against the line through their own codes 0 and 1023.
"""

import os
import sys
from pathlib import Path

from heal.measure import BITS, MeasureError, conversions, first_finals, read_table
from model import blocks
from model.acceptance import ACCEPTANCE_WORST
from model.bench import params_from_blocks
from model.charge import convert
from model.spice import SpiceError, corner_files, run_deck

FULL = 2 ** BITS - 1


def endpoint_error(finals, code):
    """Error of `code` in LSB against the line through codes 0 and 1023."""
    try:
        zero, full, value = finals[0], finals[FULL], finals[code]
    except KeyError as missing:
        raise MeasureError(f"no result for code {missing.args[0]}") from None
    step = (full - zero) / FULL
    if step <= 0:
        raise MeasureError("code 1023 is not above code 0")
    return (value - zero - step * code) / step


def model_error(p, code):
    return endpoint_error({c: convert(c, p) for c in (0, FULL, code)}, code)


def transistor_error(table, code):
    runs = conversions(table, 3)
    return endpoint_error(first_finals(runs), code)


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    code = ACCEPTANCE_WORST
    try:
        header, netlist = corner_files()
        measured = blocks.measure(workdir, header, netlist)
        blocks.save(measured, workdir / "params.json")
        predicted = model_error(params_from_blocks(measured), code)
        run_deck("agree", blocks.bench_body("benches/agree.sp"), workdir, header, netlist)
        simulated = transistor_error(read_table(workdir / "agree.txt"), code)
    except (SpiceError, MeasureError, ValueError, KeyError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"model_err_lsb = {predicted:.6g}")
    print(f"transistor_err_lsb = {simulated:.6g}")
    print(f"delta_lsb = {abs(predicted - simulated):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
