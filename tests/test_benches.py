# ---------------------------------------------------------------------------
# test_benches.py : conversion decks run as long as their code lists need
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
# hold_step.sp reads windows before its last swap and stops there;
# kickback.sp stops inside its one held window (heal.kickback checks valid).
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


# idle.sp runs to the time its generated code list names, later by the
# row's idle parameter.
def test_idle_deck_runs_to_its_code_list():
    deck = (BENCHES / "idle.sp").read_text()
    codes = (BENCHES / "codes_idle.inc").read_text()
    assert re.search(r"^tran\s+\S+\s+\$&run_to\s", deck, re.M)
    end = re.search(r"run to idle \+ (\d+)n", codes)
    assert end, "codes_idle.inc gives no run length"
    assert f".csparam run_to = {{idle+{end.group(1)}n}}" in codes
    clock_again = re.search(r"^vclk\s+clk_s\s+clk_r\s+pulse\(0 \{vdd\} \{idle\+(\d+)n\}", codes, re.M)
    first_start = re.search(r"^vstart start_s 0  pwl\(0 0 \{idle\+(\d+)n\}", codes, re.M)
    assert clock_again and first_start
    assert 0 < int(first_start.group(1)) - int(clock_again.group(1)) <= 2000


# hold_step.sp writes its four averaging windows as times: each is the
# 90 ns up to 10 ns before the swap that ends a conversion of
# make_codes.HOLD_STEP (fresh 1023, its refresh, fresh worst code, its
# refresh), so a change of LEAD or PERIOD must move them too.
def hold_step_windows(deck_text):
    found = re.findall(r"^meas tran (\w+)\s+avg v\(out\) from=(\S+) to=(\S+)", deck_text, re.M)
    if len(found) != 4:
        raise ValueError(f"{len(found)} averaging windows, not 4")
    return {name: (_microseconds(start), _microseconds(stop)) for name, start, stop in found}


def test_hold_step_windows_follow_the_code_list():
    from benches import make_codes
    codes = make_codes.HOLD_STEP
    full, worst = 2 ** make_codes.BITS - 1, make_codes.ACCEPTANCE_WORST
    fresh_full = codes.index(full)
    fresh_worst = codes.index(worst)
    ends = {"up_step": fresh_full, "up_refresh": fresh_full + 1,
            "down_step": fresh_worst, "down_refresh": fresh_worst + 1}
    windows = hold_step_windows((BENCHES / "hold_step.sp").read_text())
    for name, index in ends.items():
        swap = (make_codes.FIRST + (index + 1) * make_codes.PERIOD + 4.7e-6) * 1e6
        assert windows[name] == pytest.approx((swap - 0.1, swap - 0.01), abs=1e-6), name


def test_a_missing_hold_step_window_is_caught():
    with pytest.raises(ValueError):
        hold_step_windows("meas tran up_step avg v(out) from=24.95u to=25.04u\n")
