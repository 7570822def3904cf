# ---------------------------------------------------------------------------
# bench.py : the model bench, block parameters to INL, DNL and noise
# ---------------------------------------------------------------------------
"""Runs the block benches of this corner, then the charge model over every code.

    python3 -m model.bench          (under signoff, in $SIGNOFF_DIR)

A mismatch sample (SIGNOFF_SEED set) draws the sixteen capacitor units
DRAWS times from its seed and prints the worst INL and DNL over the draws;
the transistor mismatch of the sample reaches the block benches through
the corner's netlist. The nominal run keeps the units equal. The noise
figures are an estimate from .noise and kT/C (model/noise.py), not a
periodic noise analysis.
"""

import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from model import blocks, noise
from model.charge import CODES, LSB, Params, endpoint_error_lsb, inl_dnl, transfer_curve
from model.spectrum import sine_codes, sfdr_db
from model.spice import SpiceError, corner_files

UNIT_F = 0.75e-12                       # cap_cmim unit, 22.36 um square
UNIT_AREA_UM2 = 22.36 ** 2
UNIT_SIGMA = 0.01 / np.sqrt(UNIT_AREA_UM2)      # kit: 1 % / sqrt(area in um^2)
DRAWS = 20
SINE_SAMPLES, SINE_CYCLES = 4096, 67
FIXED_CODES = (0, 512, 511, 1023)


def params_from_blocks(measured):
    """Charge-model parameters from the block benches of one corner."""
    gain = tuple(tuple(row) for row in measured["ota_gain"])
    return Params(
        gain_table=gain,
        gain2_table=gain,
        vos1=measured["vos1"],
        # OTA1's offset with its chopper crossed; the OTA deck of blocks.py
        # has no chopper state yet, and without it the crossed state keeps vos1.
        vos1_crossed=measured.get("vos1_crossed"),
        vos2=measured["vos2"],
        q_share=measured["q_share"],
        q_top1=measured["q_top_diff"],
        residue=tuple(tuple(row) for row in measured["transfer_residue"]),
        leak=tuple(tuple(row) for row in measured["leak"]),
    )


def draw_units(rng):
    """C1, C2, C3 from 4, 4 and 8 units, each with its own mismatch."""
    units = UNIT_F * (1 + UNIT_SIGMA * rng.standard_normal(16))
    return dict(c1=units[0:4].sum(), c2=units[4:8].sum(), c3=units[8:].sum())


def worst_code(errors, exclude=FIXED_CODES):
    """Code of the largest |error| outside the fixed acceptance codes."""
    magnitude = np.abs(np.asarray(errors, dtype=float))
    if magnitude.size != CODES or not np.all(np.isfinite(magnitude)):
        raise ValueError("worst_code needs 1024 finite errors")
    magnitude[list(exclude)] = -1.0
    code = int(np.argmax(magnitude))
    return code, float(errors[code])


def linearity(p, seed):
    """(inl, dnl, curve of the largest INL) over the capacitor draws."""
    if seed is None:
        curve = transfer_curve(p)
        return (*inl_dnl(curve), curve)
    inls, dnls, curves = [], [], []
    for draw in range(DRAWS):
        rng = np.random.default_rng([seed, draw])
        curve = transfer_curve(replace(p, **draw_units(rng)))
        inl, dnl = inl_dnl(curve)
        inls.append(inl)
        dnls.append(dnl)
        curves.append(curve)
    return max(inls), max(dnls), curves[int(np.argmax(inls))]


def figures(p, seed):
    inl, dnl, curve = linearity(p, seed)
    nominal = transfer_curve(p)
    code, error = worst_code(endpoint_error_lsb(nominal))
    codes = sine_codes(SINE_SAMPLES, SINE_CYCLES)
    return {
        "inl_lsb": inl,
        "dnl_lsb": dnl,
        "worst_code": code,
        "worst_err_lsb": error,
        "sfdr_db": sfdr_db(curve[codes], SINE_CYCLES),
        "raw_offset_lsb": nominal[0] / LSB,
    }


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    seed_text = os.environ.get("SIGNOFF_SEED", "")
    seed = int(seed_text) if seed_text else None
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        header, netlist = corner_files()
        measured = blocks.measure(workdir, header, netlist)
        blocks.save(measured, workdir / "params.json")
        values = figures(params_from_blocks(measured), seed)
        heard = noise.measure(workdir, header, netlist)
        values.update(noise.estimate(heard, temp_c))
    except (SpiceError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
