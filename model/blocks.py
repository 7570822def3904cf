# ---------------------------------------------------------------------------
# blocks.py : block benches that give the model its parameters
# ---------------------------------------------------------------------------
"""Block parameters of one corner, measured through the corner's netlist.

    ota       benches/model_ota.sp: heal_ota open loop, gain over the
              output level, offsets of two instances (OTA1 and OTA2 draw
              their own mismatch)
    transfer  benches/model_transfer.sp: heal_dac driven through RE and
              its first slot by the enables of model/sequence.py (checked
              here before the run): the share of a transfer that has not
              reached C3 when T would leave X, at three levels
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
    The hold stage keeps its holder from idle into RE, as in a refresh.
    Run as the first conversion after reset, with the exchange at RE and
    OTA2 coming back from ground, the deck gave a residue of the same
    -0.16 mV at all three levels at ff_1v32_105, which the model took
    for settling (DNL 1.04 LSB, CI of c871b27).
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


def transfer_edges():
    """{enable: (level at 0, [(edge start ns, new level)])} of the schedule."""
    steps = transfer_schedule()
    edges = {}
    for name in sequence.ENABLES:
        first = level = 1 if name in steps[0][1] else 0
        changes = []
        for start, closed in steps[1:]:
            new = 1 if name in closed else 0
            if new != level:
                changes.append((start, new))
            level = new
        edges[name] = (first, changes)
    return edges


def _level(word):
    """0 or 1 from a source value: 0, {vdd}, {0*vdd} or {1*vdd}."""
    word = word.replace(" ", "")
    if word in ("0", "{0*vdd}"):
        return 0
    if word in ("{vdd}", "{1*vdd}"):
        return 1
    raise SpiceError(f"model_transfer.sp: enable level {word!r} is neither 0 nor vdd")


def _ns(word):
    if word == "0":
        return 0.0
    if not word.endswith("n"):
        raise SpiceError(f"model_transfer.sp: time {word!r} is not in ns")
    return float(word[:-1])


def source_edges(value):
    """(level at 0, [(edge start ns, new level)]) of a DC or PWL enable.

    Each change must take EDGE_NS, as the rig's bridges.
    """
    found = re.fullmatch(r"pwl\((.*)\)", value.strip())
    if not found:
        return _level(value), []
    words = re.findall(r"\{[^}]*\}|\S+", found.group(1))
    if len(words) % 2 or len(words) < 4:
        raise SpiceError(f"model_transfer.sp: PWL {value!r} has no whole pairs")
    points = [(_ns(words[k]), _level(words[k + 1])) for k in range(0, len(words), 2)]
    if points[0][0] != 0:
        raise SpiceError(f"model_transfer.sp: PWL {value!r} does not start at 0")
    changes = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v1 != v0:
            if abs(t1 - t0 - EDGE_NS) > 1e-9:
                raise SpiceError(f"model_transfer.sp: an edge of {value!r} takes {t1 - t0:g} ns")
            changes.append((t0, v1))
    return points[0][1], changes


def check_transfer_deck(body, levels=TRANSFER_LEVELS):
    """The deck's enables, fixture levels and read times against the model's.

    Every enable of model/sequence.py must have one source whose edges are
    those of transfer_schedule(); fixture k's reference must be vcm + 2 *
    levels[k]; the run must stop at the schedule's end and read OUT1 and T
    at transfer_marks(), with the settled line taken back by its ratio.
    """
    found = {}
    for name, value in re.findall(r"^v(\w+)\s+\1s\s+0\s+(.+?)\s*$", body, re.M):
        if name in found:
            raise SpiceError(f"model_transfer.sp: enable {name} has two sources")
        found[name] = value
    if set(found) != set(sequence.ENABLES):
        raise SpiceError(f"model_transfer.sp: enables {sorted(found)} are not heal_dac's")
    for name, want in transfer_edges().items():
        if source_edges(found[name]) != want:
            raise SpiceError(f"model_transfer.sp: enable {name} is {found[name]}, the schedule "
                             f"gives {want}")
    refs = dict(re.findall(r"^vref_(f\d+)\s+\S+\s+0\s+\{vcm\+([\d.]+)\}", body, re.M))
    want = {f"f{k}": 2 * level for k, level in enumerate(levels)}
    if set(refs) != set(want) or any(abs(float(refs[k]) - want[k]) > 1e-9 for k in want):
        raise SpiceError(f"model_transfer.sp: references {refs}, the levels give {want}")
    marks = transfer_marks()
    tran = re.search(r"^tran\s+\S+\s+(\S+)", body, re.M)
    if not tran or abs(_ns(tran.group(1)) - marks["end"]) > 1e-9:
        raise SpiceError(f"model_transfer.sp: the run does not stop at {marks['end']:g} ns")
    reads = re.findall(r"^meas tran (\w+)_(f\d+) find \S+ at=(\S+)", body, re.M)
    wanted = {"ub": "before", "tt": "before", "tb": "before", "uo": "open",
              "ua": "line_a", "uc": "line_b"}
    fixtures = [f"f{k}" for k in range(len(levels))]
    times = {(name, fixture): at for name, fixture, at in reads}
    if len(times) != len(reads):
        raise SpiceError("model_transfer.sp: a read is made twice")
    back = (marks["line_a"] - marks["open"]) / (marks["line_b"] - marks["line_a"])
    for fixture in fixtures:
        for name, mark in wanted.items():
            at = times.get((name, fixture))
            if at is None or abs(_ns(at) - marks[mark]) > 1e-9:
                raise SpiceError(f"model_transfer.sp: {name}_{fixture} is not read at "
                                 f"{marks[mark]:g} ns")
        ratio = re.search(rf"let settled = ua_{fixture} - \(uc_{fixture} - ua_{fixture}\) "
                          r"\* ([\d.]+)", body)
        if not ratio or abs(float(ratio.group(1)) - back) > 1e-6:
            raise SpiceError(f"model_transfer.sp: {fixture}'s settled line is not taken back "
                             f"by {back:.6g}")


def transfer_deck():
    """benches/model_transfer.sp as run_deck's body, checked."""
    body = bench_body("benches/model_transfer.sp")
    check_transfer_deck(body)
    return body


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
    transfer = run_deck("transfer", transfer_deck(), workdir, header, netlist,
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
