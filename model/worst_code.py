# ---------------------------------------------------------------------------
# worst_code.py : fifth acceptance code from the charge model
# ---------------------------------------------------------------------------
"""Pick the code with the largest endpoint-corrected error.

Provisional: the parameters are the plan's budgets (OTA1 gain 70 dB,
0.045 fC per share, 0.075 fC between the b = 1 and b = 0 top events,
2 mV offset), not figures measured on the blocks.  The four fixed
acceptance codes are left out, since the bench converts them anyway.
"""

import sys

import numpy as np

from model.charge import Params, endpoint_error_lsb, transfer_curve

FIXED_CODES = (0, 512, 511, 1023)

# Fifth code of the convert and mismatch benches (benches/make_codes.py):
# the worst code over the three corners of the transistor runs summed by
# superposition (make worst-code-runs), +0.67 LSB at ff_1v32_105.
ACCEPTANCE_WORST = 575

PLAN_BUDGETS = Params(
    gain=10 ** (70 / 20),
    vos1=2e-3,
    q_share=0.045e-15,
    q_top1=0.075e-15,
    q_top0=0.0,
)


def worst_code(params=PLAN_BUDGETS, exclude=FIXED_CODES):
    err = np.abs(endpoint_error_lsb(transfer_curve(params)))
    err[list(exclude)] = -1.0
    code = int(np.argmax(err))
    return code, float(err[code])


def main():
    code, err = worst_code()
    print(f"worst_code = {code}")
    print(f"worst_err_lsb = {err:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
