# ---------------------------------------------------------------------------
# spectrum.py : slow sine code ramp and its spurious-free range
# ---------------------------------------------------------------------------
import numpy as np

from model.charge import CODES


def sine_codes(samples=4096, cycles=67):
    """Full-scale sine of codes, coherent: `cycles` odd and prime to `samples`."""
    n = np.arange(samples)
    half = (CODES - 1) / 2
    return np.rint(half + half * np.sin(2 * np.pi * cycles * n / samples)).astype(int)


def sfdr_db(outputs, cycles):
    """Fundamental over the largest other bin, coherent record, no window."""
    outputs = np.asarray(outputs, dtype=float)
    if outputs.ndim != 1 or outputs.size < 8 or not np.all(np.isfinite(outputs)):
        raise ValueError("sfdr needs a finite one-dimensional record")
    spectrum = np.abs(np.fft.rfft(outputs - outputs.mean()))
    if not 0 < cycles < spectrum.size:
        raise ValueError(f"no bin {cycles} in a record of {outputs.size}")
    fundamental = spectrum[cycles]
    others = np.delete(spectrum[1:], cycles - 1)
    return float(20 * np.log10(fundamental / others.max()))
