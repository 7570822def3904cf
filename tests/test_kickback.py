# ---------------------------------------------------------------------------
# test_kickback.py : OUT's recovery from a comparator-like kick
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from heal.kickback import figures, read_table
from heal.measure import LSB, MeasureError

HELD = 0.5495               # V, OUT before the kicks
DT = 0.1e-9                 # s, the table's step
Q = 10e-15                  # C, charge of each kick
EDGE = 0.1e-9               # s, the kick source's edge


def table(kicks, t_stop=4e-6, valid_low=None):
    """A kickback table: each kick (time, sign, step in V, tau in s) steps
    OUT by sign*step and decays with tau; the source's current carries
    sign*Q over its edge."""
    time = np.arange(0.0, t_stop, DT)
    out = np.full_like(time, HELD)
    kick = np.zeros_like(time)
    kick_i = np.zeros_like(time)
    for t_kick, sign, step, tau in kicks:
        after = time >= t_kick
        out[after] += sign * step * np.exp(-(time[after] - t_kick) / tau)
        kick[after] = 1.0 if sign > 0 else 0.0
        on_edge = (time >= t_kick) & (time < t_kick + EDGE)
        # current into the source's + node: the charge into OUT is its negative
        kick_i[on_edge] = -sign * Q / (np.count_nonzero(on_edge) * DT)
    valid = np.full_like(time, 1.2)
    if valid_low is not None:
        valid[(time >= valid_low[0]) & (time <= valid_low[1])] = 0.0
    return {"time": time, "out": out, "valid": valid, "kick": kick, "kick_i": kick_i}


def write(path, data, names=("time", "v(out)", "v(valid)", "kick", "kick_i")):
    keys = ("time", "out", "valid", "kick", "kick_i")
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(data[key] for key in keys)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_known_answer_recovery_step_and_charge():
    # 1.1 mV decaying with 10 ns is back within 0.5 LSB after
    # 10 ns * ln(1.1 mV / 0.244 mV) = 15.05 ns
    values, results = figures(table([(1e-6, +1, 1.1e-3, 10e-9), (2.5e-6, -1, 1.1e-3, 10e-9)]))
    expected = 10e-9 * math.log(1.1e-3 / (0.5 * LSB))
    assert values["kick_recovery_ns"] == pytest.approx(expected * 1e9, abs=0.3)
    assert values["kick_step_mv"] == pytest.approx(1.1, rel=0.02)
    assert values["kick_fc"] == pytest.approx(10.0, rel=0.05)
    assert [row[1] for row in results] == [+1, -1]
    assert results[1][2] < 0


@pytest.mark.parametrize("order", [(10e-9, 40e-9), (40e-9, 10e-9)])
def test_the_slower_kick_is_the_worst_in_either_order(order):
    first, second = order
    values, _ = figures(table([(1e-6, +1, 1.1e-3, first), (2.5e-6, -1, 2.0e-3, second)]))
    slow = 40e-9 * math.log((1.1e-3 if first > second else 2.0e-3) / (0.5 * LSB))
    assert values["kick_recovery_ns"] == pytest.approx(slow * 1e9, abs=0.5)
    assert values["kick_step_mv"] == pytest.approx(2.0, rel=0.02)


def test_a_kick_that_does_not_recover_fails():
    with pytest.raises(MeasureError, match="not back"):
        figures(table([(1e-6, +1, 1.1e-3, 10e-9), (2.5e-6, -1, 1.1e-3, 2e-6)]))


def test_valid_low_in_a_window_fails():
    with pytest.raises(MeasureError, match="valid"):
        figures(table([(1e-6, +1, 1.1e-3, 10e-9), (2.5e-6, -1, 1.1e-3, 10e-9)],
                      valid_low=(1.2e-6, 1.3e-6)))


def test_a_charge_against_its_edge_fails():
    data = table([(1e-6, +1, 1.1e-3, 10e-9), (2.5e-6, -1, 1.1e-3, 10e-9)])
    data["kick_i"] = -data["kick_i"]
    with pytest.raises(MeasureError, match="sign"):
        figures(data)


def test_no_kick_fails():
    data = table([])
    with pytest.raises(MeasureError, match="never steps"):
        figures(data)


def test_the_table_is_read_by_name(tmp_path):
    data = table([(1e-6, +1, 1.1e-3, 10e-9), (2.5e-6, -1, 1.1e-3, 10e-9)])
    path = tmp_path / "kickback.txt"
    write(path, data)
    read = read_table(path)
    assert np.allclose(read["out"], data["out"])
    assert figures(read)[0]["kicks"] == 2


def test_a_missing_column_or_garbled_table_fails(tmp_path):
    data = table([(1e-6, +1, 1.1e-3, 10e-9)])
    missing = tmp_path / "missing.txt"
    write(missing, data, names=("time", "v(out)", "v(valid)", "kick", "i_kick"))
    with pytest.raises(MeasureError, match="kick_i"):
        read_table(missing)
    garbled = tmp_path / "garbled.txt"
    write(garbled, data)
    text = garbled.read_text().splitlines()
    text[50] = text[50].replace("e-", "x-", 1)
    garbled.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        read_table(garbled)
    with pytest.raises(MeasureError, match="cannot read"):
        read_table(tmp_path / "absent.txt")
