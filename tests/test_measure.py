# ---------------------------------------------------------------------------
# test_measure.py : known answers of the conversion figures
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from heal.measure import (LSB, MeasureError, figures, held_error, read_table, step_errors,
                          step_line)
from tests.synthetic import SWAP, T0, TAU, conversion_table

CODES = (0, 0, 512, 512, 1023, 1023, 512, 511, 511, 896, 896)


def synthetic(errors, codes=CODES, offset_lsb=10.0, gain_lsb=4.0, step=1e-9, history=0.0):
    """Back-to-back conversions with planted errors (LSB) on the ideal line.

    `history` (LSB) is added to every fresh conversion of a code that
    follows a higher code.
    """
    span = 0.5 * 1023 / 1024 + gain_lsb * LSB
    levels, previous = [], None
    for code in codes:
        level = 0.3 + offset_lsb * LSB + span * code / 1023 + errors.get(code, 0.0) * span / 1023
        if previous is not None and code < previous:
            level += history * span / 1023
        levels.append(level)
        previous = code
    return conversion_table(codes, levels, step)


def at(table, conversion, t_from, t_to):
    """Samples of conversion `conversion` between t_from and t_to after its start."""
    start = T0 + conversion * 5e-6
    return (table["time"] >= start + t_from) & (table["time"] < start + t_to)


# ---------------------------------------------------------------------------
# Error, offset, gain and power
# ---------------------------------------------------------------------------
def test_known_error_offset_gain_and_power():
    values, runs, errors = figures(synthetic({512: 0.7, 896: -0.3}), history=True)
    assert [run.code for run in runs] == list(CODES[:-1])
    assert [run.fresh for run in runs] == [True, False, True, False, True, False,
                                           True, True, False, True]
    assert values["err_max_lsb"] == pytest.approx(0.7, abs=0.01)
    assert errors[896] == pytest.approx(-0.3, abs=0.01)
    assert values["raw_offset_lsb"] == pytest.approx(10.0, abs=0.05)
    assert values["raw_gain_lsb"] == pytest.approx(4.0, abs=0.05)
    assert values["power_mw"] == pytest.approx(0.12, rel=1e-3)
    assert values["history_lsb"] < 0.01
    assert values["unsettled"] == 0


@pytest.mark.parametrize("planted", [{512: -0.3, 896: 0.7}, {512: 0.7, 896: -0.3}])
def test_worst_picked_in_either_order(planted):
    values, _, _ = figures(synthetic(planted))
    assert values["err_max_lsb"] == pytest.approx(0.7, abs=0.01)


def test_missing_endpoint_fails():
    with pytest.raises(MeasureError):
        figures(synthetic({}, codes=(0, 0, 512, 511, 600, 896, 896)))


def test_a_short_valid_gap_fails():
    table = synthetic({})
    table["valid"][at(table, 3, SWAP, SWAP + 0.05e-6)] = 1.2
    with pytest.raises(MeasureError):
        figures(table)


def test_bump_while_valid_is_low_is_a_glitch_not_ripple():
    table = synthetic({})
    table["out"][at(table, 3, SWAP + 0.04e-6, SWAP + 0.05e-6)] += 2e-3       # 512 refresh
    values, _, _ = figures(table)
    assert values["hold_ripple_lsb"] < 0.03                           # the synthetic's own tail
    assert values["swap_glitch_mv"] == pytest.approx(2.0, abs=0.05)


def test_too_few_conversions_fails():
    with pytest.raises(MeasureError):
        figures(synthetic({}), count=len(CODES))


# ---------------------------------------------------------------------------
# Conversion time
# ---------------------------------------------------------------------------
def test_conversion_time_of_the_largest_step():
    values, _, _ = figures(synthetic({}))
    span = 0.5 * 1023 / 1024 + 4 * LSB
    expected = SWAP + TAU * np.log(512 / 1023 * span / (0.5 * LSB))   # 511 -> 1023
    assert values["t_conv_us"] == pytest.approx(expected * 1e6, abs=0.003)


def test_drift_through_the_refresh_is_not_settled():
    table = synthetic({})
    drift = at(table, 5, 0.0, 5e-6)                              # 1023's refresh
    table["out"][drift] -= (table["time"][drift] - table["time"][drift][0]) * 41 * LSB / 1e-6
    values, runs, _ = figures(table)
    assert values["unsettled"] >= 1
    assert values["t_conv_us"] > 5.0
    assert not runs[4].settled


def test_late_step_in_the_refresh_moves_the_conversion_time():
    table = synthetic({})
    table["out"][at(table, 3, 1.0e-6, 1.2e-6)] += 0.8 * LSB      # 512 held through its refresh
    values, runs, _ = figures(table)
    assert runs[2].t_conv == pytest.approx(5e-6 + 1.2e-6, abs=2e-9)
    assert values["t_conv_us"] > 5.0


# ---------------------------------------------------------------------------
# First conversion after an idle
# ---------------------------------------------------------------------------
IDLE_CODES = (512, 0, 1023, 512)


def idle_table(first_error_lsb):
    """The idle bench's codes on a line of 0.5 V / 1023 a code, the first off by the error."""
    step = 0.5 / 1023
    levels = [0.3 + step * code for code in IDLE_CODES]
    levels[0] += first_error_lsb * step
    return conversion_table(IDLE_CODES, levels)


@pytest.mark.parametrize("error", [0.6, -0.6])
def test_first_conversion_error_against_the_later_endpoints(error):
    values, runs, _ = figures(idle_table(error), first=True)
    assert [run.code for run in runs] == [512, 0, 1023]
    assert values["first_err_lsb"] == pytest.approx(0.6, abs=0.02)
    assert values["err_max_lsb"] == pytest.approx(0.6, abs=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_first_conversion_takes_its_worst_held_sample(sign):
    table = idle_table(0.4 * sign)
    table["out"][at(table, 0, 7.0e-6, 7.1e-6)] -= sign * 1.3 * 0.5 / 1023    # 0.9 LSB the other way
    table["out"][at(table, 1, 7.0e-6, 7.1e-6)] += 2.0 * 0.5 / 1023            # code 0's hold: not the first
    values, runs, _ = figures(table, first=True)
    assert values["first_err_lsb"] == pytest.approx(0.9, abs=0.02)
    assert held_error(table, runs[0], runs[1].final, (runs[2].final - runs[1].final) / 1023) \
        == pytest.approx(-0.9 * sign, abs=0.02)


def test_first_conversion_is_read_only_while_valid_is_high():
    table = idle_table(0.0)
    table["out"][at(table, 0, SWAP + 0.05e-6, SWAP + 0.15e-6)] += 0.02     # valid still low
    values, _, _ = figures(table, first=True)
    assert values["first_err_lsb"] < 0.05
    assert "first_err_lsb" not in figures(table)[0]


# ---------------------------------------------------------------------------
# Held output: ripple, swap glitch, history
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("sign", [1, -1])
def test_ripple_of_a_bump_during_the_refresh(sign):
    table = synthetic({})
    table["out"][at(table, 3, 2.0e-6, 2.1e-6)] += sign * 0.8 * LSB
    table["out"][at(table, 8, 3.0e-6, 3.1e-6)] -= sign * 0.3 * LSB
    values, runs, _ = figures(table)
    assert values["hold_ripple_lsb"] == pytest.approx(0.8, abs=0.01)
    assert runs[2].ripple / LSB == pytest.approx(0.8, abs=0.01)


def test_droop_counts_as_ripple():
    table = synthetic({})
    hold = at(table, 0, SWAP + 0.2e-6, 5e-6 + SWAP)
    table["out"][hold] -= (table["time"][hold] - table["time"][hold][0]) * 0.2 * LSB / 1e-6
    values, _, _ = figures(table)
    assert values["hold_ripple_lsb"] == pytest.approx(0.2 * 4.8, abs=0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_swap_glitch_peak_and_area(sign):
    table = synthetic({})
    spike = at(table, 3, SWAP + 2e-9, SWAP + 7e-9)               # 512 refreshes 512
    level = table["out"][spike][0]
    table["out"][spike] = level + sign * 3e-3
    values, _, _ = figures(table)
    assert values["swap_glitch_mv"] == pytest.approx(3.0, abs=0.05)
    assert values["swap_glitch_area_mvns"] == pytest.approx(15.0, abs=3.5)
    assert values["refresh_glitch_mv"] == pytest.approx(3.0, abs=0.05)
    assert figures(synthetic({}))[0]["swap_glitch_mv"] < 0.01


def test_glitch_at_a_code_change_is_not_a_refresh_glitch():
    table = synthetic({})
    spike = at(table, 7, SWAP + 2e-9, SWAP + 7e-9)               # 512 -> 511
    table["out"][spike] = 0.3 + 10 * LSB + (0.5 * 1023 / 1024 + 4 * LSB) * 511 / 1023 - 4e-3
    values, _, _ = figures(table)
    assert values["swap_glitch_mv"] == pytest.approx(4.0, abs=0.05)
    assert values["refresh_glitch_mv"] < 0.01


def test_glitch_between_old_and_new_does_not_count():
    table = synthetic({})
    between = at(table, 4, SWAP + 2e-9, SWAP + 7e-9)             # 512 -> 1023
    table["out"][between] = 0.65
    assert figures(table)[0]["swap_glitch_mv"] < 0.01


@pytest.mark.parametrize("planted", [0.2, -0.35])
def test_history_of_512_after_0_and_after_1023(planted):
    values, _, _ = figures(synthetic({}, history=planted), history=True)
    assert values["history_lsb"] == pytest.approx(abs(planted), abs=0.01)


def test_no_refresh_gives_no_refresh_glitch():
    values, _, _ = figures(synthetic({}, codes=(0, 512, 511, 1023, 896, 896)))
    assert "refresh_glitch_mv" not in values
    assert values["swap_glitch_mv"] < 0.01


def test_history_needs_a_repeated_code():
    with pytest.raises(MeasureError):
        figures(synthetic({}, codes=(0, 512, 511, 1023, 896, 896)), history=True)


# ---------------------------------------------------------------------------
# First result after a full-scale step
# ---------------------------------------------------------------------------
STEP_CODES = (0, 1023, 1023, 0, 992, 992)


def step_table(first_full=0.0, first_992=0.0, zero_shift=0.0):
    """STEP_CODES on a line with 10 LSB offset; errors in LSB on the first
    1023 and the first 992, and a shift of the first 0 (after reset)."""
    unit = 0.5 / 1024
    levels = [0.3 + 10 * unit + unit * code for code in STEP_CODES]
    levels[0] += zero_shift * unit
    levels[1] += first_full * unit
    levels[4] += first_992 * unit
    return conversion_table(STEP_CODES, levels)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_error_of_992_after_0(sign):
    values, runs, _ = figures(step_table(first_992=1.2 * sign), after_step=True)
    assert [run.code for run in runs] == list(STEP_CODES[:-1])
    assert values["step_err_lsb"] == pytest.approx(1.2, abs=0.02)
    errors = step_errors(step_table(first_992=1.2 * sign), runs)
    assert sorted(errors) == [1, 3, 4]                    # 1023 after 0, 0 after 1023, 992 after 0
    assert errors[4] == pytest.approx(1.2 * sign, abs=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_step_error_takes_the_worst_step_in_either_order(order):
    big, small = (0.9, -0.6) if order > 0 else (-0.6, 0.9)
    values, _, _ = figures(step_table(first_full=big, first_992=small), after_step=True)
    assert values["step_err_lsb"] == pytest.approx(0.9, abs=0.02)


def test_step_line_is_the_refreshed_1023_and_the_last_0():
    # A first 1023 0.5 LSB low and a first 0 2 LSB high must not move the
    # line: 992 sits on it.
    table = step_table(first_full=-0.5, zero_shift=2.0)
    zero, step = step_line(figures(table)[1])
    assert zero == pytest.approx(0.3 + 10 * 0.5 / 1024, abs=1e-6)
    assert step == pytest.approx(0.5 / 1024, rel=1e-3)
    assert abs(step_errors(table, figures(table)[1])[4]) < 0.02


def test_step_error_takes_the_worst_held_sample():
    table = step_table(first_992=0.3)
    table["out"][at(table, 4, 6.0e-6, 6.1e-6)] -= 1.1 * 0.5 / 1024     # 0.8 LSB below the line
    values, _, _ = figures(table, after_step=True)
    assert values["step_err_lsb"] == pytest.approx(0.8, abs=0.02)


def test_step_error_needs_a_refreshed_1023_and_a_step():
    with pytest.raises(MeasureError):
        figures(synthetic({}, codes=(0, 512, 511, 1023, 896, 896)), after_step=True)
    with pytest.raises(MeasureError):
        figures(synthetic({}, codes=(0, 500, 1000, 1023, 1023, 1023)), after_step=True)


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------
def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt")
    table = synthetic({}, step=20e-9)
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    good = tmp_path / "good.txt"
    good.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows))
    assert read_table(good)["out"].size == rows.shape[0]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(good.read_text().replace("e-", "x-", 1).replace(" 1.2", " nan", 1))
    with pytest.raises(MeasureError):
        read_table(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" ".join(n for n in names if n != "valid") + "\n1 2 3\n")
    with pytest.raises(MeasureError):
        read_table(short)


@pytest.mark.parametrize("order", [1, -1])
def test_mismatch_delta_takes_the_largest_change(order):
    from heal.mismatch_post import delta_worst
    equal = {0: 0.0, 512: 0.1, 1023: 0.0, 896: -0.2}
    skewed = {0: 0.0, 512: 0.1 + order * 0.3, 1023: 0.0, 896: -0.2 - order * 0.05}
    assert delta_worst(equal, skewed) == pytest.approx(0.3)
    with pytest.raises(MeasureError):
        delta_worst(equal, {0: 0.0, 1023: 0.0})


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------
def _write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows))


def test_convert_post_prints_history_only_when_asked(tmp_path, monkeypatch, capsys):
    from heal import convert_post
    _write_table(tmp_path / "held.txt", synthetic({}, history=0.2, step=2e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert convert_post.main(["convert_post", "held.txt", "--history"]) == 0
    printed = capsys.readouterr().out
    assert "history_lsb = 0.2" in printed
    assert convert_post.main(["convert_post", "held.txt"]) == 0
    assert "history_lsb" not in capsys.readouterr().out


def test_convert_post_prints_the_first_error_only_when_asked(tmp_path, monkeypatch, capsys):
    from heal import convert_post
    _write_table(tmp_path / "idle.txt", idle_table(0.7))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert convert_post.main(["convert_post", "idle.txt", "--first"]) == 0
    assert "first_err_lsb = 0.7" in capsys.readouterr().out
    assert convert_post.main(["convert_post", "idle.txt"]) == 0
    assert "first_err_lsb" not in capsys.readouterr().out
    assert convert_post.main(["convert_post", "missing.txt", "--first"]) == 1


def test_convert_post_prints_the_step_error_only_when_asked(tmp_path, monkeypatch, capsys):
    from heal import convert_post
    _write_table(tmp_path / "step.txt", step_table(first_992=-1.05))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert convert_post.main(["convert_post", "step.txt", "--step"]) == 0
    printed = capsys.readouterr().out
    assert "step_err_lsb = 1.05" in printed
    assert "conversion 5 (992 after 0)" in printed
    assert convert_post.main(["convert_post", "step.txt"]) == 0
    assert "step_err_lsb" not in capsys.readouterr().out
    _write_table(tmp_path / "convert.txt", synthetic({}, codes=(0, 512, 511, 1023, 896, 896)))
    assert convert_post.main(["convert_post", "convert.txt", "--step"]) == 1      # no refreshed 1023


def test_convert_post_fails_on_a_missing_table_or_a_wrong_word(tmp_path, monkeypatch):
    from heal import convert_post
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert convert_post.main(["convert_post"]) == 1                      # no convert.txt
    assert convert_post.main(["convert_post", "held.txt", "--histroy"]) == 2
