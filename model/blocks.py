# ---------------------------------------------------------------------------
# blocks.py : block benches that give the model its parameters
# ---------------------------------------------------------------------------
"""Block parameters of one corner, measured through the corner's netlist.

    ota       benches/model_ota.sp: heal_ota open loop, gain over the
              output level, offsets of two instances (OTA1 and OTA2 draw
              their own mismatch)
    transfer  heal_dac driven through RE and its first slot by the
              enables of model/sequence.py: the share of a transfer that
              has not reached C3 when T would leave X, at three levels
    inject    benches/inject.sp: charge a share leaves, the top event's
              b = 1 against b = 0 difference
    leak      benches/leak.sp: charge a floating holder gains in 150 ns,
              at its lowest and at mid level
"""

import json
import re
from pathlib import Path

from model import sequence
from model.spice import ROOT, SpiceError, run_deck

HALF_NS = 50                        # half-phase of the 10 MHz phase clock
EDGE_NS = 0.2                       # enable edges, as the rig's bridges
IDLE_NS = 300                       # idle before RE: the loop settles
LONG_NS = 700                       # T held on X, for the settled line
AFTER_NS = 20                       # T reset begins; nothing after it is read

# T's level after the first share, one fixture each; vr = vcm + 2 * level
TRANSFER_LEVELS = (0.25, 0.125, 0.0625)
OTA_LEVELS = (0.25, 0.35, 0.45, 0.55, 0.65, 0.75, 0.85)


# ---------------------------------------------------------------------------
# OTA open loop
# ---------------------------------------------------------------------------
def ota_levels(body):
    """OUT levels of the OTA deck's gain loop, in its order."""
    found = re.search(r"^foreach lv ([-+.\d ]+)$", body, re.M)
    if not found:
        raise SpiceError("benches/model_ota.sp: no 'foreach lv' list of OUT levels")
    return tuple(float(word) for word in found.group(1).split())


def ota_gain_table(figures):
    """[(OUT level, gain)] from the echoed dB figures."""
    return [(level, 10 ** (figures[f"ota_gain_db_{k}"] / 20))
            for k, level in enumerate(OTA_LEVELS)]


# ---------------------------------------------------------------------------
# transfer through the core
# ---------------------------------------------------------------------------


def transfer_schedule():
    """[(start_ns, closed switches)]: idle, RE, slot 1, then T reset.

    Code 512 puts the MSB's transfer into slot 1; T is C2. Its fourth
    quarter, T on X, is held for LONG_NS, so the charge still on its way
    when the conversion would open T's top can be read off the same run.
    """
    code, sel = 512, 0
    steps = [(0.0, sequence.enables(0, 0, code, sel, converting=False))]
    t = IDLE_NS
    for phase, half in ((0, 0), (0, 1), (1, 0), (1, 1), (2, 0), (2, 1), (3, 0)):
        steps.append((t, sequence.enables(phase, half, code, sel)))
        t += LONG_NS if (phase, half) == (2, 1) else HALF_NS
    return steps


def transfer_marks():
    """Times (ns): before the transfer, the conversion's T opening, and
    two points on the settled line after it."""
    steps = transfer_schedule()
    q3 = steps[5][0]
    opening = q3 + 2 * HALF_NS
    return {"before": q3 - 1.0, "open": opening - 0.5,
            "line_a": opening + 300.0, "line_b": opening + LONG_NS - 50.0,
            "end": steps[-1][0] + AFTER_NS}


def pwl(steps, name, end_ns):
    """PWL of one enable: 0 or vdd, EDGE_NS edges at each change."""
    points = []
    level = None
    for start, closed in steps:
        new = 1 if name in closed else 0
        if level is None:
            points.append(f"0 {{{new}*vdd}}")
        elif new != level:
            points.append(f"{start:g}n {{{level}*vdd}} {start + EDGE_NS:g}n {{{new}*vdd}}")
        level = new
    points.append(f"{end_ns:g}n {{{level}*vdd}}")
    return "pwl(" + " ".join(points) + ")"


def transfer_body(levels=TRANSFER_LEVELS):
    marks = transfer_marks()
    lines = [
        '.include "$ROOT/cells/heal_th.spice"',
        '.include "$ROOT/cells/heal_dac.spice"',
        "vdd    vdd   0  {vdd}",
        "vvcm   vcm_s 0  {vcm}",
        "rvcm   vcm_s vcm 100",
        "vvcmh  vcmh_s 0 {vcm}",
        "rvcmh  vcmh_s vcmh 100",
    ]
    steps = transfer_schedule()
    ports = []
    for enable in sequence.ENABLES:            # heal_dac's port order
        lines.append(f"v{enable} {enable}s 0 {pwl(steps, enable, marks['end'])}")
        lines.append(f"r{enable} {enable}s {enable} 100")
        ports.append(enable)

    fixtures = [f"f{k}" for k in range(len(levels))]
    saves = []
    for name, level in zip(fixtures, levels):
        lines.append(f"* {name}: T at {level:g} V")
        lines.append(f"vvr_{name} vr_{name}s 0 {{vcm+{2 * level:g}}}")
        lines.append(f"rvr_{name} vr_{name}s vr_{name} 100")
        lines.append(f"iib1_{name} ib1_{name} 0 10u")
        lines.append(f"cib1_{name} ib1_{name} 0 1p")
        lines.append(f"iib2_{name} ib2_{name} 0 10u")
        lines.append(f"cib2_{name} ib2_{name} 0 1p")
        lines.append(f"x{name} out_{name} vr_{name} vcm vcmh ib1_{name} ib2_{name}")
        lines.append("+ " + " ".join(ports) + " vdd 0 heal_dac")
        lines.append(f"cl_{name} out_{name} 0 150f")
        saves += [f"v(x{name}.out1)", f"v(x{name}.c2t)", f"v(x{name}.c2b)"]

    # The run starts from its operating point: from zero, the OTAs' filtered
    # bias lines (100 kohm, 2 pF) were still settling at RE.
    # The settled line through two late points, taken back to the opening,
    # leaves out the slow drift of X by leakage at ff. reltol 1e-4 moved the
    # residues by under 1 % against 1e-5 at ss_1v08_m20, in two thirds of
    # the time.
    span = marks["line_b"] - marks["line_a"]
    back = marks["line_a"] - marks["open"]
    control = [".option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-13",
               ".save " + " ".join(saves), ".control",
               f"tran 0.2n {marks['end']:g}n 0 1n"]
    for name in fixtures:
        out1 = f"v(x{name}.out1)"
        control += [
            f"meas tran ub_{name} find {out1} at={marks['before']:g}n",
            f"meas tran uo_{name} find {out1} at={marks['open']:g}n",
            f"meas tran ua_{name} find {out1} at={marks['line_a']:g}n",
            f"meas tran uc_{name} find {out1} at={marks['line_b']:g}n",
            f"meas tran tt_{name} find v(x{name}.c2t) at={marks['before']:g}n",
            f"meas tran tb_{name} find v(x{name}.c2b) at={marks['before']:g}n",
            f"let settled = ua_{name} - (uc_{name} - ua_{name}) * {back / span:.6g}",
            f"let du = settled - ub_{name}",
            f"let left = settled - uo_{name}",
            f"let lv = tb_{name} - tt_{name}",
            f'echo "fig du_{name} = $&du"',
            f'echo "fig left_{name} = $&left"',
            f'echo "fig level_{name} = $&lv"',
        ]
    control.append(".endc")
    return "\n".join(lines + control)


def transfer_residue(figures, levels=TRANSFER_LEVELS):
    """[(level, r)]: share of T's charge not yet on C3 when T's top leaves X.

    OUT1's distance from its settled line at the opening, over the whole
    step. The RE phase does not charge C1 fully at the lower test
    references, so T's level is read, not assumed.
    """
    table = []
    for k in range(len(levels)):
        level, step = figures[f"level_f{k}"], figures[f"du_f{k}"]
        if level <= 0.01 or step <= 0:
            raise SpiceError(f"transfer fixture f{k}: T at {level} V moved OUT1 by {step} V")
        table.append((level, figures[f"left_f{k}"] / step))
    return table


# ---------------------------------------------------------------------------
# benches shared with sign-off
# ---------------------------------------------------------------------------
def bench_body(path):
    """A sign-off deck without its title line and .end."""
    lines = Path(ROOT, path).read_text().splitlines()[1:]
    body = [line for line in lines if line.strip().lower() != ".end"]
    return "\n".join(body).replace('echo "', 'echo "fig ')


# ---------------------------------------------------------------------------
# all blocks of a corner
# ---------------------------------------------------------------------------
def measure(workdir, header, netlist):
    """Run every block bench in workdir; return the model's parameters."""
    workdir = Path(workdir)
    ota_deck = bench_body("benches/model_ota.sp")
    if ota_levels(ota_deck) != OTA_LEVELS:
        raise SpiceError("benches/model_ota.sp: its OUT levels are not OTA_LEVELS")
    ota = run_deck("ota", ota_deck, workdir, header, netlist,
                   expect=[f"ota_gain_db_{k}" for k in range(len(OTA_LEVELS))]
                   + ["ota1_vos_v", "ota1_vos_crossed_v", "ota2_vos_v"])
    transfer = run_deck("transfer", transfer_body(), workdir, header, netlist,
                        expect=[f"{figure}_{name}" for figure in ("du", "left", "level")
                                for name in [f"f{k}" for k in range(len(TRANSFER_LEVELS))]])
    inject = run_deck("inject", bench_body("benches/inject.sp"), workdir, header,
                      netlist, expect=["tv_left_signed_fc", "top_event_diff_signed_fc"])
    leak = run_deck("leak", bench_body("benches/leak.sp"), workdir, header, netlist,
                    expect=["holder_leak_fc", "holder_leak_mid_fc"])
    return {
        "ota_gain": ota_gain_table(ota),
        "vos1": ota["ota1_vos_v"],
        "vos1_crossed": ota["ota1_vos_crossed_v"],
        "vos2": ota["ota2_vos_v"],
        "transfer_residue": transfer_residue(transfer),
        "q_share": inject["tv_left_signed_fc"] * 1e-15,
        "q_top_diff": inject["top_event_diff_signed_fc"] * 1e-15,
        # leak.sp prints magnitudes; the charge flows onto the plate from
        # the 0.3 V side, raising its top, which lowers the signal charge
        "leak": [(0.25, -leak["holder_leak_fc"] * 1e-15),
                 (0.125, -leak["holder_leak_mid_fc"] * 1e-15)],
    }


def save(parameters, path):
    Path(path).write_text(json.dumps(parameters, indent=1) + "\n")


def load(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SpiceError(f"block parameters in {path}: {error}") from None
