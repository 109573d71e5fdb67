"""Measurements on sampled waveforms with non-uniform time steps."""

import math

import numpy as np


def _series(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or y.shape != t.shape:
        raise ValueError(f"time and signal must be 1-D of one length, got {t.shape} and {y.shape}")
    if t.size < 2:
        raise ValueError("fewer than 2 samples")
    if not np.isfinite(t).all():
        raise ValueError("time holds NaN or infinity")
    if not np.isfinite(y).all():
        raise ValueError("signal holds NaN or infinity")
    if (np.diff(t) <= 0).any():
        raise ValueError("time does not increase")
    return t, y


def _window(t, y, t0, t1):
    """Samples inside [t0, t1] with both ends interpolated onto the grid."""
    t, y = _series(t, y)
    t0, t1 = float(t0), float(t1)
    if not (math.isfinite(t0) and math.isfinite(t1)):
        raise ValueError(f"window [{t0:g}, {t1:g}] is not finite")
    if t1 <= t0:
        raise ValueError(f"empty window [{t0:g}, {t1:g}]")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window [{t0:g}, {t1:g}] outside data [{t[0]:g}, {t[-1]:g}]")
    first = np.searchsorted(t, t0, side="right")
    last = np.searchsorted(t, t1, side="left")
    times = np.concatenate(([t0], t[first:last], [t1]))
    values = np.concatenate(([np.interp(t0, t, y)], y[first:last], [np.interp(t1, t, y)]))
    return times, values


def _integral(times, values):
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1])) / 2)


def window_average(t, y, t0, t1):
    """Mean of y over [t0, t1]."""
    times, values = _window(t, y, t0, t1)
    return _integral(times, values) / (times[-1] - times[0])


def peak_to_peak(t, y, t0, t1):
    """Max minus min of y over [t0, t1]."""
    _, values = _window(t, y, t0, t1)
    return float(values.max() - values.min())


def charge(t, i, t0, t1):
    """Integral of i over [t0, t1]."""
    return _integral(*_window(t, i, t0, t1))


def _crossings(t, y, threshold, rising):
    t, y = _series(t, y)
    threshold = float(threshold)
    if not math.isfinite(threshold):
        raise ValueError("threshold is not finite")
    above = y > threshold
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (threshold - y[index]) / (y[index + 1] - y[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def rising_edges(t, y, threshold):
    """Times where y crosses threshold upward, linearly interpolated."""
    return _crossings(t, y, threshold, rising=True)


def falling_edges(t, y, threshold):
    """Times where y crosses threshold downward, linearly interpolated."""
    return _crossings(t, y, threshold, rising=False)


def period_averages(t, y, edges):
    """Averages of y between consecutive edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise ValueError("fewer than 2 edges, so no period")
    return np.array([window_average(t, y, start, end) for start, end in zip(edges[:-1], edges[1:])])


def settle_time(t, y, edges, t_start, tolerance):
    """Time from t_start to the start of the first period after which every
    period average of y stays within tolerance * |final| of the final one."""
    tolerance = float(tolerance)
    if not tolerance > 0:
        raise ValueError(f"tolerance must be positive, got {tolerance:g}")
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= t_start]
    if edges.size < 4:
        raise ValueError(f"{max(edges.size - 1, 0)} periods after the start, at least 3 are needed")
    averages = period_averages(t, y, edges)
    final = averages[-1]
    outside = np.flatnonzero(np.abs(averages - final) > tolerance * abs(final))
    first = outside[-1] + 1 if outside.size else 0
    return float(edges[first] - t_start)


def mirror_error_pct(t, i_out, i_ref, t0, t1):
    """Signed error of the output current against the reference, in %."""
    reference = window_average(t, i_ref, t0, t1)
    if not reference > 0:
        raise ValueError(f"reference current averages {reference:g} A, it must be positive")
    return 100 * (window_average(t, i_out, t0, t1) / reference - 1)


def kick_pulse(base, kicked, base_name="baseline", kicked_name="kicked", baseline_fraction=1e-3):
    """First and last instants above half its peak of the pulse in the kicked run's
    i(vkick), and that peak. The baseline may carry numerical noise in its kick source, up
    to baseline_fraction of the peak, never a pulse."""
    current = np.abs(kicked["i(vkick)"])
    peak = float(current.max())
    if not peak > 0:
        raise ValueError(f"{kicked_name}: no step in i(vkick)")
    if float(np.abs(base["i(vkick)"]).max()) > baseline_fraction * peak:
        raise ValueError(f"{base_name}: the baseline carries a step in i(vkick)")
    above = np.flatnonzero(current > peak / 2)
    t = kicked["time"]
    return float(t[above[0]]), float(t[above[-1]]), peak


def _prediction(d, order):
    """Coefficients and residual power of the least-squares linear prediction
    d[n] = c1 d[n-1] + ... + cp d[n-p] of the given order."""
    past = np.column_stack([d[order - 1 - k:d.size - 1 - k] for k in range(order)])
    coefficients = np.linalg.lstsq(past, d[order:], rcond=None)[0]
    residual = d[order:] - past @ coefficients
    return coefficients, float(np.sum(residual ** 2))


def slowest_mode(d, most_modes=3, gain=4.0, floor=0.02):
    """Per-period multiplier of the slowest mode in the samples d[n] of a decaying
    disturbance, as a complex number, and the number of modes fitted.

    The modes are the roots of a least-squares linear prediction (Prony). One more mode is
    fitted only where it cuts the residual power by more than gain, so numerical noise is
    not fitted as a mode, and a mode that stays under floor times the largest sample is
    taken as noise too."""
    d = np.asarray(d, dtype=float)
    if d.ndim != 1 or d.size < 3 * most_modes + 1:
        raise ValueError(f"{d.size} samples, at least {3 * most_modes + 1} are needed")
    if not np.isfinite(d).all():
        raise ValueError("samples hold NaN or infinity")
    scale = float(np.abs(d).max())
    if scale == 0:
        raise ValueError("samples are all zero")

    order = 1
    coefficients, residual = _prediction(d, 1)
    for more in range(2, most_modes + 1):
        # a fit within a millionth of the step leaves nothing for another mode
        if residual <= (1e-6 * scale) ** 2 * d.size:
            break
        trial, trial_residual = _prediction(d, more)
        if trial_residual * gain < residual:
            order, coefficients, residual = more, trial, trial_residual
    roots = np.roots(np.concatenate(([1.0], -coefficients)))

    # Amplitudes of the modes, and the slowest one above the noise
    powers = np.vander(roots, d.size, increasing=True).T
    amplitudes = np.linalg.lstsq(powers, d.astype(complex), rcond=None)[0]
    peaks = np.abs(amplitudes) * np.maximum(1.0, np.abs(roots) ** (d.size - 1))
    real = peaks >= floor * scale
    if not real.any():
        raise ValueError("no mode rises above the noise floor")
    candidates = roots[real]
    return complex(candidates[np.argmax(np.abs(candidates))]), order


def ring_periods(z):
    """Periods in one cycle of the ring of mode z, or None for a real z."""
    z = complex(z)
    if abs(z.imag) <= 1e-12 * abs(z):
        return None
    return 2 * math.pi / abs(math.atan2(z.imag, z.real))


def equivalent_multiplier(z):
    """Real per-period multiplier with the damping of mode z. A real z is its own. A ring
    (complex z = r exp(j theta)) decays by r^(pi/theta) in each half of its cycle, as a
    mode of multiplier -r^(pi/theta) does in each period, so that is its multiplier."""
    z = complex(z)
    cycle = ring_periods(z)
    if cycle is None:
        return z.real
    return -abs(z) ** (cycle / 2)


def phase_margin_deg(m):
    """Phase margin of a sampled loop with per-period multiplier m."""
    m = float(m)
    if math.isnan(m):
        raise ValueError("multiplier is NaN")
    if m <= -1 or m >= 1:
        return 0.0
    return 90 - math.degrees(math.asin((1 - m) / 2))
