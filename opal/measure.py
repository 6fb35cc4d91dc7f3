import math

import numpy as np
from scipy import constants

GRID_RTOL = 1e-6
POINTS_PER_PERIOD = 32
MIN_STEPS_PER_PERIOD = 16
MIN_WINDOW_SAMPLES = 10


class NeverCrossed(ValueError):
    """The waveform never reaches the level."""


class NeverRose(NeverCrossed):
    """The waveform never rises through the threshold."""


# INPUT CHECKS

def _vector(values, name, minimum=1, dtype=float):
    array = np.asarray(values, dtype=dtype)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} points, got {array.size}")
    if not np.isfinite(array).all():
        raise ValueError(f"{name} holds nan or inf")
    return array


def _same_length(**arrays):
    sizes = {name: array.size for name, array in arrays.items()}
    if len(set(sizes.values())) != 1:
        raise ValueError(f"lengths differ: {sizes}")


def _time(t, name="t"):
    t = _vector(t, name, minimum=2)
    if (np.diff(t) < 0).any():
        raise ValueError(f"{name} must not decrease")
    return t


# FREQUENCY DOMAIN

def value_at(freq, h, f0, rtol=GRID_RTOL):
    """Complex value of h at f0, which must be a point of the frequency grid."""
    freq = _vector(freq, "freq")
    h = _vector(h, "h", dtype=complex)
    _same_length(freq=freq, h=h)
    hits = np.flatnonzero(np.abs(freq - f0) <= rtol * abs(f0))
    if hits.size == 0:
        raise ValueError(f"{f0:g} Hz is not on the frequency grid ({freq[0]:g} to {freq[-1]:g} Hz)")
    if hits.size > 1:
        raise ValueError(f"{f0:g} Hz matches {hits.size} grid points")
    return complex(h[hits[0]])


def db(x):
    """20 log10 |x|."""
    return 20 * np.log10(np.abs(x))


def psrr_margin_db(freq, h_in, h_vdd, f_low, f_high):
    """Lowest db(h_in) - db(h_vdd) over the grid points from f_low to f_high inclusive."""
    freq = _vector(freq, "freq")
    h_in = _vector(h_in, "h_in", dtype=complex)
    h_vdd = _vector(h_vdd, "h_vdd", dtype=complex)
    _same_length(freq=freq, h_in=h_in, h_vdd=h_vdd)
    if f_low > f_high:
        raise ValueError(f"band {f_low:g} to {f_high:g} Hz is reversed")
    band = (freq >= f_low * (1 - GRID_RTOL)) & (freq <= f_high * (1 + GRID_RTOL))
    if not band.any():
        raise ValueError(f"no grid point between {f_low:g} and {f_high:g} Hz")
    return float(np.min(db(h_in[band]) - db(h_vdd[band])))


def noise_figure_db(out_noise_density, source_density, gain_source_to_out, source_ohms=50.0, temp_k=290.0):
    """Noise figure against a source at temp_k, from densities at the output in V^2/Hz.

    F = 1 + (total - source) / (4 k T0 R |H|^2). The source resistor's own contribution is
    taken out and replaced by its noise at T0, because ngspice gives a resistor's temp= the
    noise of 300.15 K plus the value. ngspice reports root densities, so square them first.
    """
    total = float(out_noise_density)
    source = float(source_density)
    gain = abs(complex(gain_source_to_out))
    if not (math.isfinite(total) and total > 0):
        raise ValueError(f"output noise density must be positive, got {total}")
    if not (math.isfinite(source) and source > 0):
        raise ValueError(f"source noise density must be positive, got {source}")
    if source > total * (1 + 1e-6):
        raise ValueError(f"source noise {source:.4g} exceeds the total {total:.4g}")
    if not (math.isfinite(gain) and gain > 0):
        raise ValueError(f"gain from the source must be nonzero, got {gain}")
    reference = 4 * constants.k * temp_k * source_ohms * gain**2
    return 10 * math.log10(1 + max(total - source, 0.0) / reference)


# CODE SEARCH

def lowest_code(amplitudes):
    """Index of the smallest value, a tie keeping the lower index."""
    return int(np.argmin(_vector(amplitudes, "amplitudes")))


def highest_code(values):
    """Index of the largest value, a tie keeping the lower index."""
    return int(np.argmax(_vector(values, "values")))


def fractional_peak(values, kind="max"):
    """Index of the extreme refined by a parabola through it and its two neighbours."""
    values = _vector(values, "values")
    if kind == "max":
        index = highest_code(values)
    elif kind == "min":
        index = lowest_code(values)
    else:
        raise ValueError(f"kind must be max or min, got {kind!r}")
    if index == 0 or index == values.size - 1:
        return float(index)

    before, peak, after = values[index - 1:index + 2]
    curvature = before - 2 * peak + after
    if curvature == 0:
        return float(index)
    return index + 0.5 * (before - after) / curvature


def contrast(amplitudes, code, distance):
    """Smallest A[code +- distance] / A[code] - 1 over the neighbours that exist."""
    amplitudes = _vector(amplitudes, "amplitudes")
    if not 0 <= code < amplitudes.size:
        raise ValueError(f"code {code} is outside 0 to {amplitudes.size - 1}")
    if distance < 1:
        raise ValueError(f"distance must be at least 1, got {distance}")
    centre = amplitudes[code]
    if centre <= 0:
        raise ValueError(f"amplitude at code {code} must be positive, got {centre}")
    neighbours = [amplitudes[n] for n in (code - distance, code + distance) if 0 <= n < amplitudes.size]
    if not neighbours:
        raise ValueError(f"code {code} has no neighbour at distance {distance}")
    return float(min(neighbour / centre - 1 for neighbour in neighbours))


def bits_to_code(bits, threshold):
    """Code from the voltages of bits b0 (LSB) to b3."""
    bits = _vector(bits, "bits")
    if bits.size != 4:
        raise ValueError(f"need 4 bits, got {bits.size}")
    return sum(1 << position for position, voltage in enumerate(bits) if voltage > threshold)


# TONES

def tone_amplitude(t, v, freq, t_start, t_stop):
    """Amplitude of the tone at freq in v between t_start and t_stop.

    v is resampled onto a uniform grid over the whole periods that fit in the window, and
    DC plus the cosine and sine at freq are fitted by least squares.
    """
    t = _time(t)
    v = _vector(v, "v")
    _same_length(t=t, v=v)
    if freq <= 0:
        raise ValueError(f"tone frequency must be positive, got {freq}")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window {t_start:g} to {t_stop:g} s is not inside {t[0]:g} to {t[-1]:g} s")
    periods = int((t_stop - t_start) * freq + 1e-9)  # allowance for rounding of whole periods
    if periods < 4:
        raise ValueError(f"window holds {(t_stop - t_start) * freq:.2f} periods, need 4")

    # Linear interpolation loses about 1 % of the amplitude at 16 simulator steps a
    # period, and more below, so coarser sampling is refused.
    first = max(np.searchsorted(t, t_start, side="right") - 1, 0)
    last = np.searchsorted(t, t_stop, side="left")
    largest_step = np.diff(t[first:last + 1]).max()
    if largest_step * freq * MIN_STEPS_PER_PERIOD > 1:
        raise ValueError(f"time step up to {largest_step:g} s, need {MIN_STEPS_PER_PERIOD} steps a period")

    grid = t_start + np.arange(periods * POINTS_PER_PERIOD) / (POINTS_PER_PERIOD * freq)
    samples = np.interp(grid, t, v)
    phase = 2 * np.pi * freq * (grid - t_start)
    basis = np.column_stack([np.ones_like(grid), np.cos(phase), np.sin(phase)])
    (_, in_phase, quadrature), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(math.hypot(in_phase, quadrature))


def tone_gain_db(t, v_out, v_in, freq, t_start, t_stop):
    """Gain in dB from v_in to v_out at the tone frequency."""
    amplitude_in = tone_amplitude(t, v_in, freq, t_start, t_stop)
    if amplitude_in == 0:
        raise ValueError(f"no tone at {freq:g} Hz in the input")
    return float(db(tone_amplitude(t, v_out, freq, t_start, t_stop) / amplitude_in))


# CROSSINGS

def _crossings(x, y, level, rising=True, falling=True):
    up = (y[:-1] < level) & (y[1:] >= level) if rising else np.zeros(y.size - 1, bool)
    down = (y[:-1] > level) & (y[1:] <= level) if falling else np.zeros(y.size - 1, bool)
    index = np.flatnonzero(up | down)
    return x[index] + (level - y[index]) * (x[index + 1] - x[index]) / (y[index + 1] - y[index])


def rise_time(t, v, threshold, after=0.0):
    """First time at or after `after` that v rises through threshold."""
    t = _time(t)
    v = _vector(v, "v")
    _same_length(t=t, v=v)
    times = _crossings(t, v, threshold, falling=False)
    times = times[times >= after]
    if times.size == 0:
        raise NeverRose(f"never rises through {threshold:g} after {after:g} s")
    return float(times[0])


def crossing_value(x, y, level):
    """x at which y first crosses level in either direction."""
    x = _vector(x, "x", minimum=2)
    y = _vector(y, "y", minimum=2)
    _same_length(x=x, y=y)
    positions = _crossings(x, y, level)
    if positions.size == 0:
        raise NeverCrossed(f"never crosses {level:g}")
    return float(positions[0])


# SETTLING

def _window(t, start, stop, name):
    inside = (t >= start) & (t <= stop)
    if inside.sum() < MIN_WINDOW_SAMPLES:
        raise ValueError(f"{name} window {start:g} to {stop:g} s holds {inside.sum()} samples, need {MIN_WINDOW_SAMPLES}")
    return inside


def ringing_db(t, v, early=(0.0, 5e-9), late=(20e-9, 30e-9), t_kick=0.0):
    """Peak deviation in the late window over that in the early window, in dB.

    Both deviations are taken from the time average of v over the late window, and both
    windows are relative to t_kick.
    """
    t = _time(t)
    v = _vector(v, "v")
    _same_length(t=t, v=v)
    early_part = _window(t, t_kick + early[0], t_kick + early[1], "early")
    late_part = _window(t, t_kick + late[0], t_kick + late[1], "late")

    t_late, v_late = t[late_part], v[late_part]
    settled = np.trapezoid(v_late, t_late) / (t_late[-1] - t_late[0])
    late_peak = np.abs(v_late - settled).max()
    early_peak = np.abs(v[early_part] - settled).max()
    if early_peak == 0:
        raise ValueError("no deviation in the early window")
    return float(db(late_peak / early_peak))


# CALIBRATION DECISIONS

def decisions(t, waves, threshold, guard=0.5e-9, settle=20e-9):
    """Each comparison of the calibration run, read from its waveforms.

    waves holds va, vb, cmp, strobe, samp_a, samp_b and code0 to code3. A comparison is a
    strobe that follows a sample taken since the previous strobe, on a code other than 0.
    The difference is the new sample minus the held one, guard before the strobe rises, and
    cmp is read settle after it.
    """
    t = _time(t)
    names = ["va", "vb", "cmp", "strobe", "samp_a", "samp_b", "code0", "code1", "code2", "code3"]
    missing = [name for name in names if name not in waves]
    if missing:
        raise ValueError("waveforms missing: " + " ".join(missing))
    series = {name: _vector(waves[name], name) for name in names}
    _same_length(t=t, **series)

    strobes = _crossings(t, series["strobe"], threshold, falling=False)
    falls_a = _crossings(t, series["samp_a"], threshold, rising=False)
    falls_b = _crossings(t, series["samp_b"], threshold, rising=False)
    found = []
    previous = -math.inf
    for rise in strobes:
        held_a = falls_a[(falls_a > previous) & (falls_a < rise)]
        held_b = falls_b[(falls_b > previous) & (falls_b < rise)]
        previous = rise
        if held_a.size + held_b.size == 0:
            continue
        if held_a.size + held_b.size > 1:
            raise ValueError(f"more than one sample taken before the strobe at {rise:g} s")
        new_on_a = held_a.size == 1
        held_at = float(held_a[0] if new_on_a else held_b[0])
        code = bits_to_code([np.interp(held_at, t, series[f"code{bit}"]) for bit in range(4)], threshold)
        if code == 0:
            continue
        if rise + settle > t[-1]:
            raise ValueError(f"the run ends before the decision at {rise:g} s")
        va = float(np.interp(rise - guard, t, series["va"]))
        vb = float(np.interp(rise - guard, t, series["vb"]))
        difference = va - vb if new_on_a else vb - va
        a_higher = np.interp(rise + settle, t, series["cmp"]) > threshold
        new_lower = (not a_higher) if new_on_a else a_higher
        found.append({"time": float(rise), "code": code, "new_on_a": new_on_a,
                      "difference": difference, "new_lower": bool(new_lower)})
    if not found:
        raise ValueError("no comparison found in the waveforms")
    return found


def decision_margin(found, kept, reach=2):
    """Smallest |difference| among the comparisons of codes within reach of the kept code."""
    near = [abs(item["difference"]) for item in found if abs(item["code"] - kept) <= reach]
    if not near:
        raise ValueError(f"no comparison within {reach} codes of code {kept}")
    return float(min(near))


def wrong_decisions(found):
    """Comparisons whose outcome disagrees with the sign of the sampled difference."""
    return [item for item in found if item["new_lower"] != (item["difference"] < 0)]
