# ---------------------------------------------------------------------------
# plot.py : INL and DNL against code from saved block parameters
# ---------------------------------------------------------------------------
"""python3 -m model.plot out.png CORNER=PARAMS.json [CORNER=PARAMS.json ...]

Each params.json is what the model bench saved at a corner. The curves are
the nominal capacitors (solid) and the draw with the largest INL of seed 1
(thin), as the mismatch samples of the model bench draw them.
"""

import sys
from dataclasses import replace

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model import blocks  # noqa: E402
from model.bench import DRAWS, draw_units, params_from_blocks  # noqa: E402
from model.charge import endpoint_error_lsb, inl_dnl, transfer_curve  # noqa: E402


def curves(p, seed=1):
    nominal = transfer_curve(p)
    draws = [transfer_curve(replace(p, **draw_units(np.random.default_rng([seed, k]))))
             for k in range(DRAWS)]
    worst = max(draws, key=lambda curve: inl_dnl(curve)[0])
    return nominal, worst


def dnl_lsb(curve):
    step = (curve[-1] - curve[0]) / (curve.size - 1)
    return np.diff(curve) / step - 1


def plot(corners, path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    codes = np.arange(1024)
    for index, (corner, p) in enumerate(corners):
        nominal, worst = curves(p)
        colour = f"C{index}"
        top.plot(codes, endpoint_error_lsb(nominal), color=colour, linewidth=1.0, label=corner)
        top.plot(codes, endpoint_error_lsb(worst), color=colour, linewidth=0.4, alpha=0.6)
        bottom.plot(codes[1:], dnl_lsb(nominal), color=colour, linewidth=1.0)
        bottom.plot(codes[1:], dnl_lsb(worst), color=colour, linewidth=0.4, alpha=0.6)
    top.set_ylabel("INL (LSB)")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    top.set_title("HEAL model: nominal capacitors (thick), worst of 20 draws of seed 1 (thin)", fontsize=9)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    top.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        corners = []
        for word in argv[2:]:
            corner, _, path = word.partition("=")
            if not path:
                raise ValueError(f"expected CORNER=PARAMS.json, got {word!r}")
            corners.append((corner, params_from_blocks(blocks.load(path))))
        plot(corners, argv[1])
    except (ValueError, KeyError, blocks.SpiceError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    print(f"wrote {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
