# ---------------------------------------------------------------------------
# test_model.py : charge model against hand-worked cases
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from model import sequence
from model.charge import LSB, Params, convert, core_output, endpoint_error_lsb, ideal_output, inl_dnl, transfer_curve
from model.bench import FIXED_CODES, worst_code

SKEW = dict(c1=3e-12 * 1.0025, c2=3e-12 * 0.9975)       # C2 = 0.995 C1


def test_ideal_charges_give_the_ideal_line():
    for code in (0, 1, 511, 512, 1023):
        assert convert(code) == pytest.approx(ideal_output(code) - 0.3, abs=1e-8)


def test_one_pass_fails_and_two_pass_cancel_mismatch():
    inl1, dnl1 = inl_dnl(transfer_curve(Params(passes=1, **SKEW)))
    inl2, dnl2 = inl_dnl(transfer_curve(Params(**SKEW)))
    assert inl1 == pytest.approx(1.7, abs=0.1) and dnl1 == pytest.approx(2.6, abs=0.1)
    assert inl2 < 0.05 and dnl2 < 0.05


def test_offset_is_code_independent():
    curve = transfer_curve(Params(vos1=2e-3))
    assert inl_dnl(curve)[0] < 0.05
    assert curve[0] / LSB == pytest.approx(12 * 2e-3 / LSB, rel=0.05)     # 12 Vos1


# ---------------------------------------------------------------------------
# OTA1's chopper
# ---------------------------------------------------------------------------
# Offset weights at Cx = 0.3 pF, S = C1 + C2 = 6 pF: RE -Cx/S = -0.05, each
# transfer 0.5, O2 1 + (C3 + Cx)/S = 2.05. Straight: RE, pass 1, pass-2
# slots 1-2 (5.95); crossed: pass-2 slots 3-10 and O2 (6.05).
def test_chopper_takes_the_offset_to_a_tenth():
    curve = transfer_curve(Params(vos1=2e-3, vos1_crossed=-2e-3))
    assert inl_dnl(curve)[0] < 0.05
    assert curve[0] == pytest.approx(-0.1 * 2e-3, rel=1e-3)             # -0.41 LSB


def test_crossed_offset_equal_to_the_straight_one_is_no_chopper():
    assert convert(0, Params(vos1=2e-3, vos1_crossed=2e-3)) == pytest.approx(12 * 2e-3, rel=1e-6)
    assert convert(0, Params(vos1=2e-3)) == pytest.approx(12 * 2e-3, rel=1e-6)


@pytest.mark.parametrize("straight, crossed", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_each_state_has_its_own_weight(straight, crossed):
    out = convert(0, Params(vos1=straight, vos1_crossed=crossed))
    assert out == pytest.approx(5.95 * straight + 6.05 * crossed, rel=1e-6)


def test_crossing_a_slot_late_moves_the_offset(monkeypatch):
    # from pass-2 slot 4's share: slot 3 straight, -0.1 + 2 * 0.5 = 0.9 Vos1
    monkeypatch.setattr(sequence, "CROSS_FROM", (sequence.BASE2 + 6, 1))
    assert convert(0, Params(vos1=2e-3, vos1_crossed=-2e-3)) == pytest.approx(0.9 * 2e-3, rel=1e-3)


def test_straight_again_before_o2_ends_moves_the_offset(monkeypatch):
    # back to straight for O2's last half-phase: -0.1 + 2 * 2.05 = 4.0 Vos1
    monkeypatch.setattr(sequence, "CROSS_UNTIL", (sequence.O2[1], 1))
    assert convert(0, Params(vos1=2e-3, vos1_crossed=-2e-3)) == pytest.approx(4.0 * 2e-3, rel=1e-3)


@pytest.mark.parametrize("crossed", [float("nan"), float("inf"), "2e-3"])
def test_garbled_crossed_offset_fails(crossed):
    with pytest.raises(ValueError):
        convert(0, Params(vos1=2e-3, vos1_crossed=crossed))


@pytest.mark.parametrize("gain_db, dnl", [(60, 0.51), (70, 0.16), (80, 0.05)])
def test_finite_gain_dnl(gain_db, dnl):
    assert inl_dnl(transfer_curve(Params(gain=10 ** (gain_db / 20))))[1] == pytest.approx(dnl, abs=0.02)


def test_share_charge_acts_through_one_bits():
    err = endpoint_error_lsb(transfer_curve(Params(q_share=0.045e-15)))
    assert np.sign(err[511]) == -np.sign(err[512])
    assert abs(err[511] - err[512]) == pytest.approx(0.25, abs=0.02)


def test_worst_code_is_the_largest_error_outside_the_fixed_codes():
    params = Params(gain=10 ** 3.5, q_top1=0.075e-15)
    errors = endpoint_error_lsb(transfer_curve(params))
    code, err = worst_code(errors)
    assert code not in FIXED_CODES
    assert abs(err) == pytest.approx(max(abs(e) for c, e in enumerate(errors) if c not in FIXED_CODES))


# ---------------------------------------------------------------------------
# terms measured on the blocks
# ---------------------------------------------------------------------------
def test_constant_residue_is_a_gain_error_only():
    curve = transfer_curve(Params(residue=((0.01, 1e-3), (0.3, 1e-3))))
    assert inl_dnl(curve)[0] < 0.02
    span = (curve[-1] - curve[0]) / (transfer_curve()[-1] - transfer_curve()[0])
    assert span == pytest.approx(1 - 1e-3, abs=2e-4)


def test_residue_of_large_levels_lightens_the_msb():
    # 1 % of the MSB's 0.25 V left behind in both passes: 2.5 mV, 5.1 LSB
    curve = transfer_curve(Params(residue=((0.2, 0.0), (0.25, 0.01))))
    step = (curve[-1] - curve[0]) / 1023
    assert (curve[512] - curve[511]) / step - 1 == pytest.approx(-0.01 * 0.25 / LSB, rel=0.02)


def test_leak_raising_the_top_lowers_the_output():
    leaky = transfer_curve(Params(leak=((0.125, -0.3e-15), (0.25, -0.3e-15))))
    ideal = transfer_curve()
    assert leaky[1023] < ideal[1023]
    assert leaky[0] == pytest.approx(ideal[0], abs=1e-9)


def test_gain_table_uses_the_level_of_out1():
    flat = core_output(np.arange(1024), Params(gain=10 ** (70 / 20)))
    table = core_output(np.arange(1024), Params(gain_table=((0.25, 10 ** 3.5), (0.85, 10 ** 3.5))))
    assert np.allclose(flat, table, atol=1e-9)
    low_high = inl_dnl(transfer_curve(Params(gain_table=((0.25, 1e3), (0.85, 1e5)))))
    high_low = inl_dnl(transfer_curve(Params(gain_table=((0.25, 1e5), (0.85, 1e3)))))
    assert low_high != pytest.approx(high_low)


def test_hold_gain_error_scales_the_output():
    p = Params(gain2_table=((0.25, 100.0), (0.85, 100.0)))
    assert convert(1023, p) == pytest.approx(convert(1023) * 100 / 101, rel=1e-6)
