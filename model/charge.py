# ---------------------------------------------------------------------------
# charge.py : slot-level charge equations of one HEAL conversion
# ---------------------------------------------------------------------------
"""Charge model of the two-pass conversion, bit slot by bit slot.

Signs: a capacitor's charge Q = C * (bottom - top) is its signal.  Z is the
charge of OTA1's summing node X without the capacitor that transfers,
Z = (C3 + Cx) * (Vx - Vcm) - C3 * u, with u = OUT1 - Vcm and
Vx - Vcm = Vos - u / A(OUT1).

OTA1's chopper (cs straight, cx crossed in model/sequence.py) gives Vos
the value of its state.  X floats from RE to the end of O2, so Z is
conserved across a toggle while X moves to Vcm + Vos of the new state;
Vos counts only where a freeze takes X's charge: at RE, at the end of
each transfer and at the end of O2, each with the state of its
half-phase.

Every function takes one code or an array of codes.
"""

from dataclasses import dataclass

import numpy as np

from model import sequence

BITS = 10
CODES = 2 ** BITS
VCM = 0.3
VR_SPAN = 0.5               # Vr - Vcm
LSB = VR_SPAN / CODES
FLOAT_NS = 150              # a holder floats from its transfer to the next share


@dataclass(frozen=True)
class Params:
    c1: float = 3e-12                   # C1
    c2: float = 3e-12                   # C2
    c3: float = 6e-12                   # C3
    cx: float = 0.3e-12                 # parasitic on X
    gain: float = 1e9                   # OTA1 DC gain where no table is given
    gain_table: tuple = ()              # ((OUT1 level, gain), ...) of OTA1
    vos1: float = 0.0                   # OTA1 input offset, chopper straight (cs)
    vos1_crossed: float | None = None   # chopper crossed (cx); None: vos1, as an OTA without a chopper
    vos2: float = 0.0                   # OTA2 input offset
    gain2_table: tuple = ()             # ((OUT level, gain), ...) of OTA2
    hold_feedback: float = 1.0          # C_hold / (C_hold + C_X2)
    q_share: float = 0.0                # charge added to the pair at each share
    q_top1: float = 0.0                 # T's top event, b = 1
    q_top0: float = 0.0                 # T's top event, b = 0
    residue: tuple = ()                 # ((T level, share left on T), ...)
    leak: tuple = ()                    # ((holder level, charge per float), ...)
    passes: int = 2


def code_bits(code):
    """Bits of slots 1..10, MSB first, as an array (slot, code)."""
    code = np.asarray(code)
    return np.array([(code >> (BITS - slot)) & 1 for slot in range(1, BITS + 1)])


def ideal_output(code, vcm=VCM):
    """Vcm + Vr' * sum(b_i 2^-i), i = 1 for the MSB."""
    weights = 2.0 ** -np.arange(1, BITS + 1)
    return vcm + VR_SPAN * np.tensordot(weights, code_bits(code), axes=1)


# ---------------------------------------------------------------------------
# tables measured on the blocks
# ---------------------------------------------------------------------------
def _table(table, x, log_y=False):
    """Linear interpolation in a ((x, y), ...) table, ends held."""
    xs, ys = (np.array(column, dtype=float) for column in zip(*sorted(table)))
    if log_y:
        return np.exp(np.interp(x, xs, np.log(ys)))
    return np.interp(x, xs, ys)


def ota1_gain(p, u):
    return _table(p.gain_table, VCM + u, log_y=True) if p.gain_table else p.gain


def ota2_gain(p, out):
    return _table(p.gain2_table, out, log_y=True) if p.gain2_table else p.gain


def transfer_residue(p, level):
    """Share of T's charge still on T when its top leaves X."""
    return _table(p.residue, np.abs(level)) if p.residue else 0.0


def holder_leak(p, level):
    """Charge a holder gains while it floats, at its plate level.

    Piecewise linear through the measured levels and through zero at
    level 0, where the plate sits at Vcm like its off switches' far sides.
    """
    if not p.leak:
        return 0.0
    return _table(((0.0, 0.0),) + tuple(p.leak), level)


# ---------------------------------------------------------------------------
# OTA1's chopper, read from the sequence
# ---------------------------------------------------------------------------
RE_FREEZE = (sequence.RE1, 1)           # rst opens at the end of RE
O2_FREEZE = (sequence.O2[-1], 1)        # OUT1 is taken at the end of O2


def transfer_end(pass_number, slot):
    """Half-phase at whose end T leaves X: quarter 4 of the slot."""
    base = sequence.BASE1 if pass_number == 1 else sequence.BASE2
    return base + 2 * (slot - 1) + 1, 1


def chopper_sign(phase, half):
    """+1 where the sequence closes cs, -1 where it closes cx."""
    on = sequence.enables(phase, half, 0, 0) & {"cs", "cx"}
    if len(on) != 1:
        raise ValueError(f"OTA1's chopper is {sorted(on) or 'open'} at half-phase {phase}.{half}")
    return 1 if on == {"cs"} else -1


def ota1_offset(p, at):
    """Vos of OTA1 in the chopper state of half-phase at."""
    vos = p.vos1 if chopper_sign(*at) > 0 or p.vos1_crossed is None else p.vos1_crossed
    if not isinstance(vos, (int, float)) or not np.isfinite(vos):
        raise ValueError(f"OTA1 offset {vos!r} at half-phase {at[0]}.{at[1]}")
    return vos


# ---------------------------------------------------------------------------
# X node
# ---------------------------------------------------------------------------
def _solve_u(p, vos, z_target, c_extra, c_feedback=None, iterations=4):
    """u such that the X node, with c_extra on it too, holds z_target.

    (C3 + Cx + c_extra)(Vos - u/A(u)) - Cf u = z_target, Cf = C3 during
    the passes; A depends on u, so the solution is iterated.
    """
    c_feedback = p.c3 if c_feedback is None else c_feedback
    c_node = p.c3 + p.cx + c_extra
    u = (c_node * vos - z_target) / c_feedback
    for _ in range(iterations):
        u = (c_node * vos - z_target) / (c_node / ota1_gain(p, u) + c_feedback)
    return u


def _z_of(p, vos, u):
    return (p.c3 + p.cx) * (vos - u / ota1_gain(p, u)) - p.c3 * u


def _pass(p, z, bits, swapped):
    """One reference phase and ten bit slots; returns the new Z.

    A chopper toggle in a share leaves Z as it is: X holds C3 + Cx alone.
    """
    cap = {"A": p.c2 if swapped else p.c1, "B": p.c1 if swapped else p.c2}
    total = cap["A"] + cap["B"]
    shape = np.shape(z)
    charge = {"A": np.full(shape, cap["A"] * VR_SPAN), "B": np.zeros(shape)}
    transfer_prev = None

    for slot in range(1, BITS + 1):
        bit = bits[slot - 1]
        empty = "B" if slot == 1 else transfer_prev
        charge[empty] = np.zeros(shape)

        # share on the top plates
        pool = charge["A"] + charge["B"] + p.q_share
        charge = {name: pool * cap[name] / total for name in cap}

        # transfer or empty; T meets X in either case
        transfer = "B" if slot % 2 else "A"
        holder = "A" if transfer == "B" else "B"
        level = charge[transfer] / cap[transfer]
        delivered = charge[transfer] * (1 - transfer_residue(p, level))
        q = np.where(bit == 1, delivered + p.q_top1, p.q_top0)
        vos = ota1_offset(p, transfer_end(2 if swapped else 1, slot))
        u = _solve_u(p, vos, z - q, cap[transfer])
        z = _z_of(p, vos, u)

        # the holder floats until the next share
        charge[holder] = charge[holder] + holder_leak(p, charge[holder] / cap[holder])
        charge[transfer] = np.zeros(shape)
        transfer_prev = transfer
    return z


def core_output(code, p=Params()):
    """OUT1 - Vcm at the end of O2."""
    bits = code_bits(code)
    shape = np.shape(code)

    # RE: OTA1 a follower, C3 shorted, u = Vx - Vcm
    vos = ota1_offset(p, RE_FREEZE)
    gain_re = ota1_gain(p, vos)
    u_re = vos * gain_re / (1 + gain_re)
    z = np.full(shape, (p.c3 + p.cx) * u_re - p.c3 * u_re)

    z = _pass(p, z, bits, swapped=False)
    if p.passes == 2:
        z = _pass(p, z, bits, swapped=True)

    # O2: C3 to Vcm, C1 || C2 from X to OUT1
    s = p.c1 + p.c2
    u = _solve_u(p, ota1_offset(p, O2_FREEZE), z, s, c_feedback=s)
    return u if p.passes == 2 else u * s / p.c3


def hold_output(out1, p=Params()):
    """Flip-around hold of OUT1 - Vcm, referred to the hold stage's Vcm."""
    loop = p.hold_feedback * ota2_gain(p, VCM + out1)
    return out1 * loop / (1 + loop) + p.vos2


def convert(code, p=Params()):
    """Held output voltage (relative to Vcm) for one code or an array."""
    out = hold_output(core_output(code, p), p)
    return float(out) if np.ndim(out) == 0 else out


def transfer_curve(p=Params(), codes=None):
    codes = np.arange(CODES) if codes is None else np.asarray(codes)
    return convert(codes, p)


def endpoint_error_lsb(outputs):
    """Error of every code against the line through codes 0 and 1023."""
    outputs = np.asarray(outputs, dtype=float)
    if outputs.size != CODES:
        raise ValueError("need all 1024 codes")
    step = (outputs[-1] - outputs[0]) / (CODES - 1)
    line = outputs[0] + step * np.arange(CODES)
    return (outputs - line) / step


def inl_dnl(outputs):
    err = endpoint_error_lsb(outputs)
    step = (outputs[-1] - outputs[0]) / (CODES - 1)
    dnl = np.diff(outputs) / step - 1
    return float(np.max(np.abs(err))), float(np.max(np.abs(dnl)))
