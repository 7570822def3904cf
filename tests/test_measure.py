# ---------------------------------------------------------------------------
# test_measure.py : known answers of the conversion figures
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from heal.measure import LSB, MeasureError, figures, read_table

T0 = 0.35e-6
TAU = 20e-9
SWAP = 4.55e-6


def synthetic(errors, codes=(0, 512, 511, 1023, 896), offset_lsb=10.0, gain_lsb=4.0,
              spike_mv=0.0, step=1e-9):
    """A five-conversion run with planted errors (LSB) on top of the ideal line."""
    time = np.arange(0.0, T0 + 5 * 5e-6 + 0.2e-6, step)
    span = 0.5 * 1023 / 1024 + gain_lsb * LSB
    volts = {code: 0.3 + offset_lsb * LSB + span * code / 1023 + errors.get(code, 0.0) * span / 1023
             for code in codes}
    out = np.full_like(time, 0.31)
    busy = np.zeros_like(time)
    valid = np.zeros_like(time)
    bits = np.zeros((10, time.size))
    old = 0.31
    for index, code in enumerate(codes):
        start = T0 + index * 5e-6
        busy[(time >= start) & (time < start + 4.6e-6)] = 1.2
        valid[(time >= start + 4.6e-6) & (time < start + 5e-6 + 4.5e-6)] = 1.2
        after = time >= start + SWAP
        new = volts[code]
        out[after] = new + (old - new) * np.exp(-(time[after] - start - SWAP) / TAU)
        if index == 2 and spike_mv:
            spike = (time >= start + SWAP) & (time < start + SWAP + 5e-9)
            out[spike] = max(old, new) + spike_mv * 1e-3
        load = time >= start - 2.5e-6 if index else time >= 0
        for bit in range(10):
            bits[bit, load] = 1.2 * ((code >> bit) & 1)
        old = new
    table = {"time": time, "out": out, "busy": busy, "valid": valid,
             "vdd_v": np.full_like(time, 1.2), "vdd_i": np.full_like(time, -100e-6),
             "vr_v": np.full_like(time, 0.8), "vr_i": np.zeros_like(time),
             "vcm_v": np.full_like(time, 0.3), "vcm_i": np.zeros_like(time)}
    table.update({f"code{bit}": bits[bit] for bit in range(10)})
    return table


def test_known_error_offset_gain_and_power():
    values, runs, errors = figures(synthetic({512: 0.7, 896: -0.3}))
    assert [run.code for run in runs] == [0, 512, 511, 1023, 896]
    assert values["err_max_lsb"] == pytest.approx(0.7, abs=0.01)
    assert errors[896] == pytest.approx(-0.3, abs=0.01)
    assert values["raw_offset_lsb"] == pytest.approx(10.0, abs=0.05)
    assert values["raw_gain_lsb"] == pytest.approx(4.0, abs=0.05)
    assert values["power_mw"] == pytest.approx(0.12, rel=1e-3)


@pytest.mark.parametrize("planted", [{512: -0.3, 896: 0.7}, {512: 0.7, 896: -0.3}])
def test_worst_picked_in_either_order(planted):
    values, _, _ = figures(synthetic(planted))
    assert values["err_max_lsb"] == pytest.approx(0.7, abs=0.01)


def test_conversion_time_of_the_largest_step():
    values, _, _ = figures(synthetic({}))
    step = 0.5 * 1023 / 1024 + 4 * LSB                       # code 511 -> 1023 is 512 LSB
    expected = max(SWAP + TAU * math.log(abs(v) / (0.5 * LSB))
                   for v in (0.25 * step, 512 / 1023 * step, 127 / 1023 * step))
    assert values["t_conv_us"] == pytest.approx(expected * 1e6, abs=0.003)


def test_swap_excursion():
    values, _, _ = figures(synthetic({}, spike_mv=3.0))
    assert values["swap_excursion_mv"] == pytest.approx(3.0, abs=0.05)
    assert figures(synthetic({}))[0]["swap_excursion_mv"] < 0.01


def test_missing_endpoint_fails():
    with pytest.raises(MeasureError):
        figures(synthetic({}, codes=(0, 512, 511, 600, 896)))


def test_too_few_conversions_fails():
    with pytest.raises(MeasureError):
        figures(synthetic({}), count=6)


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


def test_output_still_moving_counts_as_not_settled():
    table = synthetic({})
    late = table["time"] > T0 + 4 * 5e-6 + 4.8e-6
    table["out"][late] += (table["time"][late] - table["time"][late][0]) * 2e4    # 20 mV/us drift
    values, _, _ = figures(table)
    assert values["t_conv_us"] == pytest.approx(4.99, abs=1e-6)
