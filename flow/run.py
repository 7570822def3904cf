# ---------------------------------------------------------------------------
# run.py : stock OpenROAD flow on heal_seq, violations and slack
# ---------------------------------------------------------------------------
"""Runs the kit's ORFS flow on rtl/heal_seq.sv and prints three figures.

    python3 flow/run.py [WORK]      WORK: the argument, $SIGNOFF_DIR or build/flow

Prints `violations`, `setup_slack_ns` and `hold_slack_ns` as `name = number`
and nothing else; the flow's own output goes to log files in WORK.  Exits
non-zero when the flow fails or a report is missing or unreadable.
"""
import os
import pathlib
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "heal_seq.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
STAGE = pathlib.PurePath("ihp-sg13g2", "heal_seq", "base")

# corner: Liberty list of the platform, path delay of the check
CORNERS = {"slow": ("SLOW_LIB_FILES", "max"), "fast": ("FAST_LIB_FILES", "min")}

# The kit's DRC deck; density rules are the chip's, met by fill at the top
# level.
DRC = pathlib.PurePath("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")
DRC_OPTIONS = ["--topcell=heal_seq", "--mp=2", "--no_density", "--antenna"]


class FlowError(Exception):
    pass


# ---------------------------------------------------------------------------
# Report readers
# ---------------------------------------------------------------------------
def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def last_count(path, text, tag, pattern):
    """The count on the last line tagged `tag`, which must match `pattern`."""
    lines = [line for line in text.splitlines() if tag in line]
    if not lines:
        raise FlowError(f"no {tag} line in {path}")
    found = re.fullmatch(pattern, lines[-1].strip())
    if not found:
        raise FlowError(f"unreadable line in {path}: {lines[-1]!r}")
    return int(found.group(1))


def route_violations(path):
    """Routing DRC and antenna nets after detailed routing."""
    text = read(path)
    if "Complete detail routing" not in text:
        raise FlowError(f"detailed routing did not finish in {path}")
    drc = last_count(path, text, "DRT-0199", r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
    antenna = last_count(path, text, "ANT-0002", r"\[INFO ANT-0002\] Found (\d+) net violations\.")
    return drc + antenna


def layout_violations(path):
    """Markers of the kit's DRC deck on the GDS."""
    try:
        root = ElementTree.fromstring(read(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"unreadable DRC database {path}: {error}") from None
    items = root.find("items")
    if root.find("categories") is None or items is None:
        raise FlowError(f"no categories or items in {path}")
    return len(items.findall("item"))


def worst_slack(path, check):
    """The one 'worst slack max|min X' line of a timing log."""
    lines = [line for line in read(path).splitlines() if line.startswith("worst slack")]
    if len(lines) != 1:
        raise FlowError(f"{len(lines)} 'worst slack' lines in {path}")
    found = re.fullmatch(rf"worst slack {check} (-?\d+(?:\.\d+)?)", lines[0].strip())
    if not found:
        raise FlowError(f"unreadable line in {path}: {lines[0]!r}")
    return float(found.group(1))


def figures(route_log, drc_db, slow_log, fast_log):
    return {
        "violations": route_violations(route_log) + layout_violations(drc_db),
        "setup_slack_ns": worst_slack(slow_log, "max"),
        "hold_slack_ns": worst_slack(fast_log, "min"),
    }


# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------
def run(command, log, env, codes=(0,)):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=ROOT, env=env, stdout=out,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode not in codes:
        raise FlowError(f"{command[0]} exited with {done.returncode}; see {log}")
    return done.returncode


def flow(work):
    home, kit = os.environ.get("FLOW_HOME"), os.environ.get("PDK_ROOT")
    if not home or not kit:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    # The outer make's flags and jobserver stay out of the flow's make.
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    make = ["make", "-C", home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]

    # from source every time
    for folder in ("logs", "objects", "reports", "results", "drc", "timing"):
        shutil.rmtree(work / folder, ignore_errors=True)
    (work / "timing").mkdir(parents=True)

    run(make + ["finish"], work / "flow.log", env)
    results = work / "results" / STAGE

    # layout DRC; run_drc.py exits with 1 on violations as on errors
    python = os.environ.get("PYTHON_EXE") or sys.executable
    drc = [python, str(pathlib.Path(kit) / DRC), f"--path={results / '6_final.gds'}",
           f"--run_dir={work / 'drc'}", *DRC_OPTIONS]
    code = run(drc, work / "drc.log", env, codes=(0, 1))
    if code and "Violations were detected" not in read(work / "drc.log"):
        raise FlowError(f"the DRC run failed; see {work / 'drc.log'}")

    # one corner a session
    names = work / "timing" / "libraries.log"
    run(make + ["-s"] + [f"print-{key}" for key, _ in CORNERS.values()], names, env)
    libraries = dict(re.findall(r"^(\w+_LIB_FILES): (.*)$", read(names), re.M))
    for corner, (key, check) in CORNERS.items():
        if not libraries.get(key, "").strip():
            raise FlowError(f"the platform gives no {key}; see {names}")
        corner_env = dict(env, HEAL_ODB=str(results / "6_final.odb"), HEAL_SPEF=str(results / "6_final.spef"),
                          HEAL_LIBS=libraries[key], HEAL_SDC=str(SDC), HEAL_CHECK=check)
        run(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING)],
            work / "timing" / f"{corner}.log", corner_env)

    return figures(work / "logs" / STAGE / "5_2_route.log",
                   work / "drc" / "6_final_heal_seq_full.lyrdb",
                   work / "timing" / "slow.log",
                   work / "timing" / "fast.log")


def main(argv):
    given = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    work = pathlib.Path(given).resolve() if given else ROOT / "build" / "flow"
    work.mkdir(parents=True, exist_ok=True)
    try:
        values = flow(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
