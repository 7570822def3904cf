# ---------------------------------------------------------------------------
# noise.py : held-output noise from kT/C and .noise runs
# ---------------------------------------------------------------------------
"""Held-output noise of one conversion, an estimate for a clocked circuit.

ngspice has no periodic noise analysis and its devices are silent in
transient.  Every sampling event is therefore taken on its own: a switch
that opens on a capacitor whose far side is driven leaves kT*C of charge,
and an OTA in the loop of a sampled node adds the noise that a .noise run
of that configuration integrates across the capacitor.  The parts are
referred to OUT through the charge equations of charge.py and added in
power.

Below F_SPLIT OTA1's input noise v(t) is frozen as its offset is, at RE,
at the end of each transfer and at the end of O2, each with the sign of
OTA1's chopper then, and reaches OUT as sum_k s_k w_k v(t_k).  Its power
is the integral of v's density times the sampling comb
|sum_k s_k w_k exp(-j 2 pi f t_k)|^2, which tends to the offset gain
squared as f -> 0 (12^2 without the chopper, 0.1^2 with it).  OTA2's
noise below F_SPLIT reaches OUT at weight 1, as Vos2 does.  Above
F_SPLIT the samples are independent.
"""

import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from model import charge, sequence
from model.blocks import bench_body
from model.spice import ROOT, SpiceError, corner_files, run_deck

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# ---------------------------------------------------------------------------
# Bands
# ---------------------------------------------------------------------------
# F_LOW is one second of observation. The sampling comb is flat below
# the conversion rate, so OTA1's flicker noise is not cut there. With the
# chopper the comb peaks at 81 near 160 kHz against its mean of 9.2; the
# split lies above that lobe (a split at 100 kHz took 0.76 of a 1/f
# spectrum's whole comb, one at 1 MHz 1.03).
F_LOW = 1.0
F_SPLIT = 1e6               # the comb below, its mean (the samples' sum of squares) above
F_HIGH = 1e10
POINTS_PER_DECADE = 40
PHASE_S = 100e-9            # 10 MHz phase clock

# ---------------------------------------------------------------------------
# Hold stage
# ---------------------------------------------------------------------------
C_HOLD = 3e-12              # Cha, Chb
C_REFERENCE = 3e-12         # Cr, OTA2's other input


# ---------------------------------------------------------------------------
# kT/C
# ---------------------------------------------------------------------------
def kelvin(temp_c):
    if not math.isfinite(temp_c) or temp_c <= -ZERO_CELSIUS:
        raise ValueError(f"temperature {temp_c} C")
    return temp_c + ZERO_CELSIUS


def ktc_rms(capacitance, temp_c):
    """sqrt(kT/C) in V."""
    return math.sqrt(BOLTZMANN * kelvin(temp_c) / capacitance)


def rss(*parts):
    return math.sqrt(sum(part * part for part in parts))


def scaled(cap_scale, p=charge.Params()):
    """The drawn capacitors of p at a corner's capacitance; Cx is wiring."""
    if not math.isfinite(cap_scale) or cap_scale <= 0:
        raise ValueError(f"capacitance scale {cap_scale}")
    return charge.Params(c1=p.c1 * cap_scale, c2=p.c2 * cap_scale, c3=p.c3 * cap_scale, cx=p.cx)


def _pass_events(bits, ca, cb):
    """(C of the kT*C charge, share of it reaching Z) for one pass.

    A holds the reference; reach[k] is the part of a charge in the pool
    at slot k's share that ends on C3, through every later halving.
    """
    cap = {"A": ca, "B": cb}
    pool = ca + cb
    transfer = ["B" if slot % 2 else "A" for slot in range(1, charge.BITS + 1)]
    keep = ["A" if name == "B" else "B" for name in transfer]

    reach = np.zeros((charge.BITS + 1,) + bits.shape[1:])
    for k in reversed(range(charge.BITS)):
        reach[k] = bits[k] * cap[transfer[k]] / pool + cap[keep[k]] / pool * reach[k + 1]

    events = [(ca, reach[0])]                                   # A's top frozen at Vr
    for k in range(charge.BITS):
        empty = "B" if k == 0 else transfer[k - 1]
        events.append((cap[empty], reach[k]))                   # emptied partner leaves Vcm
        events.append((ca * cb / pool, bits[k] - reach[k + 1]))  # join opens: +q on T, -q kept
        events.append((cap[transfer[k]], 1 - bits[k]))          # 0-bit: T leaves Vcm, then meets X
        events.append((cap[transfer[k]], np.ones_like(reach[k])))   # T leaves X
    return events


def core_events(code, p=charge.Params()):
    """(C, reach) of every kT*C charge of the core; OUT1 moves by reach*q/(C1+C2)."""
    bits = charge.code_bits(code)
    one = np.ones(bits.shape[1:])
    events = [(p.c3 + p.cx, one)]                               # RE: rst opens on C3 and X
    events += _pass_events(bits, p.c1, p.c2)
    events += _pass_events(bits, p.c2, p.c1)                    # SE: C1 and C2 exchanged
    events += [(p.c1, one), (p.c2, one)]                        # O1: tops leave Vcm, join X
    return events


def core_ktc_variance(code, temp_c, p=charge.Params()):
    """Variance at OUT1 (V^2) of the core's kT/C for one code or an array."""
    kt = BOLTZMANN * kelvin(temp_c)
    total = sum(kt * capacitance * reach ** 2 for capacitance, reach in core_events(code, p))
    return total / (p.c1 + p.c2) ** 2


def worst_code(variances):
    """(code, value) of the largest of the per-code variances."""
    values = np.asarray(variances, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("per-code variances must be finite and present")
    code = int(np.argmax(values))
    return code, float(values[code])


# ---------------------------------------------------------------------------
# OTA noise referred to OUT
# ---------------------------------------------------------------------------
def transfer_weights(p=charge.Params()):
    """C_T/(C1+C2) of the 20 transfers: pass 1 C2 first, pass 2 C1 first."""
    first = [p.c2 if slot % 2 else p.c1 for slot in range(1, charge.BITS + 1)]
    second = [p.c1 if slot % 2 else p.c2 for slot in range(1, charge.BITS + 1)]
    return np.array(first + second) / (p.c1 + p.c2)


def offset_gain(p=charge.Params()):
    """OUT1 per volt of a slow OTA1 input error without the chopper: (20 Cu + C1 + C2 + C3)/(C1 + C2)."""
    # Cx enters at RE and at O2 with opposite signs.
    return transfer_weights(p).sum() + 1 + p.c3 / (p.c1 + p.c2)


def offset_events(p=charge.Params()):
    """(t, w, s) of the freezes of OTA1's input error in a conversion.

    t: end of the freeze's half-phase, from the start of RE; w: OUT1 per
    volt of the error there, from charge.py (RE -Cx/S, a transfer C_T/S,
    O2 1 + (C3 + Cx)/S, S = C1 + C2); s: the chopper's sign there.  The
    toggle freezes nothing, as X holds C3 + Cx alone.
    """
    s = p.c1 + p.c2
    points = ([charge.RE_FREEZE]
              + [charge.transfer_end(n, slot) for n in (1, 2) for slot in range(1, charge.BITS + 1)]
              + [charge.O2_FREEZE])
    times = np.array([(phase + (half + 1) / 2) * PHASE_S for phase, half in points])
    weights = np.concatenate([[-p.cx / s], transfer_weights(p), [1 + (p.c3 + p.cx) / s]])
    signs = np.array([charge.chopper_sign(*point) for point in points])
    return times, weights, signs


def comb(frequency, p=charge.Params(), chopper=True):
    """|sum_k s_k w_k exp(-j 2 pi f t_k)|^2, OUT1 power per input power at f."""
    times, weights, signs = offset_events(p)
    amplitude = weights * signs if chopper else weights
    turns = np.multiply.outer(np.asarray(frequency, dtype=float), times)
    return np.abs(np.exp(-2j * np.pi * turns) @ amplitude) ** 2


def _band(frequency, density, low, high):
    """(frequency, density^2) from low to high, both on the grid."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density differ in length")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0) and np.all(np.diff(frequency) > 0)):
        raise ValueError("density not finite or negative, or frequency not rising")
    edges = [np.flatnonzero(np.isclose(frequency, edge, rtol=1e-6)) for edge in (low, high)]
    if not all(edge.size == 1 for edge in edges):
        raise ValueError(f"band {low:g}..{high:g} Hz is not on the frequency grid")
    band = slice(edges[0][0], edges[1][0] + 1)
    return frequency[band], density[band] ** 2


def _trapezoid(x, y):
    return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2))


def band_rms(frequency, density, low, high):
    """sqrt of the integral of density^2 from low to high, both on the grid."""
    return math.sqrt(_trapezoid(*_band(frequency, density, low, high)))


def comb_rms(frequency, density, low, high, p=charge.Params(), chopper=True):
    """sqrt of the integral of density^2 * comb from low to high: OUT1's rms."""
    frequency, power = _band(frequency, density, low, high)
    return math.sqrt(_trapezoid(frequency, power * comb(frequency, p, chopper)))


# ---------------------------------------------------------------------------
# Estimate
# ---------------------------------------------------------------------------
FIGURES = (
    "transfer_ota1_low_uv",     # OTA1 across T, F_LOW..F_SPLIT: its input noise
    "transfer_ota1_high_uv",    # OTA1 across T, F_SPLIT..F_HIGH
    "o2_ota1_uv",               # OTA1 across the tracking capacitor, F_SPLIT..F_HIGH
    "hold_ota2_uv",             # OTA2 at OUT in hold, F_SPLIT..F_HIGH
    "hold_switch_uv",           # hold-loop switches at OUT, F_SPLIT..F_HIGH
)
# (Hz, V/sqrt(Hz)) of OTA1 across T on the grid from F_LOW to F_SPLIT,
# whose rms is transfer_ota1_low_uv
LOW_DENSITY = "transfer_ota1_low_density"


def _volts(figures):
    volts = {}
    for name in FIGURES:
        if name not in figures:
            raise ValueError(f"noise figure {name} is missing")
        try:
            value = float(figures[name])
        except (TypeError, ValueError):
            raise ValueError(f"noise figure {name} is not a number: {figures[name]!r}") from None
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"noise figure {name} is {value}")
        volts[name] = value * 1e-6
    return volts


def _low_density(figures, low_v):
    """(frequency, density) of OTA1's low band, checked against its rms."""
    if LOW_DENSITY not in figures:
        raise ValueError(f"noise density {LOW_DENSITY} is missing")
    try:
        frequency, density = (np.asarray(column, dtype=float) for column in figures[LOW_DENSITY])
    except (TypeError, ValueError):
        raise ValueError(f"noise density {LOW_DENSITY} is not (frequency, density)") from None
    rms = band_rms(frequency, density, F_LOW, F_SPLIT)
    if not math.isclose(rms, low_v, rel_tol=1e-3, abs_tol=1e-12):
        raise ValueError(f"{LOW_DENSITY} integrates to {rms * 1e6:.4g} uV, "
                         f"transfer_ota1_low_uv is {low_v * 1e6:.4g}")
    return frequency, density


def combine(figures, temp_c, cap_scale=1.0, chopper=True):
    """Held-output noise and its parts in uVrms from measure()'s figures, at temp_c.

    chopper=False gives the flicker part of the same OTA1 without its chopper.
    """
    volts = _volts(figures)
    frequency, density = _low_density(figures, volts["transfer_ota1_low_uv"])
    p = scaled(cap_scale)

    # core kT/C, worst code
    _, ktc_variance = worst_code(core_ktc_variance(np.arange(2 ** charge.BITS), temp_c, p))

    # OTA1 sampled at 20 transfers and at the freeze
    weights = transfer_weights(p)
    ota1 = rss(math.sqrt(np.sum(weights ** 2)) * volts["transfer_ota1_high_uv"], volts["o2_ota1_uv"])

    # track-and-hold
    hold = rss(
        ktc_rms(C_HOLD * cap_scale, temp_c),                    # tracking capacitor frozen
        ktc_rms(C_REFERENCE * cap_scale, temp_c),               # Cr frozen after the swap
        volts["hold_ota2_uv"],
        volts["hold_switch_uv"],
    )

    # OTA1's flicker through the sampling comb of its freezes. Both OTAs
    # are one cell at one bias and output level, so OTA2's input noise
    # below F_SPLIT is taken from OTA1's, at weight 1.
    flicker = rss(comb_rms(frequency, density, F_LOW, F_SPLIT, p, chopper), volts["transfer_ota1_low_uv"])

    parts = {
        "noise_ktc_uvrms": math.sqrt(ktc_variance),
        "noise_ota1_uvrms": ota1,
        "noise_hold_uvrms": hold,
        "noise_flicker_uvrms": flicker,
    }
    total = {"noise_uvrms": rss(*parts.values())}
    return {name: value * 1e6 for name, value in {**total, **parts}.items()}


# ---------------------------------------------------------------------------
# ngspice raw files
# ---------------------------------------------------------------------------
def read_raw(path):
    """(names, data[point, variable]) of a binary ngspice raw file, one real plot."""
    blob = Path(path).read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path}: not a binary raw file")
    lines = blob[:marker].decode(errors="replace").splitlines()
    fields = {line.split(":")[0]: line.split(":", 1)[1].strip() for line in lines if ":" in line}
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
    except (KeyError, ValueError, IndexError):
        raise SpiceError(f"{path}: unreadable raw header") from None
    if fields.get("Flags") != "real":
        raise SpiceError(f"{path}: expected a real plot, found {fields.get('Flags')}")
    values = np.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if values.size != count * points:
        raise SpiceError(f"{path}: {values.size} values for {points} points of {count}")
    return names, values.reshape(points, count)


def device_densities(names, data):
    """{device: output noise density} from a noise1 plot, without sub-generators."""
    output = {name[len("onoise_"):]: index for index, name in enumerate(names)
              if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = {}
    for name, index in output.items():
        cuts = [i for i, letter in enumerate(name) if letter == "_"]
        if not any(name[:cut] in output for cut in cuts):
            devices[name] = data[:, index]
    return devices


def group_rms(frequency, devices, member, low, high):
    """rms over a band of the devices for which member(name) holds."""
    return rss(*(band_rms(frequency, density, low, high)
                 for name, density in devices.items() if member(name)))


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
CORE_ENABLES = sequence.ENABLES[:14]
HOLD_ENABLES = sequence.ENABLES[14:23] + ("wi",)       # heal_th's port order

# A plate floats when none of its own switches is closed.
PLATES = {
    "c1t": ("t1v", "t1x"), "c2t": ("t2v", "t2x"),
    "c1b": ("b1r", "b1v", "b1o"), "c2b": ("b2r", "b2v", "b2o"), "c3b": ("b3o", "b3v"),
    "ta": ("hav", "hax"), "tb": ("hbv", "hbx"), "ba": ("hai", "hao"), "bb": ("hbi", "hbo"),
    "xr": ("hr",),
}

STATES = {
    "transfer": sequence.enables(2, 1, 1023, 0),    # slot 1, quarter 4: C2 on X, Cha holds OUT
    "o2": sequence.enables(sequence.O2[-1], 0, 1023, 0),         # O2: C1 || C2 in feedback, Chb tracks OUT1
}


# name: (state, its deck under benches/); hold takes the transfer state
DECKS = {"transfer": "transfer", "o2": "o2", "hold": "transfer"}


def _heal_th_nodes():
    """Node names inside heal_th's subcircuit."""
    text = (ROOT / "cells" / "heal_th.spice").read_text()
    found = re.search(r"^\.subckt\s+heal_th\b(.*?)^\.ends\b", text, re.M | re.I | re.S)
    if not found:
        raise SpiceError("cells/heal_th.spice has no heal_th subcircuit")
    return set(re.findall(r"[A-Za-z_]\w*", found.group(1)))


def check_deck(name, text):
    """The deck's enables, floating plates and grid against the model's.

    Each ve_ source must close exactly the switches of the deck's state in
    model/sequence.py, an inductor must hold every plate that floats there
    and no other, each hold-stage node it names (xth.NODE) must be one of
    heal_th's, and the .noise grid must be POINTS_PER_DECADE from F_LOW to
    F_HIGH, as the comb and the band integrals assume.
    """
    on = STATES[DECKS[name]]
    levels = dict(re.findall(r"^ve_(\w+)\s+e_\w+\s+0\s+\{(vdd|0)\}", text, re.M))
    if set(levels) != set(CORE_ENABLES + HOLD_ENABLES):
        raise SpiceError(f"noise_{name}: enables {sorted(levels)} are not the core's and hold stage's")
    closed = {switch for switch, level in levels.items() if level == "vdd"}
    if closed != on & set(levels):
        raise SpiceError(f"noise_{name}: closes {sorted(closed)}, the {DECKS[name]} state "
                         f"{sorted(on & set(levels))}")
    held = set(re.findall(r"^l(\w+)\s+\S+\s+vcm\s+1e12\s*$", text, re.M))
    floating = {node for node, switches in PLATES.items() if not set(switches) & on}
    if held != floating:
        raise SpiceError(f"noise_{name}: holds plates {sorted(held)}, {sorted(floating)} float")
    inner = set(re.findall(r"\bxth\.(\w+)", text))
    missing = inner - _heal_th_nodes()
    if missing:
        raise SpiceError(f"noise_{name}: heal_th has no node {', '.join(sorted(missing))}")
    grid = re.search(r"^noise\s+\S+\s+vcms\s+dec\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M)
    if not grid or [float(word) for word in grid.groups()] != [POINTS_PER_DECADE, F_LOW, F_HIGH]:
        raise SpiceError(f"noise_{name}: its .noise grid is not {POINTS_PER_DECADE} a decade "
                         f"from {F_LOW:g} to {F_HIGH:g} Hz")


def deck_body(name):
    """benches/noise_NAME.sp as run_deck's body, checked."""
    body = bench_body(f"benches/noise_{name}.sp")
    check_deck(name, body)
    return body


def _spectra(workdir, name, total_uv):
    """Device densities of a run, checked against ngspice's own total."""
    # For the kit's OSDI models ngspice's integrated figure of a device
    # (its noise2 plot) is several times the integral of that device's
    # density, while its total is right, so the densities are integrated
    # here.
    raw = Path(workdir) / f"{name}.raw"
    names, data = read_raw(raw)
    frequency = data[:, names.index("frequency")]
    devices = device_densities(names, data)
    whole = band_rms(frequency, data[:, names.index("onoise_spectrum")], F_LOW, F_HIGH) * 1e6
    summed = group_rms(frequency, devices, lambda device: True, F_LOW, F_HIGH) * 1e6
    if not (math.isclose(whole, total_uv, rel_tol=0.01) and math.isclose(summed, whole, rel_tol=0.01)):
        raise SpiceError(f"{name}: {whole:.2f} uV integrated, {summed:.2f} uV over devices, "
                         f"{total_uv:.2f} uV from ngspice")
    raw.unlink()
    return frequency, devices


def measure(workdir, header, netlist):
    """Run the .noise decks in workdir; return rms figures in uV and cap_scale."""
    spectra = {}
    for name in DECKS:
        extra = name == "hold"                  # the hold deck also reads the capacitance
        expect = (f"{name}_total_uv", f"{name}_out1_v", f"{name}_out_v")
        figures = run_deck(f"noise_{name}", deck_body(name), workdir, header, netlist,
                           expect=expect + (("cap_scale",) if extra else ()))
        for level in expect[1:]:
            if not 0.45 < figures[level] < 0.65:
                raise SpiceError(f"noise_{name}: {level} {figures[level]:.3f} V, not near 0.55 V")
        if extra:
            cap_scale = figures["cap_scale"]
        spectra[name] = _spectra(workdir, name, figures[expect[0]])

    def ota1(device):
        return ".xota1." in device

    def ota2(device):
        return ".xth.xota." in device

    def others(device):
        return not (ota1(device) or ota2(device))

    figures = {}
    frequency, devices = spectra["transfer"]
    figures["transfer_ota1_low_uv"] = group_rms(frequency, devices, ota1, F_LOW, F_SPLIT)
    low = (frequency >= F_LOW * (1 - 1e-6)) & (frequency <= F_SPLIT * (1 + 1e-6))
    power = [spectrum[low] ** 2 for name, spectrum in devices.items() if ota1(name)]
    if not power:
        raise SpiceError("no device of OTA1 in the transfer run")
    low_density = (frequency[low], np.sqrt(np.sum(power, axis=0)))
    figures["transfer_ota1_high_uv"] = group_rms(frequency, devices, ota1, F_SPLIT, F_HIGH)
    figures["transfer_switch_uv"] = group_rms(frequency, devices, others, F_SPLIT, F_HIGH)
    # The kit's rppd is an r3_cmc instance nr1. Its body thermal and 1/f
    # generators are in the per-device list, and the Miller-zero resistor
    # is one of OTA1's larger parts across T (45 of 173 uV at ff_1v32_105).
    figures["transfer_rppd_uv"] = group_rms(
        frequency, devices, lambda device: ota1(device) and device.endswith(".nr1"), F_LOW, F_HIGH)
    if figures["transfer_rppd_uv"] <= 0:
        raise SpiceError("the rppd resistors of heal_ota are silent in .noise")

    # Below F_SPLIT X and X2 act as the floating nodes they are in the
    # circuit: a .noise run sees their leak as a conductance and the shot
    # noise of leak and gate currents as a charge that grows without a
    # reset, which swamps OUT1 and OUT below a few kHz at 105 C.  Those
    # runs are read above F_SPLIT only.
    frequency, devices = spectra["o2"]
    figures["o2_ota1_uv"] = group_rms(frequency, devices, ota1, F_SPLIT, F_HIGH)
    figures["o2_switch_uv"] = group_rms(frequency, devices, others, F_SPLIT, F_HIGH)
    frequency, devices = spectra["hold"]
    figures["hold_ota2_uv"] = group_rms(frequency, devices, ota2, F_SPLIT, F_HIGH)
    figures["hold_switch_uv"] = group_rms(
        frequency, devices, lambda device: not ota2(device), F_SPLIT, F_HIGH)

    figures = {name: value * 1e6 for name, value in figures.items()}
    figures["cap_scale"] = cap_scale
    figures[LOW_DENSITY] = low_density
    return figures


def estimate(figures, temp_c):
    """combine()'s figures, and the flicker part without the chopper as a check."""
    values = combine(figures, temp_c, figures["cap_scale"])
    unchopped = combine(figures, temp_c, figures["cap_scale"], chopper=False)
    values["noise_flicker_unchopped_uvrms"] = unchopped["noise_flicker_uvrms"]
    return values


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------
def main():
    try:
        header, netlist = corner_files()
        workdir = Path(os.environ["SIGNOFF_DIR"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        start = time.perf_counter()
        figures = measure(workdir, header, netlist)
        seconds = time.perf_counter() - start
        values = estimate(figures, temp_c)
    except (SpiceError, KeyError, ValueError, OSError) as failure:
        print(f"noise: {failure}", file=sys.stderr)
        return 1
    lines = [f"{name} = {value:.4g}" for name, value in {**figures, **values}.items() if name != LOW_DENSITY]
    (workdir / "noise.txt").write_text("\n".join(lines) + f"\nngspice_s = {seconds:.1f}\n")
    for name, value in values.items():
        print(f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
