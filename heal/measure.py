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
PHASE = 100e-9
VALID_GAP = 2 * PHASE                       # valid low in the swap phase and the next
SETTLE_BAND = 0.5                           # LSB, for the conversion time
FINAL_WINDOW = (100e-9, 10e-9)              # before the next swap
GLITCH_AFTER = 50e-9                        # past valid, for the swap glitch
EDGE = 1e-9                                 # valid and the swap share a clock edge
STEP_MIN = 512                              # codes: a step of half scale or more

REQUIRED = ("time", "out", "busy", "valid", "vdd_v", "vdd_i", "vr_v", "vr_i",
            "vcm_v", "vcm_i") + tuple(f"code{bit}" for bit in range(BITS))
SUPPLIES = ("vdd", "vr", "vcm", "vcmh")


class MeasureError(Exception):
    """The waveform cannot give the figure."""


@dataclass
class Conversion:
    start: float            # busy rising edge, the reference phase
    code: int
    fresh: bool             # the conversion before it had another code
    swap: float             # valid falls: the hold capacitors swap
    valid: float            # valid rises: OUT holds the new value
    end: float              # valid falls in the next conversion
    final: float            # held OUT just before `end`
    t_conv: float           # start to OUT within 0.5 LSB of final until `end`
    settled: bool           # False: OUT was outside the band at `end`
    ripple: float           # largest |OUT - final| from valid to `end`


def _plain(name):
    """v(out) -> out, as wrdata may print either."""
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def read_table(path, required=REQUIRED):
    """Columns of a wrdata file by name; fails on a missing column or a garbled file."""
    try:
        with open(path) as handle:
            names = [_plain(name) for name in handle.readline().split()]
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    missing = [name for name in required if name not in names]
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


def swap_times(table):
    """(valid fall, valid rise) of every conversion.

    valid is low for VALID_GAP around each swap; before the first one it
    is low from reset, so its fall is taken VALID_GAP before its rise.
    """
    rises = edges(table["time"], table["valid"], rising=True)
    falls = edges(table["time"], table["valid"], rising=False)
    pairs = []
    for rise in rises:
        fall = falls[(falls < rise) & (falls > rise - 2 * VALID_GAP)]
        if len(fall) > 1 or (len(fall) and abs(rise - fall[0] - VALID_GAP) > 5e-9):
            raise MeasureError(f"valid is not low for {VALID_GAP * 1e9:.0f} ns before "
                               f"its rise at {rise:.3e} s")
        pairs.append((rise - VALID_GAP, rise))
    return pairs


def held_samples(time, start, valid, end):
    """Mask of the samples from valid's rise to the next swap of the conversion at `start`."""
    holding = (time >= valid) & (time < end - EDGE)
    if np.count_nonzero(holding) < 2:
        raise MeasureError(f"no held samples after the conversion at {start:.3e} s")
    return holding


def conversions(table, count):
    """The first `count` conversions that the run holds until the next swap."""
    time, out = table["time"], table["out"]
    starts = edges(time, table["busy"], rising=True)
    swaps = swap_times(table)
    if len(starts) < count + 1 or len(swaps) < count + 1:
        raise MeasureError(f"{min(len(starts), len(swaps)) - 1} complete conversions, "
                           f"{count} wanted")

    result = []
    previous = None
    for start in starts[:count]:
        own = [pair for pair in swaps if start < pair[0] < start + CONVERSION]
        if len(own) != 1:
            raise MeasureError(f"no single swap in the conversion at {start:.3e} s")
        swap, valid = own[0]
        later = [pair[0] for pair in swaps if pair[0] > valid]
        if not later or later[0] > swap + 1.5 * CONVERSION:
            raise MeasureError(f"no next swap after the conversion at {start:.3e} s")
        end = later[0]
        final = mean_over(time, out, end - FINAL_WINDOW[0], end - FINAL_WINDOW[1])

        window = (time >= start) & (time < end - EDGE)
        outside = np.abs(out[window] - final) > SETTLE_BAND * LSB
        settled = not outside[-1]
        if not np.any(outside):
            t_settle = start
        elif settled:
            t_settle = time[window][np.nonzero(outside)[0][-1] + 1]
        else:
            t_settle = end                              # still outside at the window's end

        holding = held_samples(time, start, valid, end)
        ripple = float(np.max(np.abs(out[holding] - final)))

        code = decode_code(table, start + 20e-9)
        result.append(Conversion(start=float(start), code=code, fresh=code != previous,
                                 swap=float(swap), valid=float(valid), end=float(end),
                                 final=final, t_conv=float(t_settle - start),
                                 settled=settled, ripple=ripple))
        previous = code
    return result


def swap_glitch(table, old, new):
    """Peak (V) and area (V s) of OUT beyond both old.final and new.final.

    The window runs from valid's fall at new's swap to GLITCH_AFTER past
    its rise.
    """
    time, out = table["time"], table["out"]
    pick = (time >= new.swap) & (time <= new.valid + GLITCH_AFTER)
    if np.count_nonzero(pick) < 2:
        raise MeasureError(f"no samples at the swap at {new.swap:.3e} s")
    high, low = max(old.final, new.final), min(old.final, new.final)
    beyond = np.maximum(0.0, np.maximum(out[pick] - high, low - out[pick]))
    return float(np.max(beyond)), float(np.trapezoid(beyond, time[pick]))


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
    """Mean power delivered by VDD, Vr, Vcm and, where present, the hold Vcm."""
    time = table["time"]
    power = sum(table[f"{name}_v"] * table[f"{name}_i"] for name in SUPPLIES
                if f"{name}_v" in table and f"{name}_i" in table)
    return mean_over(time, -power, t_from, t_to)


def figures(table, count=None, vcm=0.3, history=False, first=False, after_step=False):
    """Figures of the conversion bench, as a dict of name: number.

    Every conversion but the last is measured; the last one's swap closes
    the window of the one before it.  Errors are endpoint-corrected against
    the first fresh conversions of codes 0 and 1023.  first=True adds
    first_err_lsb, the first conversion's held error (held_error);
    after_step=True adds step_err_lsb (step_errors).
    """
    if count is None:
        count = len(edges(table["time"], table["valid"], rising=True)) - 1
    runs = conversions(table, count)
    firsts = first_finals(runs)
    errors = endpoint_errors(firsts)
    zero, full = firsts[0], firsts[2 ** BITS - 1]
    step = (full - zero) / (2 ** BITS - 1)
    run_errors = [run_error(run, zero, step) for run in runs]

    pairs = list(zip(runs, runs[1:]))
    glitches = [swap_glitch(table, old, new) for old, new in pairs]
    refreshes = [glitch for glitch, (old, new) in zip(glitches, pairs) if old.code == new.code]
    if not glitches:
        raise MeasureError("no swap between two measured conversions")
    values = {
        "err_max_lsb": max(abs(err) for err in run_errors),
        "t_conv_us": max(run.t_conv for run in runs) * 1e6,
        "unsettled": sum(not run.settled for run in runs),
        "power_mw": supply_power(table, runs[0].start, runs[0].start + count * CONVERSION) * 1e3,
        "raw_offset_lsb": (zero - vcm) / LSB,
        "raw_gain_lsb": ((full - zero) - SPAN * (2 ** BITS - 1) / 2 ** BITS) / LSB,
        "hold_ripple_lsb": max(run.ripple for run in runs) / LSB,
        "swap_glitch_mv": max(peak for peak, _ in glitches) * 1e3,
        "swap_glitch_area_mvns": max(area for _, area in glitches) * 1e12,
    }
    if refreshes:
        values["refresh_glitch_mv"] = max(peak for peak, _ in refreshes) * 1e3
        values["refresh_glitch_area_mvns"] = max(area for _, area in refreshes) * 1e12
    if history:
        values["history_lsb"] = history_lsb(runs, step)
    if first:
        values["first_err_lsb"] = abs(held_error(table, runs[0], zero, step))
    if after_step:
        values["step_err_lsb"] = max(abs(error) for error in step_errors(table, runs).values())
    return values, runs, errors


def first_finals(runs):
    """{code: held OUT} of each code's first fresh conversion."""
    firsts = {}
    for run in runs:
        if run.fresh:
            firsts.setdefault(run.code, run.final)
    return firsts


def run_error(run, zero, step):
    """Endpoint-corrected error of one conversion in LSB."""
    return (run.final - zero - step * run.code) / step


def held_error(table, run, zero, step):
    """OUT's largest deviation from the endpoint line while valid is high, in LSB.

    The window runs from valid's rise to the next swap, sample by sample,
    and the deviation of largest magnitude is returned with its sign.
    """
    time, out = table["time"], table["out"]
    holding = held_samples(time, run.start, run.valid, run.end)
    deviation = (out[holding] - zero - step * run.code) / step
    return float(deviation[np.argmax(np.abs(deviation))])


def history_lsb(runs, step):
    """Spread of one code's result over its fresh conversions, in LSB."""
    finals = {}
    for run in runs:
        if run.fresh:
            finals.setdefault(run.code, []).append(run.final)
    spreads = [max(values) - min(values) for values in finals.values() if len(values) > 1]
    if not spreads:
        raise MeasureError("no code converted fresh twice, so no history")
    return max(spreads) / step


def step_line(runs):
    """(zero, step) of the line through the last conversion of code 0 and
    the last refresh of 1023, so that neither end carries a step's memory
    up."""
    zeros = [run.final for run in runs if run.code == 0]
    fulls = [run.final for run in runs if run.code == 2 ** BITS - 1 and not run.fresh]
    if not zeros or not fulls:
        raise MeasureError("a conversion of 0 and a refresh of 1023 are both needed")
    step = (fulls[-1] - zeros[-1]) / (2 ** BITS - 1)
    if step <= 0:
        raise MeasureError("output does not rise from code 0 to 1023")
    return zeros[-1], step


def step_errors(table, runs):
    """{conversion index: held error in LSB} of each conversion that follows
    a code step of STEP_MIN or more, against step_line.

    The held error is OUT's largest deviation from the line while valid is
    high (held_error), with its sign.
    """
    zero, step = step_line(runs)
    result = {index: held_error(table, run, zero, step)
              for index, (before, run) in enumerate(zip(runs, runs[1:]), 1)
              if abs(run.code - before.code) >= STEP_MIN}
    if not result:
        raise MeasureError(f"no step of {STEP_MIN} codes or more between two measured conversions")
    return result
