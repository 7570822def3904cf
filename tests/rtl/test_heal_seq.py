# ---------------------------------------------------------------------------
# test_heal_seq.py : heal_seq in Icarus against the sequence model
# ---------------------------------------------------------------------------
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "heal_seq.sv"
BENCH = ROOT / "tests" / "rtl" / "tb_heal_seq.sv"
VECTORS = ROOT / "build" / "rtl" / "heal_seq.vec"


def make_vectors(path):
    subprocess.run([sys.executable, "-m", "tests.rtl.make_vectors", "--out", str(path)],
                   cwd=ROOT, check=True, capture_output=True)
    return path


def figure(name, text):
    found = re.search(rf"^{name} = (\d+)$", text, re.M)
    assert found, f"no {name} in the testbench output:\n{text}"
    return int(found.group(1))


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """Runs the compiled testbench on a vector file; returns its figures."""
    vvp = tmp_path_factory.mktemp("rtl") / "tb_heal_seq.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(BENCH), str(RTL)],
                   check=True, capture_output=True, text=True)

    def run(vectors):
        result = subprocess.run(["vvp", "-n", str(vvp), f"+vectors={vectors}"],
                                capture_output=True, text=True, timeout=120)
        text = result.stdout + result.stderr
        return {name: figure(name, text) for name in ("checks", "failures", "unknown_outputs")}

    return run


# ---------------------------------------------------------------------------
# Model vectors
# ---------------------------------------------------------------------------
def test_every_half_phase_matches_the_model(bench):
    figures = bench(make_vectors(VECTORS))
    assert figures["checks"] == 800
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0


# ---------------------------------------------------------------------------
# Planted errors and broken files
# ---------------------------------------------------------------------------
def test_a_wrong_enable_bit_is_caught(bench, tmp_path):
    lines = make_vectors(tmp_path / "good.vec").read_text().splitlines()
    rst_n, start, code, en, busy, valid = lines[1 + 321].split()     # phase 2 of a conversion
    lines[1 + 321] = " ".join((rst_n, start, code, f"{int(en, 16) ^ (1 << 4):07x}", busy, valid))
    wrong = tmp_path / "wrong.vec"
    wrong.write_text("\n".join(lines) + "\n")
    assert bench(wrong)["failures"] > 0


def test_a_wrong_valid_is_caught(bench, tmp_path):
    lines = make_vectors(tmp_path / "good.vec").read_text().splitlines()
    fields = lines[1 + 400].split()
    fields[5] = "0" if fields[5] == "1" else "1"
    lines[1 + 400] = " ".join(fields)
    wrong = tmp_path / "wrong.vec"
    wrong.write_text("\n".join(lines) + "\n")
    assert bench(wrong)["failures"] > 0


@pytest.mark.parametrize("damage", ["missing", "short", "no_end", "garbled"])
def test_a_broken_vector_file_fails(bench, tmp_path, damage):
    lines = make_vectors(tmp_path / "good.vec").read_text().splitlines()
    broken = tmp_path / "broken.vec"
    if damage == "short":
        broken.write_text("\n".join(lines[:300]) + "\n")
    elif damage == "no_end":
        broken.write_text("\n".join(lines[:-1]) + "\n")
    elif damage == "garbled":
        lines[50] = "1 0 xxx"
        broken.write_text("\n".join(lines) + "\n")
    assert bench(broken)["failures"] > 0


# ---------------------------------------------------------------------------
# Synthesis
# ---------------------------------------------------------------------------
FLOPS = ",".join(f"$_DFF{enable}_{edge}N{level}{suffix}_"
                 for enable, suffix in (("", ""), ("E", "P"))
                 for edge in "PN" for level in "01")
STRUCTURE = (
    # each enable is one XOR of two flops, one of them on the falling edge
    "select -assert-count 26 o:en %ci1 t:$_XOR_ t:$_XNOR_ %u %i",
    "select -assert-none o:en %ci3 o:en %ci1 %d t:* %i t:$_DFF* %d",
    "select -assert-count 26 o:en %ci3 t:$_DFF_NN0_ %i",
    "select -assert-none o:busy o:valid %u %ci1 t:* %i t:$_DFF* %d",
    # no path from start or code to an output except through a flop
    f"select -assert-none i:start i:code %u %co*:-{FLOPS} o:* %i",
)


def test_synthesis_is_clean_and_has_no_latch():
    script = "; ".join((f"read_slang {RTL}", "synth -top heal_seq", "stat") + STRUCTURE)
    result = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert "Build succeeded: 0 errors, 0 warnings" in result.stdout
    assert "Found and reported 0 problems" in result.stdout
    cells = result.stdout.split("Printing statistics")[-1]
    assert not re.search(r"\$_(DLATCH|SR)", cells)
    assert len(re.findall(r"\$_DFF", cells)) >= 4
