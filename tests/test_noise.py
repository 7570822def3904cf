# ---------------------------------------------------------------------------
# test_noise.py : held-output noise estimate against worked cases
# ---------------------------------------------------------------------------
import dataclasses
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import charge, noise, sequence
from model.spice import SpiceError

CASES = Path(__file__).parent / "cases"
UNITS = charge.Params(cx=0.0)               # C1 = C2 = Cu, C3 = 2 Cu, no wiring
KT_CU = noise.BOLTZMANN * 300 / 3e-12       # kT/Cu at 300 K
AT_300K = 300 - noise.ZERO_CELSIUS
GRID = np.logspace(0, 6, 241)               # the decks' 40 points a decade, F_LOW..F_SPLIT
QUIET = {**dict.fromkeys(noise.FIGURES, 0.0), noise.LOW_DENSITY: (GRID, np.zeros_like(GRID))}


# ---------------------------------------------------------------------------
# kT/C of the core
# ---------------------------------------------------------------------------
def test_ktc_of_3pf_at_300k():
    assert noise.ktc_rms(3e-12, AT_300K) * 1e6 == pytest.approx(37.15, abs=0.01)


def test_rss_of_known_parts():
    assert noise.rss(3.0, 4.0) == 5.0
    assert noise.rss(3.0, 4.0, 12.0) == 13.0


def test_all_zeros_is_eleven_kt_over_cu():
    # 20 emptied T's, 20 transfers, RE on C3 = 2 Cu, O1 on C1 and C2: 44 kT Cu / (2 Cu)^2
    assert noise.core_ktc_variance(0, AT_300K, UNITS) == pytest.approx(11 * KT_CU, rel=1e-9)


def test_all_ones_follows_the_halvings():
    # a pass: reference, resets reaching 1 - 2^-m, joins Cu/2 reaching 2^-m, 10 transfers
    resets = sum((1 - 2.0 ** -m) ** 2 for m in range(1, 11))
    joins = 0.5 * sum(4.0 ** -m for m in range(10))
    one_pass = (1 - 2.0 ** -10) ** 2 + resets + joins + 10
    expected = (2 * one_pass + 2 + 2) / 4 * KT_CU
    assert noise.core_ktc_variance(1023, AT_300K, UNITS) == pytest.approx(expected, rel=1e-9)


def test_every_code_near_eleven_kt_over_cu():
    variances = noise.core_ktc_variance(np.arange(1024), AT_300K, UNITS) / KT_CU
    assert variances.min() > 10.5 and variances.max() < 11.5


def test_worst_code_in_both_orders():
    assert noise.worst_code([1.0, 2.0]) == (1, 2.0)
    assert noise.worst_code([2.0, 1.0]) == (0, 2.0)
    with pytest.raises(ValueError):
        noise.worst_code([1.0, math.nan])


# ---------------------------------------------------------------------------
# OTA noise referred to OUT
# ---------------------------------------------------------------------------
def test_offset_gain_matches_the_charge_model():
    p = charge.Params()
    moved = dataclasses.replace(p, vos1=1e-3)
    gain = (charge.convert(512, moved) - charge.convert(512, p)) / 1e-3
    assert noise.offset_gain(p) == pytest.approx(12.0)
    assert gain == pytest.approx(noise.offset_gain(p), rel=1e-3)


@pytest.mark.parametrize("cross_from", [sequence.CROSS_FROM, (sequence.BASE2 + 6, 1)])
def test_chopped_weights_match_the_charge_model(monkeypatch, cross_from):
    # sum s_k w_k = -0.1 with the sequence, 0.9 crossing from pass-2 slot 4
    monkeypatch.setattr(sequence, "CROSS_FROM", cross_from)
    p = charge.Params()
    times, weights, signs = noise.offset_events(p)
    chopped = dataclasses.replace(p, vos1=1e-3, vos1_crossed=-1e-3)
    gain = (charge.convert(512, chopped) - charge.convert(512, p)) / 1e-3
    assert gain == pytest.approx(np.sum(signs * weights), abs=1e-6)
    assert math.sqrt(noise.comb(1e-3, p)) == pytest.approx(abs(gain), rel=1e-5)


@pytest.mark.parametrize("chopper", [False, True])
def test_split_band_matches_the_sampling_comb_for_flicker(chopper):
    # 1/f at the freezes: the comb itself up to 100 MHz, its mean above,
    # against the estimate's comb below F_SPLIT and its mean above. With
    # the chopper the comb's lobe near 160 kHz must lie below F_SPLIT: a
    # split at 100 kHz gave 0.76 of the whole.
    p = charge.Params()
    _, weights, signs = noise.offset_events(p)
    mean = np.sum(weights ** 2)
    frequency = np.logspace(0, 8, 200001)
    comb = np.concatenate([noise.comb(part, p, chopper=chopper)
                           for part in np.array_split(frequency, 10)])
    exact = np.trapezoid(comb / frequency, frequency) + mean * math.log(noise.F_HIGH / 1e8)
    below = frequency <= noise.F_SPLIT
    split = (np.trapezoid(comb[below] / frequency[below], frequency[below])
             + mean * math.log(noise.F_HIGH / noise.F_SPLIT))
    assert 1.0 < split / exact < 1.05


def test_freezes_of_the_sequence():
    # RE, 20 transfer ends, O2, each at the end of its half-phase; chopper
    # crossed from pass-2 slot 3 through O2
    times, weights, signs = noise.offset_events(charge.Params())
    transfers = np.concatenate([np.arange(300, 2101, 200), np.arange(2400, 4201, 200)])
    assert times * 1e9 == pytest.approx(np.concatenate([[100], transfers, [4600]]))
    assert weights == pytest.approx([-0.05] + [0.5] * 20 + [2.05])
    assert list(signs) == [1] * 13 + [-1] * 9
    assert weights.sum() == pytest.approx(12.0)
    assert np.sum(signs * weights) == pytest.approx(-0.1)
    assert np.sum(weights ** 2) == pytest.approx(9.205)


def test_comb_at_low_frequency_is_the_offset_gain_squared():
    p = charge.Params()
    assert noise.comb(1e-3, p, chopper=False) == pytest.approx(noise.offset_gain(p) ** 2, rel=1e-9)
    assert noise.comb(1e-3, p) == pytest.approx(0.1 ** 2, rel=1e-6)


def test_comb_at_lines_of_the_phase_clock():
    # 10 MHz: every freeze in phase; 5 MHz: odd multiples of 100 ns (RE,
    # pass 1) against even ones (pass 2, O2)
    assert noise.comb(10e6, chopper=False) == pytest.approx(12.0 ** 2)
    assert noise.comb(10e6) == pytest.approx(0.1 ** 2, rel=1e-6)
    assert noise.comb(5e6, chopper=False) == pytest.approx((0.05 - 5 + 5 + 2.05) ** 2)
    assert noise.comb(5e6) == pytest.approx((0.05 - 5 + 1 - 4 - 2.05) ** 2)


@pytest.mark.parametrize("sign", [1, -1])
def test_comb_of_two_freezes_over_a_flat_density(monkeypatch, sign):
    # |1 + 2 s exp(-j 2 pi f T)|^2 = 5 + 4 s cos(2 pi f T); 2 pi F_SPLIT T = pi / 2
    spacing = 2.5e-6
    monkeypatch.setattr(noise, "offset_events", lambda p: (np.array([0.0, spacing]), np.array([1.0, 2.0]),
                                                            np.array([1, sign])))
    frequency = np.linspace(1.0, 1e5, 100000)
    density = np.full_like(frequency, 1e-9)
    turn = 2 * np.pi * spacing
    power = 5 * (1e5 - 1) + 4 * sign * (math.sin(turn * 1e5) - math.sin(turn)) / turn
    assert noise.comb_rms(frequency, density, 1.0, 1e5) == pytest.approx(1e-9 * math.sqrt(power), rel=1e-6)


def test_comb_of_flicker_on_the_decks_grid():
    # 1/f over F_LOW..F_SPLIT, against 1e4 points a decade: 1611.3 without the
    # chopper (the flat offset gain gave 144 ln 1e5 = 1658), 35.52 with it
    density = np.sqrt(1 / GRID)
    assert noise.comb_rms(GRID, density, 1.0, 1e5, chopper=False) ** 2 == pytest.approx(1611.3, rel=2e-3)
    assert noise.comb_rms(GRID, density, 1.0, 1e5) ** 2 == pytest.approx(35.52, rel=2e-3)


def test_chopper_sign_from_the_sequence(monkeypatch):
    assert charge.chopper_sign(*charge.RE_FREEZE) == 1
    assert [charge.chopper_sign(26, half) for half in (0, 1)] == [1, -1]
    assert [charge.chopper_sign(48, half) for half in (0, 1)] == [-1, 1]
    monkeypatch.setattr(sequence, "_chop", lambda phase, half: {"cs", "cx"})
    with pytest.raises(ValueError):
        charge.chopper_sign(10, 0)
    monkeypatch.setattr(sequence, "_chop", lambda phase, half: set())
    with pytest.raises(ValueError):
        noise.offset_events()


def test_white_density_over_a_known_band():
    frequency = np.logspace(0, 6, 241)
    density = np.full_like(frequency, 10e-9)
    assert noise.band_rms(frequency, density, 1.0, 1e6) == pytest.approx(10e-9 * math.sqrt(1e6 - 1))
    assert noise.band_rms(frequency, density, 1e2, 1e4) == pytest.approx(10e-9 * math.sqrt(9900))


def test_flicker_density_over_a_known_band():
    frequency = np.logspace(0, 6, 241)
    density = np.sqrt(1e-12 / frequency)
    assert noise.band_rms(frequency, density, 1.0, 1e6) ** 2 == pytest.approx(1e-12 * math.log(1e6), rel=1e-3)


def test_band_off_the_grid_fails():
    frequency = np.logspace(0, 6, 241)
    with pytest.raises(ValueError):
        noise.band_rms(frequency, np.ones_like(frequency), 1.0, 7e5)


# ---------------------------------------------------------------------------
# estimate
# ---------------------------------------------------------------------------
def test_transfers_add_in_power_at_half_weight():
    parts = noise.combine({**QUIET, "transfer_ota1_high_uv": 10.0}, AT_300K)
    assert parts["noise_ota1_uvrms"] == pytest.approx(10.0 * math.sqrt(20 * 0.25))


def slow(figures, rms_uv=math.sqrt(1.5)):
    """1 uV/sqrt(Hz) from 1 to 2 Hz, none from 3 Hz: 1.5 uV^2, where the comb is its f -> 0 value."""
    frequency = np.array([1.0, 2.0, 3.0, 1e6])
    density = np.array([1e-6, 1e-6, 0.0, 0.0])
    return {**figures, "transfer_ota1_low_uv": rms_uv, noise.LOW_DENSITY: (frequency, density)}


def test_slow_noise_moves_out_as_offsets_do():
    # OTA1 at 12 without the chopper, at -0.1 with it; OTA2 at 1
    unchopped = noise.combine(slow(QUIET), AT_300K, chopper=False)["noise_flicker_uvrms"]
    chopped = noise.combine(slow(QUIET), AT_300K)["noise_flicker_uvrms"]
    assert unchopped == pytest.approx(math.sqrt(1.5 * (12 ** 2 + 1)), rel=1e-6)
    assert chopped == pytest.approx(math.sqrt(1.5 * (0.1 ** 2 + 1)), rel=1e-6)


def test_estimate_gives_the_unchopped_flicker_beside_the_parts():
    values = noise.estimate({**slow(QUIET), "cap_scale": 1.0}, AT_300K)
    assert values["noise_flicker_unchopped_uvrms"] == pytest.approx(math.sqrt(1.5 * 145), rel=1e-6)
    assert values["noise_uvrms"] == pytest.approx(noise.combine(slow(QUIET), AT_300K)["noise_uvrms"])


def test_hold_stage_freezes_two_capacitors():
    parts = noise.combine(QUIET, AT_300K, cap_scale=0.9)
    assert parts["noise_hold_uvrms"] == pytest.approx(37.15 * math.sqrt(2 / 0.9), abs=0.02)


def test_total_is_the_rss_of_the_parts():
    figures = dict(zip(noise.FIGURES, (5.0, 40.0, 60.0, 70.0, 20.0)))
    figures[noise.LOW_DENSITY] = (GRID, np.full_like(GRID, 5e-6 / math.sqrt(1e6 - 1)))
    parts = noise.combine(figures, 105.0, cap_scale=0.9)
    total = parts.pop("noise_uvrms")
    assert total == pytest.approx(noise.rss(*parts.values()))
    assert parts["noise_ktc_uvrms"] == pytest.approx(
        math.sqrt(11 * noise.BOLTZMANN * 378.15 / 2.7e-12) * 1e6, rel=0.02)


@pytest.mark.parametrize("value", [None, "12.3x", math.nan, -1.0])
def test_garbled_figure_fails(value):
    with pytest.raises(ValueError):
        noise.combine({**QUIET, "o2_ota1_uv": value}, AT_300K)


def test_missing_low_density_fails():
    figures = dict(QUIET)
    del figures[noise.LOW_DENSITY]
    with pytest.raises(ValueError):
        noise.combine(figures, AT_300K)


@pytest.mark.parametrize("density", [
    None,                                                       # not a pair
    0.0,
    (GRID, np.full_like(GRID, math.nan)),                       # NaN
    (GRID, np.full_like(GRID, -1e-9)),                          # negative
    (GRID, np.zeros(GRID.size - 1)),                            # lengths differ
    (GRID[:-1], np.zeros(GRID.size - 1)),                       # stops short of F_SPLIT
    (GRID[::-1], np.zeros_like(GRID)),                          # falling
])
def test_garbled_low_density_fails(density):
    with pytest.raises(ValueError):
        noise.combine({**QUIET, noise.LOW_DENSITY: density}, AT_300K)


@pytest.mark.parametrize("rms_uv", [2 * math.sqrt(1.5), math.sqrt(1.5) / 2])
def test_low_density_unlike_its_rms_fails(rms_uv):
    with pytest.raises(ValueError):
        noise.combine(slow(QUIET, rms_uv), AT_300K)


def test_missing_figure_fails():
    figures = dict(QUIET)
    del figures["hold_ota2_uv"]
    with pytest.raises(ValueError):
        noise.combine(figures, AT_300K)


# ---------------------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "noise_rc.sp", folder)
    subprocess.run(["ngspice", "-b", "noise_rc.sp"], cwd=folder, capture_output=True, check=True, timeout=60)
    return folder / "noise_rc.raw"


def test_rc_spectrum_integrates_to_ktc(rc_raw):
    names, data = noise.read_raw(rc_raw)
    frequency = data[:, names.index("frequency")]
    devices = noise.device_densities(names, data)
    held = 2 / math.pi * math.atan(1e10 * 2 * math.pi * 1e3 * 1e-12)
    expected = noise.ktc_rms(1e-12, 27.0) * math.sqrt(held)
    assert list(devices) == ["r1"]
    assert noise.band_rms(frequency, devices["r1"], 1.0, 1e10) == pytest.approx(expected, rel=2e-3)


def test_truncated_raw_fails(rc_raw, tmp_path):
    blob = rc_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[:-8])
    with pytest.raises(SpiceError):
        noise.read_raw(cut)
    cut.write_bytes(blob.replace(b"No. Points:", b"No. Pints:"))
    with pytest.raises(SpiceError):
        noise.read_raw(cut)


def test_noise_decks_match_the_sequence():
    # every plain .noise deck closes its state's switches and holds the
    # plates that float there
    for name in noise.DECKS:
        noise.deck_body(name)


@pytest.mark.parametrize("old, new", [
    ("ve_t2x  e_t2x  0  {vdd}", "ve_t2x  e_t2x  0  {0}"),      # a closed switch opened
    ("ve_t1x  e_t1x  0  {0}", "ve_t1x  e_t1x  0  {vdd}"),      # an open switch closed
    ("lc1t   c1t    vcm   1e12\n", ""),                        # a floating plate left free
    ("lxr    xth.xr vcm   1e12", "lxr    xth.xr vcm   1e12\nlc2t   c2t    vcm   1e12"),
    ("lbb    xth.bb", "lbb    xth.bq"),                        # no such node in heal_th
    ("vcms dec 40 1 1e+10 1", "vcms dec 20 1 1e+10 1"),         # another grid
])
def test_a_noise_deck_off_its_state_fails(old, new):
    body = noise.deck_body("transfer")
    assert old in body
    with pytest.raises(SpiceError):
        noise.check_deck("transfer", body.replace(old, new))


