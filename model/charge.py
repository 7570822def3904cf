# ---------------------------------------------------------------------------
# charge.py : slot-level charge equations of one HEAL conversion
# ---------------------------------------------------------------------------
"""Charge model of the two-pass conversion, bit slot by bit slot.

Signs: a capacitor's charge Q = C * (bottom - top) is its signal.  Z is the
charge of OTA1's summing node X without the capacitor that transfers,
Z = (C3 + Cx) * (Vx - Vcm) - C3 * u, with u = OUT1 - Vcm and
Vx - Vcm = Vos - u / A.
"""

from dataclasses import dataclass

import numpy as np

BITS = 10
VR_SPAN = 0.5               # Vr - Vcm
LSB = VR_SPAN / 2 ** BITS


@dataclass(frozen=True)
class Params:
    c1: float = 3e-12                   # C1
    c2: float = 3e-12                   # C2
    c3: float = 6e-12                   # C3
    cx: float = 0.3e-12                 # parasitic on X
    gain: float = 1e9                   # OTA1 DC gain
    vos1: float = 0.0                   # OTA1 input offset
    vos2: float = 0.0                   # OTA2 input offset
    q_share: float = 0.0                # charge added to the pair at each share
    q_top1: float = 0.0                 # T's top event, b = 1
    q_top0: float = 0.0                 # T's top event, b = 0
    passes: int = 2


def code_bits(code):
    return [(code >> (BITS - slot)) & 1 for slot in range(1, BITS + 1)]


def ideal_output(code, vcm=0.3):
    """Vcm + Vr' * sum(b_i 2^-i), i = 1 for the MSB."""
    return vcm + VR_SPAN * sum(b * 2.0 ** -i for i, b in enumerate(code_bits(code), 1))


def _solve_u(p, z_target, c_extra):
    """u such that Z(u) + c_extra * (Vx - Vcm) equals z_target."""
    # Z(u) + c_extra (Vos - u/A) = (C3 + Cx + c_extra) Vos - u ((C3 + Cx + c_extra)/A + C3)
    c_node = p.c3 + p.cx + c_extra
    return (c_node * p.vos1 - z_target) / (c_node / p.gain + p.c3)


def _z_of(p, u):
    return (p.c3 + p.cx) * (p.vos1 - u / p.gain) - p.c3 * u


def _pass(p, z, code, swapped):
    """One reference phase and ten bit slots; returns the new Z."""
    cap = {"A": p.c2 if swapped else p.c1, "B": p.c1 if swapped else p.c2}
    total = cap["A"] + cap["B"]
    charge = {"A": cap["A"] * VR_SPAN, "B": 0.0}
    transfer_prev = None

    for slot, bit in enumerate(code_bits(code), 1):
        empty = "B" if slot == 1 else transfer_prev
        charge[empty] = 0.0

        # share on the top plates
        pool = charge["A"] + charge["B"] + p.q_share
        charge = {name: pool * cap[name] / total for name in cap}

        # transfer or empty, then T meets X in either case
        transfer = "B" if slot % 2 else "A"
        q = charge[transfer] + p.q_top1 if bit else p.q_top0
        u = _solve_u(p, z - q, cap[transfer])
        z = _z_of(p, u)
        charge[transfer] = 0.0
        transfer_prev = transfer
    return z


def convert(code, p=Params()):
    """Held output voltage (relative to Vcm) for one code."""
    # RE: OTA1 a follower, C3 shorted, u = Vx - Vcm
    u_re = p.vos1 * p.gain / (1 + p.gain)
    z = (p.c3 + p.cx) * u_re - p.c3 * u_re

    z = _pass(p, z, code, swapped=False)
    if p.passes == 2:
        z = _pass(p, z, code, swapped=True)

    # O2: C3 to Vcm, C1 || C2 from X to OUT1
    s = p.c1 + p.c2
    c_node = p.c3 + p.cx + s
    u = (c_node * p.vos1 - z) / (c_node / p.gain + s)
    out1 = u if p.passes == 2 else u * s / p.c3
    return out1 + p.vos2


def transfer_curve(p=Params(), codes=None):
    codes = np.arange(2 ** BITS) if codes is None else np.asarray(codes)
    return np.array([convert(int(c), p) for c in codes])


def endpoint_error_lsb(outputs):
    """Error of every code against the line through codes 0 and 1023."""
    outputs = np.asarray(outputs, dtype=float)
    if outputs.size != 2 ** BITS:
        raise ValueError("need all 1024 codes")
    step = (outputs[-1] - outputs[0]) / (2 ** BITS - 1)
    line = outputs[0] + step * np.arange(2 ** BITS)
    return (outputs - line) / step


def inl_dnl(outputs):
    err = endpoint_error_lsb(outputs)
    step = (outputs[-1] - outputs[0]) / (2 ** BITS - 1)
    dnl = np.diff(outputs) / step - 1
    return float(np.max(np.abs(err))), float(np.max(np.abs(dnl)))
