# ---------------------------------------------------------------------------
# test_flow_report.py : figures read from the flow's reports
# ---------------------------------------------------------------------------
import pathlib
import shutil

import pytest

from flow.run import FlowError, figures

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "flow"
REPORTS = ("5_2_route.log", "6_final_heal_seq_full.lyrdb", "slow.log", "fast.log")


def case_copy(folder):
    for name in REPORTS:
        shutil.copy(CASE / name, folder / name)
    return [folder / name for name in REPORTS]


def test_known_answer():
    # 3 routing, 2 antenna nets, 1 layout marker
    assert figures(*(CASE / name for name in REPORTS)) == {
        "violations": 6, "setup_slack_ns": 1.2345, "hold_slack_ns": -0.042}


@pytest.mark.parametrize("missing", REPORTS)
def test_missing_report(tmp_path, missing):
    paths = case_copy(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(FlowError, match="missing report"):
        figures(*paths)


@pytest.mark.parametrize("name, old, new", [
    ("slow.log", "worst slack max 1.2345", "worst slack max 1.2.3"),
    ("fast.log", "worst slack min -0.0420", "worst slack min INF"),
    ("5_2_route.log", "Number of violations = 3.", "Number of violations = three."),
    ("6_final_heal_seq_full.lyrdb", "</items>", "<items>"),
])
def test_garbled_line(tmp_path, name, old, new):
    paths = case_copy(tmp_path)
    path = tmp_path / name
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(FlowError):
        figures(*paths)
