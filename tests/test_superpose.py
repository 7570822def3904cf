# ---------------------------------------------------------------------------
# test_superpose.py : known answers of the superposed code errors
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benches.make_codes import SUPERPOSE
from heal.measure import LSB, MeasureError
from heal.superpose import figures, held_values, main, worst_over
from tests.synthetic import conversion_table

def synthetic(planted, codes=SUPERPOSE, offset_lsb=10.0, gain_lsb=4.0, closure=0.0, step=1e-9):
    """Back-to-back conversions; bit i steps OUT by 2^i + planted[i] LSB.

    Code 1023 lands `closure` LSB above the sum of its bit steps.
    """
    lsb = (0.5 * 1023 / 1024 + gain_lsb * LSB) / 1023
    levels = []
    for code in codes:
        steps = sum(2 ** bit + planted.get(bit, 0.0) for bit in range(10) if code >> bit & 1)
        levels.append(0.3 + offset_lsb * LSB + lsb * (steps + (closure if code == 1023 else 0.0)))
    return conversion_table(codes, levels, step)


def superposed(planted, **kwargs):
    held, unsettled = held_values(synthetic(planted, **kwargs))
    assert unsettled == 0
    return figures(held)


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(path, rows, fmt="%.9e", header=" ".join(names), comments="")


def figure_lines(text):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in text.splitlines() if " = " in line)}


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_ideal_bits_give_no_error():
    values, _, err, weight = superposed({})
    assert np.max(np.abs(err)) < 1e-6
    assert weight == pytest.approx([2 ** bit for bit in range(10)], abs=1e-6)


def test_msb_weight_error():
    # MSB 0.3 LSB heavy: step = 1023.3/1023 of the planted LSB, so
    # err(511) = -511 * 0.3 / 1023.3, err(512) = 0.3 - 512.3 * 0.3 / 1023.3.
    values, out, err, weight = superposed({9: 0.3})
    assert err[511] == pytest.approx(-0.1498, abs=0.01)
    assert err[512] == pytest.approx(+0.1498, abs=0.01)
    assert weight[9] - 512 == pytest.approx(0.3 - 512.3 * 0.3 / 1023.3, abs=0.01)
    assert values["worst_code"] == 510                   # ties with 513
    assert values["worst_err_lsb"] == pytest.approx(-0.1495, abs=0.01)
    assert values["inl_sup_lsb"] == pytest.approx(0.1498, abs=0.01)
    assert values["dnl_sup_lsb"] == pytest.approx(0.2996, abs=0.01)
    assert values["closure_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_predicted_volts_follow_the_bits():
    _, out, _, _ = superposed({9: 0.3, 2: -0.2}, offset_lsb=-20.0, gain_lsb=-3.0)
    lsb = (0.5 * 1023 / 1024 - 3 * LSB) / 1023
    zero = 0.3 - 20 * LSB
    assert out[0] == pytest.approx(zero, abs=1e-9)
    assert out[516] == pytest.approx(zero + lsb * (512.3 + 3.8), abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_closure_at_full_scale(sign):
    values, _, err, _ = superposed({}, closure=sign * 0.2)
    assert values["closure_lsb"] == pytest.approx(-sign * 0.2, abs=0.005)
    assert err[511] + err[512] == pytest.approx(-sign * 0.2, abs=0.005)
    assert values["worst_err_lsb"] * sign < 0            # the complement's sign wins


@pytest.mark.parametrize("planted, code, error", [
    ({3: 0.4, 6: -0.25}, 8, 0.4 - 8 * 0.15 / 1023),
    ({3: -0.25, 6: 0.4}, 64, 0.4 - 64 * 0.15 / 1023),
])
def test_worst_picked_in_either_order(planted, code, error):
    values, _, _, _ = superposed(planted)
    assert values["worst_code"] == code
    assert values["worst_err_lsb"] == pytest.approx(error, abs=0.005)
    assert values["worst_abs_lsb"] == pytest.approx(error, abs=0.005)
    assert values["dnl_sup_lsb"] == pytest.approx(0.65, abs=0.005)         # 63 -> 64


# ---------------------------------------------------------------------------
# Missing codes and files
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("codes", [
    tuple(code for code in SUPERPOSE if code != 64),
    tuple(65 if code == 64 else code for code in SUPERPOSE),
    SUPERPOSE[1:],
])
def test_missing_one_bit_code_fails(codes):
    with pytest.raises(MeasureError):
        held_values(synthetic({}, codes=codes))


def test_post_writes_the_table_and_fails_on_a_bad_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 1                                # no codes.txt
    write_table(tmp_path / "codes.txt", synthetic({9: 0.3}, step=4e-9))
    assert main([]) == 0
    values = figure_lines(capsys.readouterr().out)
    assert values["worst_code"] == 510
    assert values["dnl_sup_lsb"] == pytest.approx(0.2996, abs=0.01)
    csv = np.loadtxt(tmp_path / "superpose.csv", delimiter=",", skiprows=1)
    assert csv.shape == (1024, 3) and csv[512, 2] == pytest.approx(0.1498, abs=0.01)
    text = (tmp_path / "codes.txt").read_text()
    (tmp_path / "codes.txt").write_text(text.replace("e-", "x-", 1))
    assert main([]) == 1


# ---------------------------------------------------------------------------
# Worst code over corners
# ---------------------------------------------------------------------------
def corner(folder, errors):
    folder.mkdir()
    err = np.zeros(1024)
    for code, value in errors.items():
        err[code] = value
    np.savetxt(folder / "superpose.csv", np.column_stack([np.arange(1024), 0.3 + err * 1e-3, err]),
               delimiter=",", fmt=("%d", "%.9f", "%+.6f"), header="code,out_V,err_LSB", comments="")
    return str(folder)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_corners_in_either_order(tmp_path, order, capsys):
    big, small = (100, 200)[::order]
    folders = [corner(tmp_path / "tt", {big: 0.5, small: -0.1, 512: 2.0, 1023: -2.0}),
               corner(tmp_path / "ff", {big: 0.45, small: -0.7, 0: 3.0, 511: 1.0})]
    code, err = worst_over(folders)
    assert code == small
    assert list(err) == pytest.approx([-0.1, -0.7])
    assert main(["--worst", *folders]) == 0
    assert figure_lines(capsys.readouterr().out)["worst_code"] == small


def test_worst_over_corners_fails_on_a_bad_table(tmp_path):
    good = corner(tmp_path / "tt", {100: 0.5})
    assert main(["--worst", good, str(tmp_path / "absent")]) == 1
    short = tmp_path / "ss"
    short.mkdir()
    (short / "superpose.csv").write_text("code,out_V,err_LSB\n0,0.3,0.0\n1,0.3005,0.1\n")
    with pytest.raises(MeasureError):
        worst_over([good, str(short)])
    (short / "superpose.csv").write_text(open(f"{good}/superpose.csv").read().replace("0.5", "nan"))
    with pytest.raises(MeasureError):
        worst_over([good, str(short)])
