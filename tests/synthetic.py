# ---------------------------------------------------------------------------
# synthetic.py : conversion-bench tables with known held values
# ---------------------------------------------------------------------------
import numpy as np

T0 = 0.35e-6                # first reference phase
TAU = 10e-9                 # OUT's settling after a swap
SWAP = 4.7e-6               # valid low for two phases from here


def conversion_table(codes, levels, step=1e-9):
    """The convert bench's columns for `codes` back to back.

    OUT settles to levels[k] after conversion k's swap; valid is low in
    each swap phase, busy from each reference phase to the swap's end, and
    the code bits change 2.5 us before the conversion that takes them.
    """
    time = np.arange(0.0, T0 + (len(codes) - 1) * 5e-6 + 4.95e-6, step)
    out = np.full_like(time, 0.31)
    busy = np.zeros_like(time)
    valid = np.zeros_like(time)
    bits = np.zeros((10, time.size))
    old = 0.31
    for index, (code, new) in enumerate(zip(codes, levels)):
        start = T0 + index * 5e-6
        busy[(time >= start) & (time < start + 4.8e-6)] = 1.2
        valid[time >= start + SWAP + 0.2e-6] = 1.2
        valid[(time >= start + SWAP) & (time < start + SWAP + 0.2e-6)] = 0.0
        after = time >= start + SWAP
        out[after] = new + (old - new) * np.exp(-(time[after] - start - SWAP) / TAU)
        load = time >= start - 2.5e-6 if index else time >= 0
        for bit in range(10):
            bits[bit, load] = 1.2 * ((code >> bit) & 1)
        old = new
    table = {"time": time, "out": out, "busy": busy, "valid": valid,
             "vdd_v": np.full_like(time, 1.2), "vdd_i": np.full_like(time, -100e-6),
             "vr_v": np.full_like(time, 0.8), "vr_i": np.zeros_like(time),
             "vcm_v": np.full_like(time, 0.3), "vcm_i": np.zeros_like(time)}
    table.update({f"code{bit}": bits[bit] for bit in range(10)})
    return table
