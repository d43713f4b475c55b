"""Known-answer tests of nenquad.measure."""

import numpy as np
import pytest

from nenquad import measure

F0 = 50e3
PERIOD = 1 / F0


def sine_trace(cycles=12, points=2000, phase=0.0, offset=0.0, amplitude=1.0, frequency=F0):
    t = np.linspace(0, cycles / frequency, cycles * points + 1)
    return t, offset + amplitude * np.sin(2 * np.pi * frequency * t + phase)


def uneven_time(stop, count, seed=1):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


# read_wrdata

def write(path, rows):
    path.write_text("".join(" ".join(f"{value: .8e}" for value in row) + " \n" for row in rows))
    return path


def test_read_wrdata_default_format(tmp_path):
    t = np.array([0.0, 1e-6, 2e-6])
    rows = [[x, 0.1 * i, x, -0.2 * i] for i, x in enumerate(t)]
    data = measure.read_wrdata(write(tmp_path / "w.txt", rows), ["a", "b"])
    assert np.allclose(data["time"], t)
    assert np.allclose(data["a"], [0, 0.1, 0.2])
    assert np.allclose(data["b"], [0, -0.2, -0.4])


def test_read_wrdata_single_scale(tmp_path):
    rows = [[0.0, 1.0, 2.0], [1e-6, 3.0, 4.0]]
    data = measure.read_wrdata(write(tmp_path / "w.txt", rows), ["a", "b"], single_scale=True)
    assert np.allclose(data["a"], [1, 3])
    assert np.allclose(data["b"], [2, 4])


def test_read_wrdata_from_ngspice_layout(tmp_path):
    # as ngspice writes it: leading space, sign column, trailing space, blank last line
    path = tmp_path / "w.txt"
    path.write_text(" 0.00000000e+00  1.00000000e+00  0.00000000e+00 -1.00000000e+00 \n"
                    " 1.00000000e-08  6.28318530e-05  1.00000000e-08  1.00000000e-02 \n\n")
    data = measure.read_wrdata(path, ["a", "b"])
    assert data["b"][0] == -1.0 and data["time"][1] == 1e-8


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])


def test_read_wrdata_empty_file(tmp_path):
    (tmp_path / "w.txt").write_text("\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "w.txt", ["a"])


def test_read_wrdata_wrong_column_count(tmp_path):
    rows = [[0.0, 1.0, 0.0, 2.0], [1e-6, 1.0, 1e-6, 2.0]]
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path / "w.txt", rows), ["a"])


def test_read_wrdata_garbled_line(tmp_path):
    path = write(tmp_path / "w.txt", [[0.0, 1.0], [1e-6, 2.0]])
    path.write_text(path.read_text() + " 2.0e-6  nonsense \n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["a"])


def test_read_wrdata_header_is_refused(tmp_path):
    path = write(tmp_path / "w.txt", [[0.0, 1.0], [1e-6, 2.0]])
    path.write_text(" time  v(a) \n" + path.read_text())
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["a"], single_scale=True)


def test_read_wrdata_time_going_back(tmp_path):
    rows = [[0.0, 1.0], [2e-6, 2.0], [1e-6, 3.0]]
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path / "w.txt", rows), ["a"])


def test_read_wrdata_nan(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" 0.0 1.0 \n 1e-6 nan \n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["a"])


# read_raw

RAW = """Title: * raw test
Date: Thu Dec 24 10:18:21  2026
Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xcore.outr1)\tvoltage
\t2\ti(vdd)\tcurrent
Values:
 0\t0.000000000000000e+00
\t9.000000000000000e-01
\t-5.000000000000000e-06

 1\t3.000000000000000e-10
\t9.100000000000000e-01
\t-6.000000000000000e-06

"""


def test_read_raw_as_ngspice_writes_it(tmp_path):
    path = tmp_path / "t.raw"
    path.write_text(RAW)
    data = measure.read_raw(path)
    assert list(data) == ["time", "v(xcore.outr1)", "i(vdd)"]
    assert np.allclose(data["time"], [0, 3e-10])
    assert np.allclose(data["v(xcore.outr1)"], [0.9, 0.91])
    assert np.allclose(data["i(vdd)"], [-5e-6, -6e-6])


@pytest.mark.parametrize("change", [
    ("No. Points: 2", "No. Points: 3"),
    ("Flags: real", "Flags: complex"),
    ("9.100000000000000e-01", "garbage"),
    ("9.100000000000000e-01", "nan"),
    (" 1\t3.0", " 2\t3.0"),
    ("Values:", "Numbers:"),
    ("\t1\tv(xcore.outr1)", "\t5\tv(xcore.outr1)"),
])
def test_read_raw_refuses_a_garbled_file(tmp_path, change):
    path = tmp_path / "t.raw"
    path.write_text(RAW.replace(*change))
    with pytest.raises(ValueError):
        measure.read_raw(path)


def test_read_raw_missing_or_truncated(tmp_path):
    with pytest.raises(ValueError):
        measure.read_raw(tmp_path / "absent.raw")
    path = tmp_path / "t.raw"
    path.write_text(RAW[:RAW.index(" 1\t3.0")])
    with pytest.raises(ValueError):
        measure.read_raw(path)


# crossings

def test_average_ignores_crowded_samples():
    # dense steps on the positive half only, as around a fast edge
    coarse = np.linspace(0, 10 * PERIOD, 2001)
    dense = np.linspace(0, 10 * PERIOD, 200001)
    t = np.union1d(coarse, dense[np.sin(2 * np.pi * F0 * dense) > 0.5])
    v = 0.9 + 0.2 * np.sin(2 * np.pi * F0 * t)
    assert measure.average(t, v, 0, 10 * PERIOD) == pytest.approx(0.9, abs=1e-4)
    assert np.mean(v) > 0.95


def test_average_of_a_step_in_both_orders():
    t = np.array([0.0, 1.0, 1.0 + 1e-9, 3.0])
    assert measure.average(t, np.array([1.0, 1.0, 0.0, 0.0]), 0, 3) == pytest.approx(1 / 3, rel=1e-6)
    assert measure.average(t, np.array([0.0, 0.0, 1.0, 1.0]), 0, 3) == pytest.approx(2 / 3, rel=1e-6)


def test_average_bad_input():
    t, v = sine_trace(cycles=2)
    with pytest.raises(ValueError):
        measure.average(t, v, 1.0, 2.0)
    with pytest.raises(ValueError):
        measure.average(t, v[:-1], 0, PERIOD)
    with pytest.raises(ValueError):
        measure.average(t, np.where(t > PERIOD, np.nan, v), 0, 2 * PERIOD)


def test_crossings_rise_and_fall():
    t, v = sine_trace(cycles=3)
    rise = measure.crossings(t, v, 0.5, "rise")
    fall = measure.crossings(t, v, 0.5, "fall")
    assert np.allclose(rise, PERIOD / 12 + PERIOD * np.arange(3), atol=1e-10)
    assert np.allclose(fall, 5 * PERIOD / 12 + PERIOD * np.arange(3), atol=1e-10)


def test_crossings_interpolates_between_samples():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([1.75])


def test_crossings_bad_input():
    with pytest.raises(ValueError):
        measure.crossings([0.0], [1.0], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([], [], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, edge="up")


KICKED_EDGE = PERIOD / 20


def kicked_sine(cycles=12, kick_delay=0.3e-6, kick=-0.5, width=0.2e-6):
    # every rising crossing followed by a kick that takes the sine back under the level
    t = np.linspace(0, cycles * PERIOD, cycles * 4000 + 1)
    v = np.sin(2 * np.pi * F0 * (t - KICKED_EDGE))
    since = np.mod(t - KICKED_EDGE, PERIOD) - kick_delay
    v = v + np.where((since >= 0) & (since < width), kick, 0.0)
    return t, v


def test_crossings_band_ignores_a_blip_at_the_falling_crossing():
    # a 2 mV blip just after each falling crossing takes the sine back over the level
    t = np.linspace(0, 6 * PERIOD, 6 * 4000 + 1)
    v = np.sin(2 * np.pi * F0 * (t - KICKED_EDGE))
    since = np.mod(t - KICKED_EDGE - PERIOD / 2, PERIOD)
    v = v + np.where((since >= 0.02 * PERIOD) & (since < 0.03 * PERIOD), 0.2, 0.0)
    assert measure.crossings(t, v, 0.0, "rise").size == 12
    kept = measure.crossings(t, v, 0.0, "rise", band=0.3)
    assert np.allclose(kept, KICKED_EDGE + PERIOD * np.arange(6), atol=PERIOD / 4000)
    assert measure.frequency(t, v, 0.0, 0.0, 4, band=0.3) == pytest.approx(F0, rel=1e-4)
    falls = measure.crossings(t, -v, 0.0, "fall", band=0.3)
    assert np.allclose(falls, kept, atol=PERIOD / 4000)


def test_crossings_band_bad_input():
    t, v = sine_trace(cycles=3)
    for band in (-0.1, np.nan):
        with pytest.raises(ValueError):
            measure.crossings(t, v, 0.0, "rise", band=band)


def test_frequency_and_phase_of_a_kicked_sine():
    t, v = kicked_sine(kick=-0.2)
    # without the band each kick reads as a cycle, twice the frequency
    assert measure.frequency(t, v, 0.0, 0.5 * PERIOD, 8) > 1.5 * F0
    assert measure.frequency(t, v, 0.0, 0.5 * PERIOD, 8, band=0.3) == pytest.approx(F0, rel=1e-4)
    lagging = np.sin(2 * np.pi * F0 * (t - KICKED_EDGE) - np.pi / 2)
    assert measure.phase_deg(t, v, lagging, 0.0, 0.0, 0.5 * PERIOD, 8, band=0.3) == \
        pytest.approx(90.0, abs=0.05)
    assert measure.phase_deg(t, lagging, v, 0.0, 0.0, 0.5 * PERIOD, 8, band=0.3) == \
        pytest.approx(-90.0, abs=0.05)


# frequency

def test_frequency_of_50khz_on_uneven_steps():
    t = uneven_time(12 * PERIOD, 24000)
    v = 0.9 + 0.2 * np.sin(2 * np.pi * F0 * t)
    assert measure.frequency(t, v, 0.9, 1.5 * PERIOD, 8) == pytest.approx(F0, rel=1e-5)


def test_frequency_is_not_twice_or_half():
    t, v = sine_trace(cycles=12, frequency=25e3)
    assert measure.frequency(t, v, 0.0, 0.0, 8) == pytest.approx(25e3, rel=1e-6)


def test_frequency_needs_enough_cycles():
    t, v = sine_trace(cycles=5)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.0, 0.0, 8)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.0, 0.0, 0)


def test_frequency_before_takes_the_last_periods():
    # 40 kHz for six periods, then 50 kHz: the eight periods before the stop are all at 50 kHz
    first = 6 / 40e3
    t = np.linspace(0.0, first + 12 / 50e3, 400001)
    phase = np.where(t < first, 40e3 * t, 6 + 50e3 * (t - first))
    v = np.sin(2 * np.pi * phase)
    stop = first + 10.5 / 50e3
    assert measure.frequency_before(t, v, 0.0, stop, 8) == pytest.approx(50e3, rel=1e-4)
    # an earlier stop takes in periods at 40 kHz
    assert measure.frequency_before(t, v, 0.0, first + 3.5 / 50e3, 8) < 45e3


def test_frequency_before_is_not_twice_or_half():
    t, v = sine_trace(cycles=12, frequency=25e3)
    assert measure.frequency_before(t, v, 0.0, t[-1], 8) == pytest.approx(25e3, rel=1e-6)


def test_frequency_before_needs_enough_cycles():
    t, v = sine_trace(cycles=12)
    with pytest.raises(ValueError):
        measure.frequency_before(t, v, 0.0, 5.5 * PERIOD, 8)
    with pytest.raises(ValueError):
        measure.frequency_before(t, np.zeros_like(t), 0.5, t[-1], 8)
    with pytest.raises(ValueError):
        measure.frequency_before(t, v, 0.0, t[-1], 0)


# phase_deg

@pytest.mark.parametrize("lag_deg", [90.0, -90.0, 30.0, 179.0])
def test_phase_of_lagging_and_leading_signals(lag_deg):
    t, a = sine_trace(cycles=12)
    b = 0.9 + 0.2 * np.sin(2 * np.pi * F0 * t - np.radians(lag_deg))
    assert measure.phase_deg(t, a, b, 0.0, 0.9, PERIOD, 8) == pytest.approx(lag_deg, abs=0.01)


def test_phase_sine_leads_its_own_lagging_quadrature():
    t, sine = sine_trace(cycles=12)
    cosine = np.cos(2 * np.pi * F0 * t)
    assert measure.phase_deg(t, sine, -cosine, 0.0, 0.0, PERIOD, 8) == pytest.approx(90.0, abs=0.01)
    assert measure.phase_deg(t, sine, cosine, 0.0, 0.0, PERIOD, 8) == pytest.approx(-90.0, abs=0.01)


def test_phase_near_180_averages_around_the_circle():
    t, a = sine_trace(cycles=12)
    wobble = np.where(np.floor(t / PERIOD) % 2 == 0, 1.0, -1.0)
    b = np.sin(2 * np.pi * F0 * t - np.pi - np.radians(wobble))
    result = measure.phase_deg(t, a, b, 0.0, 0.0, PERIOD, 8)
    assert abs(abs(result) - 180.0) < 0.2
    assert -180.0 < result <= 180.0


def test_phase_needs_enough_cycles():
    t, a = sine_trace(cycles=4)
    with pytest.raises(ValueError):
        measure.phase_deg(t, a, a, 0.0, 0.0, 0.0, 8)


# fundamental_phase_deg

@pytest.mark.parametrize("lead_deg", [90.0, -90.0, 88.5, 91.7, 179.0])
def test_fundamental_phase_of_leading_and_lagging_signals(lead_deg):
    t = uneven_time(12 * PERIOD, 24000)
    a = 0.9 + 0.2 * np.sin(2 * np.pi * F0 * t)
    b = 0.85 + 0.15 * np.sin(2 * np.pi * F0 * t - np.radians(lead_deg))
    assert measure.fundamental_phase_deg(t, a, b, PERIOD, 11 * PERIOD, 10) == \
        pytest.approx(lead_deg, abs=0.002)
    assert measure.fundamental_phase_deg(t, b, a, PERIOD, 11 * PERIOD, 10) == \
        pytest.approx(-lead_deg if lead_deg != 180 else 180, abs=0.002)


def test_fundamental_phase_ignores_harmonics_that_move_the_crossings():
    # a second harmonic shifts the crossings of b by about a degree, not its fundamental
    t = uneven_time(12 * PERIOD, 24000, seed=3)
    w = 2 * np.pi * F0 * t
    a = np.sin(w)
    b = np.sin(w - np.radians(90)) + 0.02 * np.sin(2 * w + np.pi / 2)
    crossing = measure.phase_deg(t, a, b, 0.0, 0.0, PERIOD, 10)
    assert abs(crossing - 90.0) > 0.5
    assert measure.fundamental_phase_deg(t, a, b, PERIOD, 11 * PERIOD, 10) == pytest.approx(90.0, abs=0.002)


def test_fundamental_phase_of_sine_and_cosine_quadrature():
    t, sine = sine_trace(cycles=12)
    cosine = np.cos(2 * np.pi * F0 * t)
    assert measure.fundamental_phase_deg(t, sine, -cosine, 0.0, 10 * PERIOD, 10) == pytest.approx(90.0, abs=1e-6)
    assert measure.fundamental_phase_deg(t, cosine, sine, 0.0, 10 * PERIOD, 10) == pytest.approx(90.0, abs=1e-6)


def test_fundamental_phase_rejects_a_window_off_the_trace():
    t, a = sine_trace(cycles=4)
    with pytest.raises(ValueError):
        measure.fundamental_phase_deg(t, a, a, 0.0, 10 * PERIOD, 10)
    with pytest.raises(ValueError):
        measure.fundamental_phase_deg(t, a, a, 2 * PERIOD, PERIOD, 1)


def test_fundamental_phase_rejects_garbled_input():
    t, a = sine_trace(cycles=12)
    broken = a.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        measure.fundamental_phase_deg(t, a, broken, 0.0, 10 * PERIOD, 10)
    with pytest.raises(ValueError):
        measure.fundamental_phase_deg(t, a, a[:-1], 0.0, 10 * PERIOD, 10)
    with pytest.raises(ValueError):
        measure.fundamental_phase_deg(t, a, np.zeros_like(a), 0.0, 10 * PERIOD, 10)


# thd_pct

def test_thd_of_one_percent_third_harmonic():
    t = uneven_time(14 * PERIOD, 30000)
    w = 2 * np.pi * F0 * t
    v = 0.9 + 0.2 * np.sin(w) + 0.002 * np.sin(3 * w + 0.4)
    assert measure.thd_pct(t, v, 1.3 * PERIOD) == pytest.approx(1.0, abs=0.005)


def test_thd_sums_harmonics_as_power():
    t, _ = sine_trace(cycles=12)
    w = 2 * np.pi * F0 * t
    v = np.sin(w) + 0.03 * np.sin(2 * w) + 0.04 * np.sin(5 * w)
    assert measure.thd_pct(t, v, 0.0) == pytest.approx(5.0, abs=0.01)


def test_thd_uses_exactly_the_given_cycles():
    t, _ = sine_trace(cycles=14)
    w = 2 * np.pi * F0 * t
    clean_until = 11.5 * PERIOD
    v = np.sin(w) + np.where(t > clean_until, 0.2 * np.sin(3 * w), 0.0)
    assert measure.thd_pct(t, v, 0.5 * PERIOD, cycles=10) < 0.01
    assert measure.thd_pct(t, v, 0.5 * PERIOD, cycles=12) > 1.0


def test_thd_needs_enough_cycles():
    t, v = sine_trace(cycles=8)
    with pytest.raises(ValueError):
        measure.thd_pct(t, v, 0.0, cycles=10)


# envelope and settle_time

def test_envelope_follows_a_growing_sine():
    # amplitude steps at each zero crossing, so every cycle has an exact peak
    tau = 200e-6
    t = uneven_time(40.5 * PERIOD, 16000)
    amplitude = 0.2 * (1 - np.exp(-(np.floor(t / PERIOD) + 1) * PERIOD / tau))
    v = 0.9 + amplitude * np.sin(2 * np.pi * F0 * t)
    times, peaks = measure.envelope(t, v, 0.9)
    cycles = np.arange(1, 40)
    assert times.size == 39
    assert np.allclose(times, PERIOD * (cycles + 0.25), atol=0.002 * PERIOD)
    assert np.allclose(peaks, 0.2 * (1 - np.exp(-(cycles + 1) * PERIOD / tau)), rtol=1e-4)


def test_settle_time_of_ten_percent():
    tau = 300e-6
    times = PERIOD * np.arange(1, 101)
    peaks = 0.2 * (1 - np.exp(-times / tau))
    expected = times[np.argmax(times >= tau * np.log(10))]
    assert measure.settle_time(times, peaks, 0.10, final=0.2) == pytest.approx(expected)
    assert measure.settle_time(times, peaks, 0.10) == pytest.approx(expected)


def test_settle_time_waits_for_an_overshoot():
    times = np.arange(1.0, 9.0)
    peaks = np.array([0.5, 0.95, 1.15, 1.05, 0.98, 1.0, 1.0, 1.0])
    assert measure.settle_time(times, peaks, 0.10, final=1.0) == 4.0


def test_settle_time_never_settled():
    with pytest.raises(ValueError):
        measure.settle_time([1.0, 2.0, 3.0], [1.0, 1.0, 2.0], 0.10, final=1.0)
    with pytest.raises(ValueError):
        measure.settle_time([], [], 0.10)
    with pytest.raises(ValueError):
        measure.settle_time([1.0, 2.0], [1.0, np.nan], 0.10)


def test_envelope_needs_two_cycles():
    t = np.linspace(0, PERIOD, 100)
    with pytest.raises(ValueError):
        measure.envelope(t, np.sin(2 * np.pi * F0 * t), 0.0)


# cycle_amplitudes

def test_cycle_amplitudes_of_a_steady_sine_on_uneven_steps():
    t = uneven_time(12.3 * PERIOD, 4000)
    w = 2 * np.pi * F0 * t
    v = 0.9 + 0.2 * np.sin(w) + 0.01 * np.sin(3 * w + 0.7)
    times, amplitudes = measure.cycle_amplitudes(t, v, 0.9)
    assert times.size == 11
    assert np.allclose(amplitudes, 0.2, rtol=1e-4)
    assert np.allclose(np.diff(times), PERIOD, rtol=1e-3)


def test_cycle_amplitudes_follow_an_exponential_growth():
    # crossings of the middle fall at whole periods, so each cycle's answer is its mid-time amplitude
    rate = 1 / 200e-6
    t = uneven_time(20.5 * PERIOD, 12000, seed=4)
    v = 0.9 + 0.01 * np.exp(rate * t) * np.sin(2 * np.pi * F0 * t)
    times, amplitudes = measure.cycle_amplitudes(t, v, 0.9)
    middles = PERIOD * (np.arange(1, 20) + 0.5)
    assert np.allclose(times, middles, atol=1e-3 * PERIOD)
    assert np.allclose(amplitudes, 0.01 * np.exp(rate * middles), rtol=2e-3)


def test_cycle_amplitudes_ignore_a_kick_at_the_peak():
    # 30 mV for 0.3 us at every positive peak, sampled finely as a simulator would
    t = np.union1d(uneven_time(12 * PERIOD, 3000, seed=2),
                   np.concatenate([PERIOD * (k + 0.25) + np.linspace(-0.2e-6, 0.6e-6, 161)
                                   for k in range(12)]))
    clean = 0.9 + 0.2 * np.sin(2 * np.pi * F0 * t)
    after_peak = t % PERIOD - PERIOD / 4
    kicked = clean + np.where((after_peak >= 0) & (after_peak < 0.3e-6), 0.03, 0.0)
    _, reference = measure.cycle_amplitudes(t, clean, 0.9)
    _, amplitudes = measure.cycle_amplitudes(t, kicked, 0.9)
    assert np.all(np.abs(amplitudes / reference - 1) < 0.005)

    # its area, 2 x 30 mV x 0.3 us / 20 us, is what moves the fundamental
    assert np.allclose(amplitudes - reference, 2 * 0.03 * 0.3e-6 / PERIOD, rtol=0.05)

    # the highest sample takes the kick whole
    _, peaks = measure.envelope(t, kicked, 0.9)
    assert np.all(peaks > 0.225)


def test_cycle_amplitudes_tell_half_from_whole():
    t, v = sine_trace(cycles=6, amplitude=0.1, offset=0.9)
    _, amplitudes = measure.cycle_amplitudes(t, v, 0.9)
    assert np.allclose(amplitudes, 0.1, rtol=1e-4)


def test_cycle_amplitudes_refuse_bad_input():
    t = np.linspace(0, 1.5 * PERIOD, 300)
    with pytest.raises(ValueError):
        measure.cycle_amplitudes(t, np.sin(2 * np.pi * F0 * t), 0.0)
    t, v = sine_trace(cycles=4)
    with pytest.raises(ValueError):
        measure.cycle_amplitudes(t, np.where(t > 2 * PERIOD, np.nan, v), 0.0)
    backwards = t.copy()
    backwards[100] = backwards[99]
    with pytest.raises(ValueError):
        measure.cycle_amplitudes(backwards, v, 0.0)
    with pytest.raises(ValueError):
        measure.cycle_amplitudes(t, v[:-1], 0.0)
    with pytest.raises(ValueError):
        measure.cycle_amplitudes(t, v, 0.0, harmonics=0)


def test_cycle_amplitudes_drop_noise_crossings():
    # a 5 mV, 2 MHz ripple makes extra crossings at every rising zero of a 10 mV sine
    t = np.linspace(0, 8 * PERIOD, 40001)
    v = 0.01 * np.sin(2 * np.pi * F0 * t) + 0.005 * np.sin(2 * np.pi * 2e6 * t)
    split, _ = measure.cycle_amplitudes(t, v, 0.0, harmonics=1)
    assert split.size > 7
    times, amplitudes = measure.cycle_amplitudes(t, v, 0.0, harmonics=1, shortest=0.7 * PERIOD)
    assert times.size in (7, 8)
    assert np.allclose(np.diff(times), PERIOD, rtol=0.05)
    assert np.allclose(amplitudes, 0.01, rtol=0.05)
    with pytest.raises(ValueError):
        measure.cycle_amplitudes(t, v, 0.0, shortest=-1.0)


def test_cycle_amplitudes_need_samples_in_each_cycle():
    t = np.linspace(0, 4 * PERIOD, 17)
    with pytest.raises(ValueError):
        measure.cycle_amplitudes(t, np.sin(2 * np.pi * F0 * t + 0.3), 0.0)


# kicks

KICK_EDGES = PERIOD * (np.arange(2, 10) + 0.25)


def kicked_trace(heights, tau=0.1e-6, edges=KICK_EDGES, opening=0.0):
    """0.2 V sine with a third harmonic and a decaying step at each edge.

    Steps crowd after the edges as a simulator's do. A nonzero `opening` puts a
    further step of that height half a period after each edge.
    """
    starts = np.concatenate((edges, edges + PERIOD / 2)) if opening else np.asarray(edges)
    sizes = np.concatenate((heights, [opening] * len(edges))) if opening else np.asarray(heights)
    dense = np.concatenate([start + np.geomspace(1e-9, 3e-6, 300) for start in starts])
    t = np.union1d(uneven_time(12 * PERIOD, 2400, seed=3), np.concatenate((starts, dense)))
    w = 2 * np.pi * F0 * t
    v = 0.9 + 0.2 * np.sin(w) + 0.004 * np.sin(3 * w + 0.5)
    for start, size in zip(starts, sizes):
        after = t > start
        v[after] += size * np.exp(-(t[after] - start) / tau)
    return t, v


def test_kick_height_and_settling():
    tau = 0.1e-6
    t, v = kicked_trace([0.025] * KICK_EDGES.size, tau)
    heights, settles = measure.kicks(t, v, KICK_EDGES, 2e-6, tolerance=1e-3)
    assert heights.size == KICK_EDGES.size
    assert np.allclose(heights, 0.025, rtol=0.02)
    assert np.allclose(settles, tau * np.log(25), rtol=0.03)


def test_kick_downwards_keeps_its_sign():
    t, v = kicked_trace([-0.02] * KICK_EDGES.size)
    heights, _ = measure.kicks(t, v, KICK_EDGES, 2e-6)
    assert np.allclose(heights, -0.02, rtol=0.02)


def test_no_kick_reads_near_zero():
    t, v = kicked_trace([0.0] * KICK_EDGES.size)
    heights, settles = measure.kicks(t, v, KICK_EDGES, 2e-6)
    assert np.all(np.abs(heights) < 1e-5)
    assert np.all(settles == 0.0)


def test_kick_fit_leaves_out_the_opening_edges():
    t, v = kicked_trace([0.02] * KICK_EDGES.size, opening=-0.03)
    heights, settles = measure.kicks(t, v, KICK_EDGES, 2e-6, others=KICK_EDGES + PERIOD / 2)
    assert np.allclose(heights, 0.02, rtol=0.02)
    assert np.allclose(settles, 0.1e-6 * np.log(20), rtol=0.03)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_kick_in_either_order(order):
    sizes = np.array([0.01, 0.012, 0.03, 0.015, 0.011, 0.01, 0.013, 0.01])[::order]
    t, v = kicked_trace(sizes)
    height, settle = measure.worst_kick(t, v, KICK_EDGES, 2e-6)
    assert height == pytest.approx(0.03, rel=0.02)
    assert settle == pytest.approx(0.1e-6 * np.log(30), rel=0.03)
    heights, _ = measure.kicks(t, v, KICK_EDGES, 2e-6)
    assert np.argmax(heights) == (2 if order == 1 else 5)


def test_worst_kick_picks_the_largest_size_of_either_sign():
    t, v = kicked_trace([0.01, -0.03, 0.02, 0.01, 0.01, 0.01, 0.01, 0.01])
    height, _ = measure.worst_kick(t, v, KICK_EDGES, 2e-6)
    assert height == pytest.approx(-0.03, rel=0.02)


def test_kick_not_settled_in_the_window_raises():
    t, v = kicked_trace([0.025] * KICK_EDGES.size, tau=1e-6)
    with pytest.raises(ValueError):
        measure.kicks(t, v, KICK_EDGES, 2e-6)


def test_kicks_refuse_bad_input():
    t, v = kicked_trace([0.02] * KICK_EDGES.size)
    with pytest.raises(ValueError):
        measure.kicks(t, v, [], 2e-6)
    with pytest.raises(ValueError):
        measure.kicks(t, v, KICK_EDGES[:1], 2e-6)
    with pytest.raises(ValueError):
        measure.kicks(t, v, KICK_EDGES[::-1], 2e-6)
    with pytest.raises(ValueError):
        measure.kicks(t, v, np.append(KICK_EDGES, np.nan), 2e-6)
    with pytest.raises(ValueError):
        measure.kicks(t, v, KICK_EDGES, 0.0)
    with pytest.raises(ValueError):
        measure.kicks(t, v, KICK_EDGES, 2e-6, tolerance=-1e-3)
    with pytest.raises(ValueError):
        measure.kicks(t, np.where(t > 5 * PERIOD, np.nan, v), KICK_EDGES, 2e-6)
    with pytest.raises(ValueError):
        measure.kicks(t, v[:-1], KICK_EDGES, 2e-6)

    # an edge without a whole period of samples around it
    with pytest.raises(ValueError):
        measure.kicks(t, v, np.append(KICK_EDGES, 11.9 * PERIOD), 2e-6, period=PERIOD)


# worst-case pickers

@pytest.mark.parametrize("values", [[0.21, 0.17, 0.19], [0.19, 0.17, 0.21]])
def test_smallest_and_largest_in_either_order(values):
    assert measure.smallest(values) == 0.17
    assert measure.smallest(values[::-1]) == 0.17
    assert measure.largest(values) == 0.21
    assert measure.largest(values[::-1]) == 0.21


def test_furthest_from_target_in_either_order():
    assert measure.furthest([89.5, 91.0, 88.7], 90.0) == 88.7
    assert measure.furthest([88.7, 91.0, 89.5], 90.0) == 88.7
    assert measure.furthest([91.3, 88.9], 90.0) == 91.3
    assert measure.furthest([88.9, 91.3], 90.0) == 91.3


def test_pickers_refuse_bad_input():
    for picker in (measure.smallest, measure.largest):
        with pytest.raises(ValueError):
            picker([])
        with pytest.raises(ValueError):
            picker([1.0, np.nan])
    with pytest.raises(ValueError):
        measure.furthest([], 90.0)


# decode_serial

def serial_trace(bits, period=250e-9, delay=5e-9, idle=3):
    """Clock with idle cycles around the word; data changes just after each rising edge."""
    t = np.arange(0, (len(bits) + 2 * idle) * period, period / 50)
    phase = (t / period) % 1.0
    clk = np.where(phase < 0.5, 1.8, 0.0)
    index = np.floor((t - delay) / period).astype(int) - idle
    data = np.zeros_like(t)
    inside = (index >= 0) & (index < len(bits))
    data[inside] = 1.8 * np.array(bits)[index[inside]]
    return t, clk, data


WORD = [1, 0, 1, 0, 0, 0, 0, 0, 0, 0, 1, 1]


def test_decode_msb_and_lsb_first():
    t, clk, data = serial_trace(WORD)
    start = 3 * 250e-9
    assert measure.decode_serial(t, clk, data, 0.9, 12, "msb", "fall", t_start=start) == 0b101000000011
    assert measure.decode_serial(t, clk, data, 0.9, 12, "lsb", "fall", t_start=start) == 0b110000000101


def test_decode_frame_ending_before_t_stop():
    t, clk, data = serial_trace(WORD)
    stop = (3 + 12) * 250e-9 + 1e-9
    assert measure.decode_serial(t, clk, data, 0.9, 12, "msb", "fall", t_stop=stop) == 0b101000000011


def test_decode_on_the_wrong_edge_differs():
    t, clk, data = serial_trace(WORD)
    start = 3 * 250e-9 - 20e-9
    assert measure.decode_serial(t, clk, data, 0.9, 12, "msb", "fall", t_start=start) == 0b101000000011
    assert measure.decode_serial(t, clk, data, 0.9, 12, "msb", "rise", t_start=start) == 0b010100000001


def test_decode_needs_enough_edges():
    t, clk, data = serial_trace(WORD, idle=0)
    with pytest.raises(ValueError):
        measure.decode_serial(t, clk, data, 0.9, 16, "msb", "fall")
    with pytest.raises(ValueError):
        measure.decode_serial(t, clk, data, 0.9, 12, "middle", "fall")
    with pytest.raises(ValueError):
        measure.decode_serial(t[:1], clk[:1], data[:1], 0.9, 1)
