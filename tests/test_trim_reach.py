"""Known-answer tests of the trim reach script and the Rset string generator."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import rset_string  # noqa: E402
import trim_reach  # noqa: E402

TAPS = 16
GM = 3.3e-6 * 1.03 ** (np.arange(TAPS) - 8)


# code choice

def test_code_nearest_to_50_khz():
    # 48.5 kHz at code 8 gives 49.955 at code 9 and 51.45 at code 10
    code, curve = trim_reach.choose_code(GM, 48.5e3)
    assert code == 9
    assert curve[9] == pytest.approx(48.5e3 * 1.03)


def test_code_stops_at_the_ends():
    assert trim_reach.choose_code(GM, 30e3)[0] == 15
    assert trim_reach.choose_code(GM, 80e3)[0] == 0


@pytest.mark.parametrize("gm", [GM[:15], np.where(np.arange(TAPS) == 3, np.nan, GM), -GM])
def test_code_refuses_a_garbled_curve(gm):
    with pytest.raises(trim_reach.ReachError):
        trim_reach.choose_code(gm, 48.5e3)


# worst points

def test_extremes_in_both_orders():
    cold, hot = (-20.0, 1.7), (85.0, 1.9)
    for points in ({cold: 52e3, hot: 47e3}, {hot: 47e3, cold: 52e3}):
        (low_point, low), (high_point, high) = trim_reach.extremes(points)
        assert (low_point, low, high_point, high) == (hot, 47e3, cold, 52e3)


@pytest.mark.parametrize("points", [{}, {(85.0, 1.9): None}, {(85.0, 1.9): float("nan")}])
def test_extremes_refuse_missing_points(points):
    with pytest.raises(trim_reach.ReachError):
        trim_reach.extremes(points)


def test_margin_takes_the_nearer_limit():
    # 47 kHz sits 1.07% above 46.5, 53 kHz 0.94% below 53.5
    points = {(85.0, 1.7): 47e3, (-20.0, 1.9): 53e3}
    assert trim_reach.margin(points) == pytest.approx(np.log(53.5 / 53))
    points = {(85.0, 1.7): 46e3, (-20.0, 1.9): 50e3}
    assert trim_reach.margin(points) == pytest.approx(np.log(46 / 46.5))
    assert trim_reach.margin(points) < 0


# strings alone

def test_string_figures_known_answer():
    trim = 300e3 * 1.03 ** (8 - np.arange(TAPS))
    trim[5] *= 1.005
    figures = trim_reach.string_figures(trim, 1.2 * trim)
    assert figures["string_step"] == pytest.approx(1.03 * 1.005 - 1)
    assert figures["string_reach"] == pytest.approx(1.03 ** 15)
    assert figures["ratio_min"] == pytest.approx(1.2)
    assert figures["rset_middle"] == pytest.approx(300e3)


def test_string_figures_refuse_a_reversed_or_short_string():
    trim = 300e3 * 1.03 ** (8 - np.arange(TAPS))
    with pytest.raises(trim_reach.ReachError):
        trim_reach.string_figures(trim[::-1], 1.2 * trim[::-1])
    with pytest.raises(trim_reach.ReachError):
        trim_reach.string_figures(trim[:15], 1.2 * trim[:15])


# drift and mismatch

def test_drift_keeps_its_sign():
    points = {(85.0, 1.7): 47e3, (-20.0, 1.9): 51.5e3}
    figures = trim_reach.drift(50e3, points)
    assert figures[(85.0, 1.7)] == pytest.approx(-0.06)
    assert figures[(-20.0, 1.9)] == pytest.approx(0.03)


@pytest.mark.parametrize("reference, points", [(None, {(85.0, 1.7): 47e3}), (0.0, {(85.0, 1.7): 47e3}),
                                               (50e3, {}), (50e3, {(85.0, 1.7): float("nan")})])
def test_drift_refuses_missing_figures(reference, points):
    with pytest.raises(trim_reach.ReachError):
        trim_reach.drift(reference, points)


def test_mismatch_known_answer():
    # two samples 1% either side of 300 kOhm on rset_trim, rset_damp held at 1.2 times the mean:
    # sample sigma sqrt(2) * 1%, and the same on the ratio
    nominal = 300e3 * 1.03 ** (8 - np.arange(TAPS))
    trim = np.array([nominal * 1.01, nominal * 0.99])
    damp = np.array([1.2 * nominal, 1.2 * nominal])
    figures = trim_reach.mismatch_figures(trim, damp)
    assert np.allclose(figures["trim"], np.sqrt(2) * 0.01)
    assert np.allclose(figures["damp"], 0)
    assert np.allclose(figures["ratio"], np.sqrt(2) * 0.01, rtol=2e-4)


@pytest.mark.parametrize("trim, damp", [
    (np.ones((1, TAPS)), np.ones((1, TAPS))),
    (np.ones((3, TAPS)), np.ones((3, TAPS - 1))),
    (np.ones((3, TAPS)), np.where(np.arange(TAPS) == 4, np.nan, 1.0) * np.ones((3, TAPS))),
    (-np.ones((3, TAPS)), np.ones((3, TAPS))),
])
def test_mismatch_refuses_short_or_garbled_samples(trim, damp):
    with pytest.raises(trim_reach.ReachError):
        trim_reach.mismatch_figures(trim, damp)


# centre estimate

def pairing(code, f_code):
    # a pairing whose chosen code sits at one end, with no drift over its points
    f_middle = f_code / 1.03 ** (code - 8)
    return {"process": "tt", "passives": "typical", "gm": GM, "f_middle": f_middle, "code": code,
            "f_trimmed": f_code, "points": {(85.0, 1.7): f_code, (-20.0, 1.7): f_code}}


def test_balanced_scale_splits_the_miss():
    # 55 kHz at code 0 and 44 kHz at code 15: a larger Rset lowers both, so the balance lies
    # below 1 at sqrt(44 * 55 / (46.5 * 53.5)) = 0.9863
    scale, worst = trim_reach.balanced_scale([pairing(0, 55e3), pairing(15, 44e3)])
    assert scale == pytest.approx(0.9863, abs=0.0013)
    assert worst == pytest.approx(np.log(44 / (46.5 * 0.9863)), abs=0.002)
    assert worst < 0


def test_balanced_scale_needs_runs():
    with pytest.raises(trim_reach.ReachError):
        trim_reach.balanced_scale([{"process": "ss", "passives": "low", "points": {}}])


# corner headers

def test_header_names_the_corner_files(tmp_path):
    kit = trim_reach.kit_folder()
    if not kit.is_dir():
        pytest.fail(f"{kit} is missing")
    text = trim_reach.corner_header("ss", "high", kit)
    for name in ("parameters_fet_ss.spice", "parameters_res_high.spice",
                 "parameters_cap_high.spice", "corners/ss.spice", "res_high__cap_high.spice"):
        assert name in text
    assert "res_low" not in text and "parameters_fet_ff" not in text
    assert ".param MC_MM_SWITCH=0" in text and ".option seed=1" in text
    sampled = trim_reach.corner_header("tt", "typical", kit, seed=7)
    assert ".param MC_MM_SWITCH=1" in sampled and ".option seed=7" in sampled
    with pytest.raises(trim_reach.ReachError):
        trim_reach.corner_header("ss", "high", tmp_path)
    with pytest.raises(trim_reach.ReachError):
        trim_reach.corner_header("sf", "typical", kit)


# string generator

def test_body_length_round_trip():
    for width in (0.35, 2.0):
        # within half a grid step of body
        grid = rset_string.SHEET * rset_string.GRID / rset_string.effective_width(width)
        length = rset_string.body_length(7e3, width)
        assert rset_string.device_ohms(length, width) == pytest.approx(7e3, abs=grid / 2 + 1e-6)
        down = rset_string.body_length(7e3, width, down=True)
        assert 7e3 - grid < rset_string.device_ohms(down, width) <= 7e3
    with pytest.raises(ValueError):
        rset_string.body_length(rset_string.head(2.0), 2.0)


def test_plan_steps_and_ratio():
    plan = rset_string.summary(rset_string.R_CODE8, rset_string.WIDTH, rset_string.BASE_UNITS)
    taps = np.array(plan["taps"])
    steps = taps[:-1] / taps[1:]
    assert np.all(steps <= rset_string.STEP_LIMIT)
    assert np.all(steps > rset_string.STEP - 0.0005)
    assert taps[8] == pytest.approx(rset_string.R_CODE8, rel=1e-3)
    assert plan["ratio_min"] == pytest.approx(1.2, abs=2e-4)
    assert plan["ratio_max"] == pytest.approx(1.2, abs=2e-4)


def test_mismatch_sigma_of_one_long_unit():
    # 2 um by 1000 um: the body gives 2.06% / sqrt(2000) = 0.046%, the head adds about 1%
    sigma = rset_string.mismatch_sigma([1000.0], {}, 2.0, 15)
    assert sigma == pytest.approx(0.0206 / np.sqrt(2000), rel=0.015)
    # four such units in series average down by two
    assert rset_string.mismatch_sigma([1000.0] * 4, {}, 2.0, 15) == pytest.approx(sigma / 2, rel=1e-6)
