# ---------------------------------------------------------------------------
# spice.py : run one block deck in ngspice, read its figures
# ---------------------------------------------------------------------------
"""Block decks of the model run through the corner's header and netlist.

A deck is written into the run folder with `.include` lines for
$SIGNOFF_HEADER and $SIGNOFF_NETLIST in front of its body.  Its figures are
the lines `name = number` that it echoes; ngspice's own output stays in
NAME.log, so nothing else reaches the bench's output.
"""

import math
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")
ROOT = Path(__file__).resolve().parent.parent
# ngspice lowercases a .model line, the co-simulation's file name too, so a
# root with capitals would load no sequencer; the deck names a link instead.
COSIM = re.compile(r'sim_args=\["\$ROOT/([^"]+)"\]')
COSIM_LINK = "cosim.vvp"


class SpiceError(RuntimeError):
    """A block deck that did not run or did not print what was asked."""


def corner_files():
    """(header, netlist) of the corner signoff set up, as paths."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SpiceError(f"{missing.args[0]} is not set: run under signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SpiceError(f"{path} does not exist")
    return header, netlist


def parse_figures(text):
    """Every `name = number` line; a non-numeric value is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SpiceError(f"figure {name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise SpiceError(f"figure {name} is {value}")
        figures[name] = number
    return figures


def run_deck(name, body, workdir, header, netlist, expect=(), timeout=900):
    """Write NAME.sp into workdir, run it, return its echoed figures.

    body: the deck without title and includes; `$ROOT` in it becomes the
    project's root, and ngspice reads ROOT from the environment in the
    files that it includes.  expect: figure names that must be present.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    cosim = COSIM.search(body)
    if cosim:
        link = workdir / COSIM_LINK
        link.unlink(missing_ok=True)
        link.symlink_to(ROOT / cosim.group(1))
        body = COSIM.sub(f'sim_args=["./{COSIM_LINK}"]', body)
    deck.write_text(
        f"model block bench {name}\n"
        f".include {header}\n"
        f".include {netlist}\n"
        + body.replace("$ROOT", str(ROOT))
        + "\n.end\n"
    )
    log = workdir / f"{name}.log"
    try:
        done = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=workdir, capture_output=True, text=True, timeout=timeout,
            env={**os.environ, "ROOT": str(ROOT)},
        )
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{name}: ngspice ran past {timeout} s") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited {done.returncode}, see {log}")
    # "failed!" ends ngspice's line for a measurement that found nothing;
    # a figure after it could be a stale value of an earlier pass.
    # A co-simulation that did not load leaves the analog part running alone.
    for marker in ("Error:", "error on line", "Simulation interrupted", "timestep too small",
                   "failed!", "Unable to open input file", "mismatched XSPICE/co-simulator"):
        if marker in output:
            raise SpiceError(f"{name}: '{marker}' in {log}")
    figures = {}
    for line in output.splitlines():
        if line.startswith("fig "):
            figures.update(parse_figures(line[4:]))
    missing = [key for key in expect if key not in figures]
    if missing:
        raise SpiceError(f"{name}: no {', '.join(missing)} in {log}")
    return figures
