# ---------------------------------------------------------------------------
# agree.py : the model against the transistors at the worst code
# ---------------------------------------------------------------------------
"""Endpoint-corrected error of the worst code, model and transistors.

    python3 -m model.agree          (under signoff, in $SIGNOFF_DIR)

The block benches of this corner give the model its parameters; the whole
circuit then converts 0, 1023 and the worst code (benches/agree.sp). Both
errors are taken against the line through their own codes 0 and 1023.
The model's values are refreshes; the hold stage's memory of the two steps
of that sequence comes from the hold stage alone (benches/hold_step.sp).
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


def model_error(p, code, hold_up=0.0, hold_down=0.0):
    """The model's error of `code` in the agreement's sequence 0, 1023, code.

    hold_up and hold_down (V): the hold stage's memory of the step into
    1023 from 0 and into `code` from 1023, each a fresh value against its
    refresh (benches/hold_step.sp); the charge model's values are refreshes.
    """
    finals = {0: convert(0, p), FULL: convert(FULL, p) + hold_up,
              code: convert(code, p) + hold_down}
    return endpoint_error(finals, code)


def transistor_error(table, code):
    runs = conversions(table, 3)
    return endpoint_error(first_finals(runs), code)


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    code = ACCEPTANCE_WORST
    try:
        header, netlist = corner_files()
        measured = blocks.measure(workdir, header, netlist)
        hold = run_deck("hold_step", blocks.bench_body("benches/hold_step.sp"), workdir,
                        header, netlist, expect=["hold_up_v", "hold_down_v"])
        measured["hold_up"], measured["hold_down"] = hold["hold_up_v"], hold["hold_down_v"]
        blocks.save(measured, workdir / "params.json")
        predicted = model_error(params_from_blocks(measured), code,
                                hold["hold_up_v"], hold["hold_down_v"])
        run_deck("agree", blocks.bench_body("benches/agree.sp"), workdir, header, netlist)
        simulated = transistor_error(read_table(workdir / "agree.txt"), code)
    except (SpiceError, MeasureError, ValueError, KeyError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"hold_up_uv = {hold['hold_up_v'] * 1e6:.6g}")
    print(f"hold_down_uv = {hold['hold_down_v'] * 1e6:.6g}")
    print(f"model_err_lsb = {predicted:.6g}")
    print(f"transistor_err_lsb = {simulated:.6g}")
    print(f"delta_lsb = {abs(predicted - simulated):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
