# ---------------------------------------------------------------------------
# test_benches.py : conversion decks run as long as their code lists need
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
# hold_step.sp reads windows before its last swap and stops there.
DECKS = ("convert", "held", "hold", "mismatch", "agree", "codes")


def _microseconds(text):
    value, unit = re.fullmatch(r"([0-9.]+)([un])", text).groups()
    return float(value) * (1.0 if unit == "u" else 1e-3)


def run_length(deck_text):
    found = re.search(r"^tran\s+\S+\s+(\S+)", deck_text, re.M)
    if not found:
        raise ValueError("no tran line")
    return _microseconds(found.group(1))


def needed_length(deck_text):
    include = re.search(r'codes_\w+\.inc', deck_text)
    if not include:
        raise ValueError("no code list included")
    header = (BENCHES / include.group(0)).read_text()
    found = re.search(r"run to (\d+)n", header)
    if not found:
        raise ValueError(f"{include.group(0)} gives no run length")
    return int(found.group(1)) * 1e-3


@pytest.mark.parametrize("deck", DECKS)
def test_deck_runs_past_its_last_valid_edge(deck):
    text = (BENCHES / f"{deck}.sp").read_text()
    assert run_length(text) >= needed_length(text) - 0.1 - 1e-9


def test_a_short_run_and_a_missing_list_are_caught():
    assert run_length("tran 0.5n 30.35u 0 2n uic\n") == pytest.approx(30.35)
    assert needed_length('.include "$ROOT/benches/codes_convert.inc"\n') > 30.0
    with pytest.raises(ValueError):
        run_length("* no analysis\n")
    with pytest.raises(ValueError):
        needed_length("tran 0.5n 30u\n")
