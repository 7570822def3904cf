# ---------------------------------------------------------------------------
# test_model.py : charge model against hand-worked cases
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from model.charge import LSB, Params, convert, endpoint_error_lsb, ideal_output, inl_dnl, transfer_curve
from model.worst_code import FIXED_CODES, worst_code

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


@pytest.mark.parametrize("gain_db, dnl", [(60, 0.51), (70, 0.16), (80, 0.05)])
def test_finite_gain_dnl(gain_db, dnl):
    assert inl_dnl(transfer_curve(Params(gain=10 ** (gain_db / 20))))[1] == pytest.approx(dnl, abs=0.02)


def test_share_charge_acts_through_one_bits():
    err = endpoint_error_lsb(transfer_curve(Params(q_share=0.045e-15)))
    assert np.sign(err[511]) == -np.sign(err[512])
    assert abs(err[511] - err[512]) == pytest.approx(0.25, abs=0.02)


def test_worst_code_is_the_largest_error_outside_the_fixed_codes():
    params = Params(gain=10 ** 3.5, q_top1=0.075e-15)
    code, err = worst_code(params)
    errors = np.abs(endpoint_error_lsb(transfer_curve(params)))
    assert code not in FIXED_CODES
    assert err == pytest.approx(max(e for c, e in enumerate(errors) if c not in FIXED_CODES))
