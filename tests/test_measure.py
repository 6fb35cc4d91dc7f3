import math

import numpy as np
import pytest
from scipy import constants

from opal import measure

FREQ = np.linspace(2.0e9, 2.8e9, 81)
TONE_HZ = 2.4e9


# FREQUENCY DOMAIN

def test_value_at():
    h = FREQ / 1e9 * (1 - 2j)
    assert measure.value_at(FREQ, h, 2.4e9) == pytest.approx(2.4 - 4.8j)
    assert measure.value_at(FREQ, h, 2.4e9 * (1 + 1e-7)) == pytest.approx(2.4 - 4.8j)
    assert measure.value_at(FREQ, h, 2.0e9) == pytest.approx(2.0 - 4.0j)


@pytest.mark.parametrize("f0", [2.405e9, 2.4e9 * (1 + 1e-5), 1.9e9, 2.9e9])
def test_value_off_grid(f0):
    with pytest.raises(ValueError, match="not on the frequency grid"):
        measure.value_at(FREQ, np.ones(81), f0)


def test_value_at_garbled():
    with pytest.raises(ValueError):
        measure.value_at(FREQ, np.ones(80), 2.4e9)
    with pytest.raises(ValueError):
        measure.value_at(FREQ, np.full(81, np.nan), 2.4e9)
    with pytest.raises(ValueError):
        measure.value_at(np.array([1e9, 1e9, 2e9]), np.ones(3), 1e9)


def test_db():
    assert measure.db(10) == pytest.approx(20)
    assert measure.db(-0.5) == pytest.approx(-6.0206, abs=1e-4)
    assert measure.db(0.1j) == pytest.approx(-20)
    np.testing.assert_allclose(measure.db(np.array([1, 100])), [0, 40])


def band_case(margins_db):
    """Unity input gain and a supply gain that leaves the given margins on FREQ[10:13]."""
    h_vdd = np.full(FREQ.size, 1e-6, complex)
    h_vdd[10:13] = 10 ** (-np.array(margins_db) / 20) * np.exp(0.7j)
    return np.ones(FREQ.size) * np.exp(-0.3j), h_vdd


@pytest.mark.parametrize("margins, worst", [([30, 40, 50], 30), ([50, 40, 30], 30), ([45, 35, 45], 35)])
def test_psrr_margin(margins, worst):
    h_in, h_vdd = band_case(margins)
    assert measure.psrr_margin_db(FREQ, 3 * h_in, 3 * h_vdd, FREQ[10], FREQ[12]) == pytest.approx(worst)


def test_psrr_band_edges():
    h_in, h_vdd = band_case([30, 40, 50])
    assert measure.psrr_margin_db(FREQ, h_in, h_vdd, FREQ[11], FREQ[12]) == pytest.approx(40)
    assert measure.psrr_margin_db(FREQ, h_in, h_vdd, FREQ[12], FREQ[20]) == pytest.approx(50)
    assert measure.psrr_margin_db(FREQ, h_in, h_vdd, FREQ[5], FREQ[10]) == pytest.approx(30)
    assert measure.psrr_margin_db(FREQ, h_in, h_vdd, 2.3e9, 2.5e9) == pytest.approx(120)


def test_psrr_refused():
    h_in, h_vdd = band_case([30, 40, 50])
    with pytest.raises(ValueError):
        measure.psrr_margin_db(FREQ, h_in, h_vdd, 2.401e9, 2.409e9)
    with pytest.raises(ValueError):
        measure.psrr_margin_db(FREQ, h_in, h_vdd, 2.5e9, 2.3e9)
    with pytest.raises(ValueError):
        measure.psrr_margin_db(FREQ, h_in[:-1], h_vdd, 2.3e9, 2.5e9)


def test_noise_figure():
    reference = 4 * constants.k * 290 * 50 * 100  # 290 K source through a gain of 10
    assert measure.noise_figure_db(reference, reference, 10) == pytest.approx(0, abs=1e-9)
    assert measure.noise_figure_db(2 * reference, reference, 10) == pytest.approx(3.0103, abs=1e-4)
    assert measure.noise_figure_db(4 * reference, reference, -6 + 8j) == pytest.approx(6.0206, abs=1e-4)
    hot = 4 * constants.k * 300 * 100
    assert measure.noise_figure_db(2 * hot, hot, 1, source_ohms=100, temp_k=300) == pytest.approx(3.0103, abs=1e-4)


def test_noise_figure_source_temperature_drops_out():
    # A source that ngspice runs at 317 K adds 317/290 of the reference. The amplifier's own
    # noise equals the reference, so the figure is 3.01 dB, where the total alone reads 3.21 dB.
    reference = 4 * constants.k * 290 * 50 * 4
    source = reference * 317 / 290
    figure = measure.noise_figure_db(source + reference, source, 2)
    assert figure == pytest.approx(3.0103, abs=1e-4)
    assert 10 * math.log10((source + reference) / reference) == pytest.approx(3.2079, abs=1e-4)


@pytest.mark.parametrize("total, source, gain", [
    (4 * constants.k * 290 * 50 * 100, 4 * constants.k * 290 * 50 * 101, 10),  # source above the total
    (0.0, 1e-18, 10),
    (-1e-17, 1e-18, 10),
    (float("nan"), 1e-18, 10),
    (1e-17, 0.0, 10),
    (1e-17, float("nan"), 10),
    (1e-17, 1e-18, 0),
])
def test_noise_figure_refused(total, source, gain):
    with pytest.raises(ValueError):
        measure.noise_figure_db(total, source, gain)


# CODE SEARCH

@pytest.mark.parametrize("values, lowest, highest", [
    ([3.0, 1.0, 2.0, 1.0], 1, 0),
    ([1.0, 2.0, 0.5, 2.0], 2, 1),
    ([0.5, 0.6, 0.7], 0, 2),
    ([0.7, 0.6, 0.5], 2, 0),
    ([4.0], 0, 0),
])
def test_lowest_and_highest_code(values, lowest, highest):
    assert measure.lowest_code(values) == lowest
    assert measure.highest_code(values) == highest


@pytest.mark.parametrize("values", [[], [1.0, float("nan"), 0.5], [[1.0, 2.0]]])
def test_code_search_refused(values):
    with pytest.raises(ValueError):
        measure.lowest_code(values)
    with pytest.raises(ValueError):
        measure.highest_code(values)


def test_fractional_peak():
    codes = np.arange(16)
    assert measure.fractional_peak(-(codes - 5.3) ** 2, "max") == pytest.approx(5.3)
    assert measure.fractional_peak(-(codes - 9.8) ** 2 + 4, "max") == pytest.approx(9.8)
    assert measure.fractional_peak((codes - 2.7) ** 2, "min") == pytest.approx(2.7)
    assert measure.fractional_peak((codes[::-1] - 2.7) ** 2, "min") == pytest.approx(12.3)
    assert measure.fractional_peak([1.0, 3.0, 3.0, 1.0]) == pytest.approx(1.5)


def test_fractional_peak_at_an_end():
    assert measure.fractional_peak([5.0, 4.0, 1.0], "max") == 0.0
    assert measure.fractional_peak([5.0, 4.0, 1.0], "min") == 2.0


def test_fractional_peak_refused():
    with pytest.raises(ValueError):
        measure.fractional_peak([1.0, 2.0, 1.0], "peak")
    with pytest.raises(ValueError):
        measure.fractional_peak([])


def test_contrast():
    amplitudes = [1.10, 1.05, 1.00, 1.02, 1.30]
    assert measure.contrast(amplitudes, 2, 1) == pytest.approx(0.02)
    assert measure.contrast(amplitudes[::-1], 2, 1) == pytest.approx(0.02)
    assert measure.contrast(amplitudes, 2, 2) == pytest.approx(0.10)
    assert measure.contrast(amplitudes[::-1], 2, 2) == pytest.approx(0.10)
    assert measure.contrast(amplitudes, 0, 1) == pytest.approx(1.05 / 1.10 - 1)
    assert measure.contrast(amplitudes, 4, 3) == pytest.approx(1.05 / 1.30 - 1)


@pytest.mark.parametrize("amplitudes, code, distance", [
    ([1.0, 0.9, 1.1], 1, 2),
    ([1.0, 0.9, 1.1], 3, 1),
    ([1.0, 0.9, 1.1], 1, 0),
    ([1.0, 0.0, 1.1], 1, 1),
    ([1.0, 0.9, float("nan")], 1, 1),
])
def test_contrast_refused(amplitudes, code, distance):
    with pytest.raises(ValueError):
        measure.contrast(amplitudes, code, distance)


def test_bits_to_code():
    assert measure.bits_to_code([1.8, 0.0, 1.8, 0.0], 0.9) == 5
    assert measure.bits_to_code([0.0, 0.0, 0.0, 1.8], 0.9) == 8
    assert measure.bits_to_code([0.1, 1.7, 1.7, 1.7], 0.9) == 14
    assert measure.bits_to_code([0.0] * 4, 0.9) == 0


@pytest.mark.parametrize("bits", [[1.8, 0.0, 1.8], [1.8] * 5, [1.8, float("nan"), 0.0, 0.0]])
def test_bits_to_code_refused(bits):
    with pytest.raises(ValueError):
        measure.bits_to_code(bits, 0.9)


# TONES

def uneven_time(stop_s, mean_step_s, seed=1):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, int(stop_s / mean_step_s) + 10) * mean_step_s
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop_s]


def tone(t, amplitude, phase=0.4, dc=0.7):
    omega = 2 * np.pi * TONE_HZ
    return (dc + amplitude * np.cos(omega * t + phase)
            + 0.1 * np.cos(2 * omega * t) + 0.05 * np.sin(3 * omega * t))


@pytest.mark.parametrize("amplitude", [0.3, 0.015])
def test_tone_amplitude(amplitude):
    t = uneven_time(10e-9, 5e-12)
    # 6.6 periods, so the window does not hold whole periods of the harmonics either
    window = (1.1e-9, 1.1e-9 + 6.6 / TONE_HZ)
    assert measure.tone_amplitude(t, tone(t, amplitude), TONE_HZ, *window) == pytest.approx(amplitude, rel=2e-3)


def test_tone_gain():
    t = uneven_time(10e-9, 5e-12)
    v_in = tone(t, 0.05)
    v_out = tone(t, 0.2, phase=-1.9, dc=1.1)
    assert measure.tone_gain_db(t, v_out, v_in, TONE_HZ, 2e-9, 9e-9) == pytest.approx(12.041, abs=0.02)
    assert measure.tone_gain_db(t, v_in, v_out, TONE_HZ, 2e-9, 9e-9) == pytest.approx(-12.041, abs=0.02)


@pytest.mark.parametrize("window", [(2e-9, 2e-9 + 3.9 / TONE_HZ), (-1e-9, 5e-9), (5e-9, 11e-9), (6e-9, 5e-9)])
def test_tone_window_refused(window):
    t = uneven_time(10e-9, 5e-12)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, tone(t, 0.3), TONE_HZ, *window)


def test_tone_sampling_refused():
    coarse = np.linspace(0, 10e-9, 200)  # about 8 steps a period
    with pytest.raises(ValueError, match="steps a period"):
        measure.tone_amplitude(coarse, tone(coarse, 0.3), TONE_HZ, 2e-9, 8e-9)
    t = uneven_time(10e-9, 5e-12)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t[::-1], tone(t, 0.3), TONE_HZ, 2e-9, 8e-9)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, tone(t, 0.3)[:-1], TONE_HZ, 2e-9, 8e-9)
    with pytest.raises(ValueError):
        measure.tone_gain_db(t, tone(t, 0.3), np.zeros(t.size), TONE_HZ, 2e-9, 8e-9)


# CROSSINGS

def rc_charge(t, start_s=1e-9, tau_s=2e-9):
    return np.where(t > start_s, 1 - np.exp(-(t - start_s) / tau_s), 0.0)


def test_rise_time_of_rc():
    t = np.linspace(0, 20e-9, 20001)
    assert measure.rise_time(t, rc_charge(t), 0.5) == pytest.approx(1e-9 + 2e-9 * math.log(2), rel=1e-6)
    assert measure.rise_time(t, rc_charge(t), 0.9) == pytest.approx(1e-9 + 2e-9 * math.log(10), rel=1e-6)


def test_rise_time_interpolates():
    assert measure.rise_time([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.0, 1.0], 0.25) == pytest.approx(1.25)


def test_rise_time_after():
    t = np.linspace(0, 10, 1001)
    pulses = ((t > 2.005) & (t < 3.005)) | (t > 6.005)
    v = pulses.astype(float)
    assert measure.rise_time(t, v, 0.5) == pytest.approx(2.005)
    assert measure.rise_time(t, v, 0.5, after=2.5) == pytest.approx(6.005)
    with pytest.raises(measure.NeverRose):
        measure.rise_time(t, v, 0.5, after=6.5)


@pytest.mark.parametrize("v", [[1.8, 1.8, 1.8, 1.8], [1.8, 1.2, 0.4, 0.0], [0.0, 0.4, 0.8, 0.8]])
def test_never_rose(v):
    with pytest.raises(measure.NeverRose):
        measure.rise_time([0.0, 1.0, 2.0, 3.0], v, 0.9)


def test_rise_time_refused():
    with pytest.raises(ValueError):
        measure.rise_time([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], 0.5)
    with pytest.raises(ValueError):
        measure.rise_time([0.0, 1.0], [0.0, float("nan")], 0.5)


def test_crossing_value():
    gain_db = np.array([10.0, 9.0, 7.0, 3.0, -2.0])
    freq = np.array([1e9, 2e9, 3e9, 4e9, 5e9])
    assert measure.crossing_value(freq, gain_db, 7.0 - 3.0) == pytest.approx(3.75e9)
    assert measure.crossing_value(freq, -gain_db, -4.0) == pytest.approx(3.75e9)
    assert measure.crossing_value(freq, [0.0, 2.0, -2.0, 2.0, 0.0], 1.0) == pytest.approx(1.5e9)
    assert measure.crossing_value(freq, [3.0, 2.0, -2.0, 2.0, 3.0], 1.0) == pytest.approx(2.25e9)


def test_crossing_value_refused():
    with pytest.raises(measure.NeverCrossed):
        measure.crossing_value([1.0, 2.0, 3.0], [0.0, 0.5, 0.9], 1.0)
    with pytest.raises(ValueError):
        measure.crossing_value([1.0, 2.0], [0.0, 0.5, 2.0], 1.0)
    with pytest.raises(ValueError):
        measure.crossing_value([1.0], [0.0], 1.0)


# SETTLING

def ring(t, t_kick=0.0, level=1.2, size=0.1, tau_s=5e-9):
    since = t - t_kick
    return level + np.where(since >= 0, size * np.exp(-since / tau_s) * np.cos(2 * np.pi * 1e9 * since), 0.0)


def test_ringing():
    t = np.arange(0, 30.001e-9, 10e-12)
    expected = 20 * math.log10(math.exp(-20e-9 / 5e-9))
    assert measure.ringing_db(t, ring(t)) == pytest.approx(expected, abs=0.05)
    assert measure.ringing_db(t, ring(t, size=-0.02, level=-0.4)) == pytest.approx(expected, abs=0.05)


def test_ringing_after_kick():
    t = np.arange(0, 40.001e-9, 10e-12)
    expected = 20 * math.log10(math.exp(-20e-9 / 5e-9))
    assert measure.ringing_db(t, ring(t, t_kick=7e-9), t_kick=7e-9) == pytest.approx(expected, abs=0.05)


def test_ringing_windows_swapped():
    t = np.arange(0, 30.001e-9, 10e-12)
    # the mean of the decaying ring over 0 to 5 ns moves the reference by about 5 %
    expected = -20 * math.log10(math.exp(-20e-9 / 5e-9))
    assert measure.ringing_db(t, ring(t), early=(20e-9, 30e-9), late=(0, 5e-9)) == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("t", [np.linspace(0, 30e-9, 40), np.arange(0, 20.05e-9, 10e-12)])
def test_ringing_refused(t):
    with pytest.raises(ValueError):
        measure.ringing_db(t, ring(t))


# CALIBRATION DECISIONS

def ping_pong_run(levels, flip=()):
    """Waveforms of a ping-pong scan over levels (V) on 50 ns clocks, with the comparator
    answering wrongly at the codes in flip. Returns t, waves and the kept code."""
    period, step = 50e-9, 0.1e-9
    t = np.arange(0, (3 + 2 * len(levels)) * period, step)
    waves = {name: np.zeros(t.size) for name in
             ["va", "vb", "cmp", "strobe", "samp_a", "samp_b", "code0", "code1", "code2", "code3"]}

    def span(name, start, stop, value=1.8):
        waves[name][(t >= start) & (t < stop)] = value

    span("strobe", 0.5 * period, period)  # the dummy strobe before code 0
    best, best_on_a = 0, True
    held = {True: 0.0, False: 0.0}
    for code, level in enumerate(levels):
        start = (1 + 2 * code) * period
        new_on_a = True if code == 0 else not best_on_a
        for bit in range(4):
            if (code >> bit) & 1:
                span(f"code{bit}", start, start + 2 * period)
        span("samp_a" if new_on_a else "samp_b", start, start + period)
        held[new_on_a] = level
        span("va" if new_on_a else "vb", start + period, t[-1] + step, level)
        span("strobe", start + 1.5 * period, start + 2 * period)
        lower = held[new_on_a] < held[not new_on_a]
        if code in flip:
            lower = not lower
        a_higher = (not lower) if new_on_a else lower
        span("cmp", start + 1.5 * period + 2e-9, start + 2 * period + 1.5 * period, 1.8 if a_higher else 0.0)
        if code == 0 or lower:
            best, best_on_a = code, new_on_a
    return t, waves, best


LEVELS = [0.60, 0.52, 0.45, 0.41, 0.400, 0.403, 0.43, 0.47, 0.50, 0.53, 0.56, 0.58, 0.60, 0.62, 0.64, 0.66]


def test_decisions_known_answer():
    t, waves, kept = ping_pong_run(LEVELS)
    found = measure.decisions(t, waves, 0.9)
    assert kept == 4
    assert [item["code"] for item in found] == list(range(1, 16))
    # code 5 (0.403) against code 4 (0.400), and code 4 against code 3 (0.41)
    assert found[4]["difference"] == pytest.approx(0.003, abs=1e-9)
    assert found[3]["difference"] == pytest.approx(-0.010, abs=1e-9)
    assert found[0]["difference"] == pytest.approx(-0.08, abs=1e-9)
    assert measure.decision_margin(found, kept) == pytest.approx(0.003, abs=1e-9)
    assert measure.decision_margin(found, kept, reach=0) == pytest.approx(0.010, abs=1e-9)
    assert measure.wrong_decisions(found) == []


@pytest.mark.parametrize("levels, margin", [
    (LEVELS, 0.003),
    (LEVELS[:4] + [0.400, 0.420] + LEVELS[6:], 0.010),  # code 3 now sets the smallest
])
def test_decision_margin_picks_smallest(levels, margin):
    t, waves, kept = ping_pong_run(levels)
    assert measure.decision_margin(measure.decisions(t, waves, 0.9), kept) == pytest.approx(margin, abs=1e-9)


def test_decisions_reversed_scan():
    levels = LEVELS[::-1]
    t, waves, kept = ping_pong_run(levels)
    found = measure.decisions(t, waves, 0.9)
    assert kept == 11
    assert measure.decision_margin(found, kept) == pytest.approx(0.003, abs=1e-9)
    assert found[10]["difference"] == pytest.approx(-0.003, abs=1e-9)


def test_wrong_decision_is_reported():
    t, waves, kept = ping_pong_run(LEVELS, flip={5})
    found = measure.decisions(t, waves, 0.9)
    wrong = measure.wrong_decisions(found)
    assert [item["code"] for item in wrong] == [5]
    assert kept == 5


def test_decisions_garbled():
    t, waves, _ = ping_pong_run(LEVELS)
    with pytest.raises(ValueError, match="missing"):
        measure.decisions(t, {k: v for k, v in waves.items() if k != "cmp"}, 0.9)
    with pytest.raises(ValueError):
        measure.decisions(t, {**waves, "va": waves["va"][:-1]}, 0.9)
    broken = dict(waves, vb=waves["vb"].copy())
    broken["vb"][100] = np.nan
    with pytest.raises(ValueError):
        measure.decisions(t, broken, 0.9)
    with pytest.raises(ValueError, match="no comparison"):
        measure.decisions(t, {**waves, "strobe": np.zeros(t.size)}, 0.9)
    with pytest.raises(ValueError):
        measure.decision_margin([], 4)
