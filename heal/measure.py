# ---------------------------------------------------------------------------
# measure.py : figures of the back-to-back conversion transient
# ---------------------------------------------------------------------------
"""Figures of the `convert` and `mismatch` benches from their waveform file.

The deck writes one table with ngspice's wrdata (wr_singlescale,
wr_vecnames): time, out, busy, valid, code0..code9, and the supplies
(vdd_v, vdd_i, vr_v, vr_i, vcm_v, vcm_i, source voltage and current).
"""

from dataclasses import dataclass

import numpy as np

BITS = 10
SPAN = 0.5                                  # Vr - Vcm
LSB = SPAN / 2 ** BITS
CONVERSION = 5e-6                           # 50 phases at 10 MHz
SETTLE_BAND = 0.5                           # LSB, for the conversion time
FINAL_WINDOW = (4.90e-6, 4.99e-6)           # after the conversion's start
SWAP_PHASE = 100e-9                         # valid rises at the end of the swap

REQUIRED = ("time", "out", "busy", "valid", "vdd_v", "vdd_i", "vr_v", "vr_i",
            "vcm_v", "vcm_i") + tuple(f"code{bit}" for bit in range(BITS))


class MeasureError(Exception):
    """The waveform cannot give the figure."""


@dataclass
class Conversion:
    start: float            # busy rising edge
    code: int
    final: float            # held OUT at the end of its 50 phases
    t_conv: float           # start to OUT within 0.5 LSB for good
    excursion: float        # OUT beyond both old and new value at the swap


def _plain(name):
    """v(out) -> out, as wrdata may print either."""
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def read_table(path):
    """Columns of a wrdata file by name; fails on a missing or garbled file."""
    try:
        with open(path) as handle:
            names = [_plain(name) for name in handle.readline().split()]
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    missing = [name for name in REQUIRED if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if len(rows) < 10 or any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: short or ragged table")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from error
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: non-finite values or time running back")
    return {name: data[:, index] for index, name in enumerate(names)}


def edges(time, signal, rising=True):
    """Times where a logic waveform crosses half its swing."""
    level = 0.5 * (np.max(signal) + np.min(signal))
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def value_at(time, signal, t):
    return float(np.interp(t, time, signal))


def mean_over(time, signal, t_from, t_to):
    pick = (time >= t_from) & (time <= t_to)
    if np.count_nonzero(pick) < 2:
        raise MeasureError(f"no samples between {t_from:.3e} and {t_to:.3e} s")
    return float(np.trapezoid(signal[pick], time[pick]) / (time[pick][-1] - time[pick][0]))


def decode_code(table, t):
    high = 0.5 * np.max(table["vdd_v"])
    return sum(int(value_at(table["time"], table[f"code{bit}"], t) > high) << bit
               for bit in range(BITS))


def conversions(table, count):
    """The first `count` complete conversions of the run."""
    time, out = table["time"], table["out"]
    starts = edges(time, table["busy"], rising=True)
    valid_rises = edges(time, table["valid"], rising=True)
    starts = starts[starts + FINAL_WINDOW[1] <= time[-1]]
    if len(starts) < count:
        raise MeasureError(f"{len(starts)} complete conversions, {count} wanted")

    result = []
    for start in starts[:count]:
        final = mean_over(time, out, start + FINAL_WINDOW[0], start + FINAL_WINDOW[1])
        window = (time >= start) & (time <= start + FINAL_WINDOW[1])
        outside = np.nonzero(np.abs(out[window] - final) > SETTLE_BAND * LSB)[0]
        if not len(outside):
            settled = start
        elif outside[-1] + 1 < np.count_nonzero(window):
            settled = time[window][outside[-1] + 1]
        else:
            settled = start + FINAL_WINDOW[1]           # still moving at the end
        rise = valid_rises[(valid_rises > start) & (valid_rises < start + CONVERSION)]
        if len(rise) != 1:
            raise MeasureError(f"no single swap in the conversion at {start:.3e} s")
        swap_from = rise[0] - SWAP_PHASE
        old = mean_over(time, out, swap_from - 60e-9, swap_from - 10e-9)
        swap = (time >= swap_from) & (time <= rise[0] + 100e-9)
        high, low = max(old, final), min(old, final)
        beyond = np.maximum(out[swap] - high, low - out[swap])
        result.append(Conversion(start=float(start), code=decode_code(table, start + 20e-9),
                                 final=final, t_conv=float(settled - start),
                                 excursion=float(max(0.0, np.max(beyond)))))
    return result


def ideal_fraction(code):
    """sum(b_i 2^-i), i = 1 for the MSB."""
    return code / 2 ** BITS


def endpoint_errors(finals):
    """Endpoint-corrected error in LSB of each code, from {code: volts}."""
    if 0 not in finals or 2 ** BITS - 1 not in finals:
        raise MeasureError("endpoint codes 0 and 1023 are both needed")
    zero, full = finals[0], finals[2 ** BITS - 1]
    step = (full - zero) / (2 ** BITS - 1)
    if step <= 0:
        raise MeasureError("output does not rise from code 0 to 1023")
    return {code: (volts - zero - step * code) / step for code, volts in finals.items()}


def supply_power(table, t_from, t_to):
    """Mean power delivered by VDD, Vr and Vcm together."""
    time = table["time"]
    power = -(table["vdd_v"] * table["vdd_i"] + table["vr_v"] * table["vr_i"]
              + table["vcm_v"] * table["vcm_i"])
    return mean_over(time, power, t_from, t_to)


def figures(table, count=5, vcm=0.3):
    """All figures of the conversion bench, as a dict of name: number."""
    runs = conversions(table, count)
    finals = {}
    for run in runs:
        if run.code in finals and abs(finals[run.code] - run.final) > 0.25 * LSB:
            raise MeasureError(f"code {run.code} converted twice with different results")
        finals[run.code] = run.final
    errors = endpoint_errors(finals)
    zero, full = finals[0], finals[2 ** BITS - 1]
    return {
        "err_max_lsb": max(abs(err) for err in errors.values()),
        "t_conv_us": max(run.t_conv for run in runs) * 1e6,
        "power_mw": supply_power(table, runs[0].start, runs[0].start + count * CONVERSION) * 1e3,
        "raw_offset_lsb": (zero - vcm) / LSB,
        "raw_gain_lsb": ((full - zero) - SPAN * (2 ** BITS - 1) / 2 ** BITS) / LSB,
        "swap_excursion_mv": max(run.excursion for run in runs[1:]) * 1e3,
    }, runs, errors
