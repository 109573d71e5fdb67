import math

import numpy as np
import pytest

from artful import measure

PERIOD = 1e-6


def uneven_grid(start, stop, points, seed, keep=()):
    """Sorted random times with both ends and every time in `keep` included."""
    rng = np.random.default_rng(seed)
    times = np.concatenate(([start, stop], rng.uniform(start, stop, points), keep))
    return np.unique(times)


def square_wave(low, high, duty, periods, seed=1):
    """Square wave rising at 1, 2, ... periods with 1 ps symmetric edges, so its averages are exact."""
    rises = np.arange(1, periods + 1) * PERIOD
    falls = rises + duty * PERIOD
    half = 0.5e-12
    ramps = np.column_stack((rises - half, rises + half, falls - half, falls + half)).ravel()
    corner_t = np.concatenate(([0.0], ramps, [(periods + 1) * PERIOD]))
    corner_y = np.concatenate(([low], np.tile([low, high, high, low], periods), [low]))
    t = uneven_grid(0.0, corner_t[-1], 40 * (periods + 1), seed, corner_t)
    return t, np.interp(t, corner_t, corner_y), rises, falls


def pulse_train(amplitudes, base=0.0, seed=7):
    """One trapezoid pulse a period (rise 0.1, flat 0.4, fall 0.1 period), so period k averages
    base + amplitudes[k] / 2."""
    edges = np.arange(len(amplitudes) + 1) * PERIOD
    shape_t = np.array([0.0, 0.1, 0.5, 0.6]) * PERIOD
    corner_t = np.concatenate([start + shape_t for start in edges[:-1]] + [edges[-1:]])
    corner_y = np.concatenate([amplitude * np.array([0.0, 1.0, 1.0, 0.0]) for amplitude in amplitudes] + [[0.0]])
    t = uneven_grid(0.0, edges[-1], 30 * len(amplitudes), seed, corner_t)
    return t, base + np.interp(t, corner_t, corner_y), edges


# Averages and integrals

def test_window_average_square_wave():
    t, y, rises, _ = square_wave(0.2, 1.0, 0.3, 5)
    assert measure.window_average(t, y, rises[0], rises[3]) == pytest.approx(0.44, abs=1e-9)
    assert measure.window_average(t, 1.2 - y, rises[0], rises[3]) == pytest.approx(0.76, abs=1e-9)
    assert measure.window_average(t, y, rises[0], rises[0] + 0.3 * PERIOD) == pytest.approx(1.0, abs=1e-5)


def test_window_average_ramp_between_samples():
    t = uneven_grid(0.0, 10.0, 37, seed=2)
    y = 3.0 - 0.5 * t
    t0, t1 = 1.234, 8.765
    assert t0 not in t and t1 not in t
    assert measure.window_average(t, y, t0, t1) == pytest.approx(3.0 - 0.25 * (t0 + t1), abs=1e-12)


def test_window_average_inside_one_step():
    t = np.array([0.0, 1.0, 3.0])
    y = np.array([0.0, 2.0, 0.0])
    assert measure.window_average(t, y, 0.25, 0.75) == pytest.approx(1.0, abs=1e-12)
    assert measure.window_average(t, y, 0.5, 2.0) == pytest.approx((0.75 + 1.5) / 1.5, abs=1e-12)


def test_charge_of_ramp_current():
    t = uneven_grid(0.0, 1e-6, 50, seed=3)
    i = 2e-6 + 4.0 * t
    t0, t1 = 0.1234e-6, 0.8765e-6
    exact = 2e-6 * (t1 - t0) + 2.0 * (t1 ** 2 - t0 ** 2)
    assert measure.charge(t, i, t0, t1) == pytest.approx(exact, rel=1e-12)
    assert measure.charge(t, -i, t0, t1) == pytest.approx(-exact, rel=1e-12)


def test_peak_to_peak_interpolates_ends():
    t = np.arange(11.0)
    assert measure.peak_to_peak(t, t.copy(), 2.5, 7.25) == pytest.approx(4.75, abs=1e-12)


def test_peak_to_peak_inner_peak():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 5.0, -2.0, 0.0])
    assert measure.peak_to_peak(t, y, 0.5, 3.5) == pytest.approx(7.0, abs=1e-12)
    assert measure.peak_to_peak(t, -y, 0.5, 3.5) == pytest.approx(7.0, abs=1e-12)
    assert measure.peak_to_peak(t, y, 0.5, 1.5) == pytest.approx(2.5, abs=1e-12)


# Edges and periods

def test_edges_of_square_wave():
    t, y, rises, falls = square_wave(0.0, 1.2, 0.1, 6)
    np.testing.assert_allclose(measure.rising_edges(t, y, 0.6), rises, rtol=0, atol=1e-15)
    np.testing.assert_allclose(measure.falling_edges(t, y, 0.6), falls, rtol=0, atol=1e-15)


def test_edges_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 1.0, 1.0, 0.0])
    np.testing.assert_allclose(measure.rising_edges(t, y, 0.25), [0.25], atol=1e-15)
    np.testing.assert_allclose(measure.falling_edges(t, y, 0.25), [2.75], atol=1e-15)
    assert measure.rising_edges(t, y, 2.0).size == 0


def test_edges_touching_threshold_alternate():
    t = np.arange(7.0)
    y = np.array([0.0, 0.5, 0.0, 1.0, 0.5, 1.0, 0.0])
    up = measure.rising_edges(t, y, 0.5)
    down = measure.falling_edges(t, y, 0.5)
    np.testing.assert_allclose(up, [2.5, 4.0], atol=1e-15)
    np.testing.assert_allclose(down, [4.0, 5.5], atol=1e-15)


@pytest.mark.parametrize("amplitudes", [[1.0, 3.0, 2.0, 5.0], [5.0, 2.0, 3.0, 1.0]])
def test_period_averages_in_order(amplitudes):
    t, y, edges = pulse_train(amplitudes, base=0.25)
    averages = measure.period_averages(t, y, edges)
    np.testing.assert_allclose(averages, 0.25 + np.array(amplitudes) / 2, rtol=0, atol=1e-12)
    square_t, square_y, rises, _ = square_wave(0.0, 1.0, 0.3, 4)
    np.testing.assert_allclose(measure.period_averages(square_t, square_y, rises), [0.3] * 3, atol=1e-9)


def test_period_averages_needs_two_edges():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        measure.period_averages(t, t, [0.5])


# Settling

def settling(amplitude, tau, periods=20, seed=5):
    t = uneven_grid(0.0, periods * PERIOD, 4000, seed, keep=np.arange(periods + 1) * PERIOD)
    return t, 1.0 + amplitude * np.exp(-t / tau), np.arange(periods + 1) * PERIOD


def expected_settle(amplitude, tau, periods, t_start, tolerance):
    """Settle time from the closed-form period averages of 1 + a exp(-t / tau)."""
    starts = np.arange(periods) * PERIOD
    averages = 1.0 + amplitude * tau / PERIOD * (np.exp(-starts / tau) - np.exp(-(starts + PERIOD) / tau))
    final = averages[-1]
    outside = np.flatnonzero(np.abs(averages - final) > tolerance * abs(final))
    first = outside[-1] + 1 if outside.size else 0
    return starts[first] - t_start, averages


@pytest.mark.parametrize("amplitude", [0.5, -0.5])
def test_settle_time_exponential(amplitude):
    tau = 2e-6
    t, y, edges = settling(amplitude, tau)
    expected, averages = expected_settle(amplitude, tau, 20, 0.0, 0.005)
    band = 0.005 * abs(averages[-1])
    assert expected == pytest.approx(9 * PERIOD)
    assert abs(averages[8] - averages[-1]) > 1.2 * band
    assert abs(averages[9] - averages[-1]) < 0.9 * band
    assert measure.settle_time(t, y, edges, 0.0, 0.005) == pytest.approx(expected, abs=1e-15)


def test_settle_time_from_start_not_edge():
    t, y, edges = settling(0.5, 2e-6)
    t_start = 0.3 * PERIOD
    assert measure.settle_time(t, y, edges, t_start, 0.005) == pytest.approx(8.7 * PERIOD, abs=1e-15)


def test_settle_time_settled_from_first_period():
    t, y, edges = settling(0.001, 2e-6)
    t_start = 0.3 * PERIOD
    assert measure.settle_time(t, y, edges, t_start, 0.005) == pytest.approx(0.7 * PERIOD, abs=1e-15)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_time_takes_last_excursion(sign):
    t, y, edges = pulse_train(sign * np.array([0.2, 0.0, 0.0, 0.04, 0.0, 0.0, 0.0, 0.0]), base=1.0)
    assert measure.settle_time(t, y, edges, 0.0, 0.005) == pytest.approx(4 * PERIOD, abs=1e-15)
    assert measure.settle_time(t, y, edges, 0.0, 0.05) == pytest.approx(1 * PERIOD, abs=1e-15)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_time_final_is_last_period(sign):
    t, y, edges = pulse_train(sign * np.array([0.0, 0.0, 0.0, 0.012]), base=1.0)
    assert measure.settle_time(t, y, edges, 0.0, 0.005) == pytest.approx(3 * PERIOD, abs=1e-15)
    assert measure.settle_time(t, y, edges, 0.0, 0.007) == pytest.approx(0.0, abs=1e-15)


def test_settle_time_needs_three_periods():
    t, y, edges = settling(0.5, 2e-6, periods=4)
    assert measure.settle_time(t, y, edges, 0.5 * PERIOD, 0.005) == pytest.approx(2.5 * PERIOD, abs=1e-15)
    with pytest.raises(ValueError):
        measure.settle_time(t, y, edges, 1.5 * PERIOD, 0.005)
    with pytest.raises(ValueError):
        measure.settle_time(t, y, edges[:3], 0.0, 0.005)


# Mirror error

@pytest.mark.parametrize("out, ref, expected", [
    (10.3e-6, 10e-6, 3.0),
    (9.7e-6, 10e-6, -3.0),
    (10e-6, 10.3e-6, 100 * (10 / 10.3 - 1)),
    (10e-6, 9.7e-6, 100 * (10 / 9.7 - 1)),
])
def test_mirror_error_signed(out, ref, expected):
    t = uneven_grid(0.0, 1e-6, 60, seed=6)
    ripple = 1e-7 * np.sin(2 * np.pi * t / 1e-6)
    error = measure.mirror_error_pct(t, out + ripple, ref + ripple, 0.0, 1e-6)
    assert error == pytest.approx(expected, abs=1e-4)


def test_mirror_error_window():
    t = np.array([0.0, 1.0, 1.0 + 1e-9, 2.0])
    i_out = np.array([1.0, 1.0, 1.1, 1.1])
    i_ref = np.ones(4)
    assert measure.mirror_error_pct(t, i_out, i_ref, 0.2, 0.9) == pytest.approx(0.0, abs=1e-9)
    assert measure.mirror_error_pct(t, i_out, i_ref, 1.2, 1.9) == pytest.approx(10.0, abs=1e-9)


@pytest.mark.parametrize("ref", [0.0, -1e-6])
def test_mirror_error_rejects_reference(ref):
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        measure.mirror_error_pct(t, np.full(11, 1e-6), np.full(11, ref), 0.0, 1e-6)


# Sampled loop

N = np.arange(24)


def _kick_record(start, width, amplitude):
    t = np.linspace(0, 10e-6, 10001)
    return {"time": t, "i(vkick)": np.where((t >= start) & (t < start + width), amplitude, 0.0)}


@pytest.mark.parametrize("amplitude", [2e-6, -2e-6])
def test_kick_pulse_edges(amplitude):
    start, end, peak = measure.kick_pulse(_kick_record(4e-6, 0, 0), _kick_record(3e-6, 50e-9, amplitude))
    assert start == pytest.approx(3e-6, abs=1e-9)
    assert end == pytest.approx(3.049e-6, abs=1e-9)
    assert peak == pytest.approx(2e-6)


def test_kick_pulse_rejects_kicked_baseline():
    with pytest.raises(ValueError, match="baseline carries a step"):
        measure.kick_pulse(_kick_record(3e-6, 50e-9, 1e-8), _kick_record(3e-6, 50e-9, 2e-6))


def test_kick_pulse_rejects_no_pulse():
    with pytest.raises(ValueError, match="no step"):
        measure.kick_pulse(_kick_record(3e-6, 0, 0), _kick_record(3e-6, 0, 0))


@pytest.mark.parametrize("m", [0.3, -0.41, 0.9])
@pytest.mark.parametrize("scale", [1e-3, -2.5])
def test_slowest_mode_single(m, scale):
    mode, modes = measure.slowest_mode(scale * m ** N)
    assert modes == 1
    assert mode == pytest.approx(m, abs=1e-9)


# A fast mode carrying most of the step and a slow one of a tenth of it, in both orders of
# amplitude and with either sign; the fit must return the slow one.
@pytest.mark.parametrize("fast, slow, fast_amp, slow_amp", [
    (-0.3, 0.8, 1.0, 0.1), (0.8, -0.3, 0.1, 1.0), (0.2, -0.7, -1.0, 0.1), (-0.7, 0.2, 0.1, -1.0)])
def test_slowest_mode_two_real(fast, slow, fast_amp, slow_amp):
    d = 2e-3 * (fast_amp * fast ** N + slow_amp * slow ** N)
    mode, modes = measure.slowest_mode(d)
    assert modes == 2
    expected = slow if abs(slow) > abs(fast) else fast
    assert mode == pytest.approx(expected, abs=1e-6)


def test_slowest_mode_ring():
    # 0.9 per period, 15 periods a cycle: a ring near 65 kHz at 1 MHz
    z = 0.9 * np.exp(2j * np.pi / 15)
    d = 3e-3 * np.real(np.exp(0.4j) * z ** N)
    mode, modes = measure.slowest_mode(d)
    assert modes == 2
    assert abs(mode) == pytest.approx(0.9, abs=1e-6)
    assert measure.ring_periods(mode) == pytest.approx(15, abs=1e-4)


def test_slowest_mode_ignores_noise():
    # a fast mode, then numerical noise of 0.5% of the step; a fitted noise mode must not
    # be taken for a slow mode of the loop
    rng = np.random.default_rng(7)
    d = 3e-3 * (0.15 ** N + 0.005 * rng.standard_normal(N.size))
    mode, _ = measure.slowest_mode(d)
    assert abs(mode - 0.15) < 0.02


@pytest.mark.parametrize("d", [[1.0, 0.5, 0.2, 0.1, 0.05, 0.02], np.zeros(24),
                               np.where(N == 3, np.nan, 0.5 ** N), np.ones((2, 12))])
def test_slowest_mode_rejects(d):
    with pytest.raises(ValueError):
        measure.slowest_mode(d)


@pytest.mark.parametrize("z, expected", [
    (0.3, 0.3), (-0.41, -0.41), (0.9 * np.exp(1j * np.pi / 2), -0.81),
    (0.8 * np.exp(-2j * np.pi / 3), -0.8 ** 1.5), (0.5 * np.exp(2j * np.pi / 20), -0.5 ** 10)])
def test_equivalent_multiplier(z, expected):
    assert measure.equivalent_multiplier(z) == pytest.approx(expected, abs=1e-12)


def test_ring_periods():
    assert measure.ring_periods(0.5) is None
    assert measure.ring_periods(-0.5) is None
    assert measure.ring_periods(0.7 * np.exp(-2j * np.pi / 12)) == pytest.approx(12)


@pytest.mark.parametrize("m, expected", [(-0.41, 45.17), (0.0, 60.0), (0.5, 75.52)])
def test_phase_margin(m, expected):
    assert measure.phase_margin_deg(m) == pytest.approx(expected, abs=0.01)


def test_phase_margin_formula():
    assert measure.phase_margin_deg(0.3) == pytest.approx(90 - math.degrees(math.asin(0.35)), abs=1e-12)


@pytest.mark.parametrize("m", [-1.0, 1.0, -1.5, 3.0])
def test_phase_margin_unstable(m):
    assert measure.phase_margin_deg(m) == 0.0


def test_phase_margin_rejects_nan():
    with pytest.raises(ValueError):
        measure.phase_margin_deg(float("nan"))


# Bad windows and data

WINDOWED = [measure.window_average, measure.peak_to_peak, measure.charge,
            lambda t, y, t0, t1: measure.mirror_error_pct(t, y, y + 1.0, t0, t1)]


@pytest.mark.parametrize("function", WINDOWED)
@pytest.mark.parametrize("t0, t1", [(0.5, 0.5), (0.7, 0.3), (-0.1, 0.5), (0.5, 1.1), (1.5, 2.0)])
def test_bad_windows(function, t0, t1):
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError):
        function(t, np.ones(11), t0, t1)


@pytest.mark.parametrize("function", WINDOWED)
def test_nan_in_window_data(function):
    t = np.linspace(0.0, 1.0, 11)
    y = np.ones(11)
    y[3] = np.nan
    with pytest.raises(ValueError):
        function(t, y, 0.1, 0.9)
    t_bad = t.copy()
    t_bad[5] = np.nan
    with pytest.raises(ValueError):
        function(t_bad, np.ones(11), 0.1, 0.9)


def test_nan_in_edge_data():
    t = np.linspace(0.0, 1.0, 11)
    y = t.copy()
    y[4] = np.nan
    with pytest.raises(ValueError):
        measure.rising_edges(t, y, 0.5)
    with pytest.raises(ValueError):
        measure.falling_edges(t, y, 0.5)
    with pytest.raises(ValueError):
        measure.period_averages(t, y, [0.0, 0.5, 1.0])
    with pytest.raises(ValueError):
        measure.settle_time(t, y, [0.0, 0.25, 0.5, 0.75, 1.0], 0.0, 0.005)


def test_unsorted_or_empty_data():
    with pytest.raises(ValueError):
        measure.window_average([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 0.1, 0.9)
    with pytest.raises(ValueError):
        measure.window_average([], [], 0.1, 0.9)
    with pytest.raises(ValueError):
        measure.rising_edges([0.0, 1.0], [0.0], 0.5)
