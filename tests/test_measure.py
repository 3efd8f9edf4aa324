import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from capvega import measure
from capvega.measure import MeasurementError

VCTL = np.linspace(-0.4, 0.4, 41)
TONE_HZ = 100e6


def line_fit_residual(x, y):
    """Residuals from the least-squares line, by the normal equations."""
    design = np.column_stack([np.ones_like(x), x])
    coefficients = np.linalg.solve(design.T @ design, design.T @ y)
    return y - design @ coefficients


# fit window and fit error

def test_fit_window_keeps_central_26_db():
    gain = 40 * VCTL - 4
    inside = measure.fit_window(gain)
    assert np.count_nonzero(inside) == 33
    assert VCTL[inside][0] == pytest.approx(-0.32)
    assert VCTL[inside][-1] == pytest.approx(0.32)


def test_fit_window_follows_measured_span_not_endpoints():
    gain = 40 * VCTL - 4
    gain[20] = 30.0
    inside = measure.fit_window(gain)
    middle = 0.5 * (30 - 20)
    assert np.array_equal(inside, np.abs(gain - middle) <= 13)


def test_fit_error_of_one_bump():
    gain = 40 * VCTL - 4
    gain[25] += 0.5
    leverage = 1 / 33 + 0.1**2 / np.sum(VCTL[4:37] ** 2)
    assert measure.fit_error_db(VCTL, gain) == pytest.approx(0.5 * (1 - leverage), rel=1e-9)


def test_fit_error_ignores_points_outside_window():
    gain = 40 * VCTL - 4
    gain[25] += 0.5
    gain[1] += 1.0
    assert measure.fit_error_db(VCTL, gain) == pytest.approx(0.480671, abs=1e-6)


@pytest.mark.parametrize("bumps", [{10: 0.6, 30: -0.3}, {10: -0.3, 30: 0.6}, {10: 0.3, 30: -0.6}])
def test_fit_error_takes_largest_error_in_either_order(bumps):
    gain = 40 * VCTL - 4
    for index, bump in bumps.items():
        gain[index] += bump
    inside = slice(4, 37)
    expected = np.max(np.abs(line_fit_residual(VCTL[inside], gain[inside])))
    assert measure.fit_error_db(VCTL, gain) == pytest.approx(expected, rel=1e-9)
    assert expected > 0.5


def test_fit_error_of_straight_line_is_zero():
    assert measure.fit_error_db(VCTL, 40 * VCTL - 4) == pytest.approx(0, abs=1e-9)


def test_fit_error_needs_points_in_window():
    with pytest.raises(MeasurementError):
        measure.fit_error_db([0, 1], [0, 100])


# monotonic check

def test_rising_sweep_is_monotonic():
    assert measure.is_monotonic(40 * VCTL - 4)


@pytest.mark.parametrize("index", [1, 20, 40])
def test_one_flat_step_is_not_monotonic(index):
    gain = 40 * VCTL - 4
    gain[index] = gain[index - 1]
    assert not measure.is_monotonic(gain)


def test_falling_sweep_is_not_monotonic():
    assert not measure.is_monotonic(4 - 40 * VCTL)


# 1-dB band

def band_frequencies():
    return 1e6 * 10 ** (np.arange(348) / 100)


def test_band_top_of_one_pole():
    frequency = band_frequencies()
    gain = 6 - 10 * np.log10(1 + (frequency / 1e9) ** 2)
    expected = 1e9 * np.sqrt((1 + 0.03**2) * 10**0.1 - 1)
    assert measure.band_top(frequency, gain) == pytest.approx(expected, rel=1e-3)


def second_order_db(frequency, resonance, quality):
    s = 1j * frequency / resonance
    return 20 * np.log10(np.abs(1 / (1 + s / quality + s**2)))


def test_band_top_below_a_peak():
    frequency = band_frequencies()
    resonance, quality = 400e6, 0.85

    def level(f):
        return second_order_db(f, resonance, quality)

    top = resonance * np.sqrt(1 - 1 / (2 * quality**2))
    peak = level(top)
    expected = brentq(lambda f: level(f) - (peak - 1), top, 3e9)
    assert 0.3 < peak - level(30e6) < 1
    assert measure.band_top(frequency, level(frequency)) == pytest.approx(expected, rel=1e-3)


def test_band_top_of_rising_gain():
    frequency = band_frequencies()
    gain = 10 * np.log10(1 + (frequency / 100e6) ** 2)
    reference = 10 * np.log10(1 + 0.3**2)
    expected = 100e6 * np.sqrt(10 ** ((reference + 1) / 10) - 1)
    assert measure.band_top(frequency, gain) == pytest.approx(expected, rel=1e-3)


def test_band_top_of_gain_rising_over_one_db():
    frequency = band_frequencies()
    resonance, quality = 400e6, 1.2

    def level(f):
        return second_order_db(f, resonance, quality)

    expected = brentq(lambda f: level(f) - level(30e6) - 1, 30e6, resonance)
    assert measure.band_top(frequency, level(frequency)) == pytest.approx(expected, rel=1e-3)


def test_band_top_after_a_dip():
    frequency = band_frequencies()
    x = np.log10(frequency)
    rise = -0.6 + 2.6 * np.clip(x - 8, 0, 1) ** 2
    gain = np.where(x < 8, np.interp(x, [6, np.log10(30e6), 8], [0, 0, -0.6]), rise)
    expected = 100e6 * 10 ** np.sqrt(1 / 2.6)
    assert measure.band_top(frequency, gain) == pytest.approx(expected, rel=1e-3)


def test_band_top_ignores_gain_below_30_mhz():
    frequency = band_frequencies()
    gain = np.where(frequency < 20e6, -10.0, 0.0) - 10 * np.log10(1 + (frequency / 1e9) ** 2)
    expected = 1e9 * np.sqrt((1 + 0.03**2) * 10**0.1 - 1)
    assert measure.band_top(frequency, gain) == pytest.approx(expected, rel=1e-3)


def test_band_top_undefined_when_flat():
    frequency = band_frequencies()
    with pytest.raises(MeasurementError):
        measure.band_top(frequency, np.zeros_like(frequency))


def test_band_top_needs_30_mhz_in_sweep():
    frequency = 40e6 * 10 ** (np.arange(200) / 100)
    with pytest.raises(MeasurementError):
        measure.band_top(frequency, -10 * np.log10(1 + (frequency / 1e9) ** 2))


# largest rise above the 100 MHz gain

def response_frequencies():
    """The points of ngspice's ac dec 100 from 1 MHz to 3 GHz, spread evenly to end on 3 GHz."""
    return np.geomspace(1e6, 3e9, 349)


@pytest.mark.parametrize("resonance, quality", [(1e9, 2.0), (1.45e9, 5.0), (600e6, 1.2)])
def test_largest_rise_of_second_order_peak(resonance, quality):
    frequency = response_frequencies()
    gain = second_order_db(frequency, resonance, quality) + 7
    top = resonance * np.sqrt(1 - 1 / (2 * quality**2))
    peak = 20 * np.log10(quality / np.sqrt(1 - 1 / (4 * quality**2)))
    at_100mhz = -10 * np.log10((1 - (100e6 / resonance) ** 2) ** 2 + (100e6 / resonance / quality) ** 2)
    rise, where = measure.largest_rise(frequency, gain)
    assert rise == pytest.approx(peak - at_100mhz, abs=0.005)
    assert where == pytest.approx(top, rel=0.005)


def test_largest_rise_of_falling_response_is_zero_at_100_mhz():
    frequency = response_frequencies()
    gain = 12 - 10 * np.log10(1 + (frequency / 300e6) ** 2)
    assert measure.largest_rise(frequency, gain) == (0.0, pytest.approx(100e6, rel=1e-12))


def test_largest_rise_of_notch_is_zero():
    # a dip as deep as the peak of the first test: a swapped sign would report it as the rise
    frequency = response_frequencies()
    x = np.log10(frequency)
    gain = 3 - 6.2 * np.exp(-(((x - np.log10(935e6)) / 0.1) ** 2)) - 0.1 * (x - 8)
    rise, where = measure.largest_rise(frequency, gain)
    assert rise == pytest.approx(0, abs=1e-12)
    assert where == pytest.approx(100e6, rel=1e-12)


def test_largest_rise_takes_small_rise_just_above_100_mhz():
    frequency = response_frequencies()
    x = np.log10(frequency)
    gain = 3 + 0.2 * np.exp(-(((x - np.log10(150e6)) / 0.05) ** 2)) - 10 * np.log10(1 + (frequency / 1e9) ** 2)
    rise, where = measure.largest_rise(frequency, gain)
    assert 0.1 < rise < 0.2
    assert 140e6 < where < 160e6


def test_largest_rise_is_measured_from_interpolated_100_mhz_gain():
    # 10 dB a decade: 100 MHz lies between points, 3 GHz is the end of the window, not of the sweep
    frequency = np.geomspace(1e6, 6e9, 390)
    gain = 10 * np.log10(frequency / 1e6)
    rise, where = measure.largest_rise(frequency, gain)
    assert rise == pytest.approx(10 * np.log10(30), abs=1e-9)
    assert where == pytest.approx(3e9, rel=1e-9)


def test_largest_rise_ignores_peak_below_100_mhz():
    frequency = response_frequencies()
    x = np.log10(frequency)
    gain = 10 * np.exp(-(((x - np.log10(60e6)) / 0.05) ** 2)) - 10 * np.log10(1 + (frequency / 1e9) ** 2)
    assert measure.largest_rise(frequency, gain) == (pytest.approx(0, abs=1e-12), pytest.approx(100e6, rel=1e-12))


def test_largest_rise_ignores_peak_above_3_ghz():
    # the bump at 4 GHz is cut at 3 GHz, where it stands 10 exp(-6.25) dB high
    frequency = np.geomspace(1e6, 6e9, 390)
    gain = 10 * np.exp(-(((np.log10(frequency / 4e9)) / 0.05) ** 2))
    expected = 10 * np.exp(-((np.log10(0.75) / 0.05) ** 2))
    rise, where = measure.largest_rise(frequency, gain)
    assert rise == pytest.approx(expected, abs=1e-3)
    assert where == pytest.approx(3e9, rel=1e-9)


@pytest.mark.parametrize("first, second", [(3, 5), (5, 3)])
def test_largest_rise_takes_larger_bump_in_either_order(first, second):
    frequency = response_frequencies()
    x = np.log10(frequency)
    gain = 2.0
    for centre, height in ((300e6, first), (2e9, second)):
        gain = gain + height * np.exp(-(((x - np.log10(centre)) / 0.05) ** 2))
    rise, where = measure.largest_rise(frequency, gain)
    assert rise == pytest.approx(5, abs=0.005)
    assert where == pytest.approx(2e9 if second > first else 300e6, rel=0.002)


@pytest.mark.parametrize("frequency", [
    np.geomspace(150e6, 3e9, 200),
    np.geomspace(1e6, 2.9e9, 349),
    np.geomspace(1e6, 3e9, 349)[::-1],
])
def test_largest_rise_needs_rising_sweep_over_the_window(frequency):
    with pytest.raises(MeasurementError):
        measure.largest_rise(frequency, np.zeros_like(frequency))


def test_largest_rise_takes_a_stop_printed_a_rounding_step_low():
    frequency = response_frequencies()
    frequency[-1] = 2.99999999999e9
    gain = 10 * np.log10(frequency / 1e6)
    assert measure.largest_rise(frequency, gain)[0] == pytest.approx(10 * np.log10(30), abs=1e-6)


def test_largest_rise_needs_finite_gain():
    frequency = response_frequencies()
    gain = np.zeros_like(frequency)
    gain[200] = np.nan
    with pytest.raises(MeasurementError):
        measure.largest_rise(frequency, gain)


# fundamental amplitude

def tone(time, amplitude, phase=0.7):
    angle = 2 * np.pi * TONE_HZ * time
    return 0.5 + amplitude * np.sin(angle + phase) + 0.1 * np.sin(2 * angle) + 0.05 * np.cos(3 * angle)


def test_fundamental_of_uniform_samples():
    time = np.arange(0, 57.3e-9, 0.1e-9)
    assert measure.fundamental_amplitude(time, tone(time, 0.3), TONE_HZ) == pytest.approx(0.3, rel=1e-6)


def test_fundamental_of_uneven_samples():
    steps = np.random.default_rng(1).uniform(0.02e-9, 0.1e-9, 2000)
    time = 3e-9 + np.concatenate(([0], np.cumsum(steps)))
    assert measure.fundamental_amplitude(time, tone(time, 0.3, phase=2.1), TONE_HZ) == pytest.approx(0.3, rel=2e-3)


def test_fundamental_uses_whole_periods_only():
    time = np.arange(0, 25.5e-9, 0.05e-9)
    signal = tone(time, 0.2) + np.where(time < 5.4e-9, 1.0, 0.0)
    assert measure.fundamental_amplitude(time, signal, TONE_HZ) == pytest.approx(0.2, rel=1e-3)


def test_fundamental_needs_one_period():
    time = np.arange(0, 9e-9, 0.1e-9)
    with pytest.raises(MeasurementError):
        measure.fundamental_amplitude(time, tone(time, 0.3), TONE_HZ)


# output compression

def input_steps():
    return 1e-3 * 300 ** (np.arange(25) / 24)


def tanh_fundamental(amplitude, gain=6.0, limit=0.25):
    value, _ = quad(lambda angle: limit * np.tanh(gain * amplitude * np.sin(angle) / limit) * np.sin(angle), 0, np.pi)
    return 2 * value / np.pi


def test_compression_of_cubic():
    a1, a3 = 5.0, 40.0
    steps = input_steps()
    output = a1 * steps - 0.75 * a3 * steps**3
    level = np.sqrt((1 - 10 ** (-1 / 20)) * a1 / (0.75 * a3))
    expected = a1 * level - 0.75 * a3 * level**3
    point, small_signal_db = measure.compression_point(steps, output)
    assert point == pytest.approx(expected, rel=3e-3)
    assert small_signal_db == pytest.approx(20 * np.log10(a1), abs=1e-3)


def test_compression_of_tanh():
    steps = input_steps()
    output = np.array([tanh_fundamental(step) for step in steps])
    level = brentq(lambda a: 20 * np.log10(tanh_fundamental(a) / (6 * a)) + 1, 1e-3, 0.3)
    point, small_signal_db = measure.compression_point(steps, output)
    assert point == pytest.approx(tanh_fundamental(level), rel=3e-3)
    assert small_signal_db == pytest.approx(20 * np.log10(6), abs=1e-2)


def test_compression_after_expansion_refers_to_small_signal_gain():
    steps = input_steps()[:24]

    def gain(amplitude):
        return 5 * (1 + 20 * amplitude**2 - 400 * amplitude**4)

    level = brentq(lambda a: 20 * np.log10(gain(a) / gain(steps[0])) + 1, 0.16, 0.25)
    point, small_signal_db = measure.compression_point(steps, steps * gain(steps))
    assert point == pytest.approx(level * gain(level), rel=1e-2)
    assert small_signal_db == pytest.approx(20 * np.log10(gain(steps[0])), abs=1e-9)


@pytest.mark.parametrize("compressed", [21, 15])
def test_compression_needs_no_step_after_the_one_past_the_first_compressed(compressed):
    steps = input_steps()
    if compressed == 21:
        output = 5.0 * steps - 30.0 * steps**3
    else:
        output = np.array([tanh_fundamental(step) for step in steps])
    gain_db = 20 * np.log10(output / steps)
    assert measure.first_compressed_step(steps, output) == compressed
    assert gain_db[compressed] <= gain_db[0] - 1 < gain_db[compressed - 1]
    whole = measure.compression_point(steps, output)
    assert measure.compression_point(steps[: compressed + 2], output[: compressed + 2]) == whole
    # one step fewer leaves the cubic another slope at the first compressed step
    assert measure.compression_point(steps[: compressed + 1], output[: compressed + 1])[0] != whole[0]


def test_first_compressed_step_none_when_linear_and_counts_from_the_first_step():
    steps = input_steps()
    assert measure.first_compressed_step(steps, 5 * steps) is None
    # a gain that rises 2 dB and falls back is compressed only 1 dB under the first step
    gain_db = np.concatenate([np.linspace(0, 2, 10), np.linspace(2, -3, 15)])
    output = steps * 10 ** (gain_db / 20)
    assert measure.first_compressed_step(steps, output) == int(np.flatnonzero(gain_db <= -1)[0])
    assert measure.first_compressed_step(steps, output, drop_db=3) == 24
    with pytest.raises(MeasurementError):
        measure.first_compressed_step(steps[::-1], output)


def test_compression_undefined_when_linear():
    steps = input_steps()
    with pytest.raises(MeasurementError):
        measure.compression_point(steps, 5 * steps)


def test_compression_needs_rising_steps():
    steps = input_steps()[::-1]
    with pytest.raises(MeasurementError):
        measure.compression_point(steps, 5 * steps - 30 * steps**3)


# Tian's loop gain

def probe_runs(frequency, stamp, size):
    """v(x) and i(vprobe) of both runs of Tian's probe, by nodal analysis.

    Node 0 is x, node 1 is y; the probe source sits from x (positive) to y and its
    current is the last unknown. stamp(matrix, s) adds the loop's own elements.
    """
    runs = []
    for voltage, current in ((1.0, 0.0), (0.0, 1.0)):
        v_x, i_probe = [], []
        for f in frequency:
            matrix = np.zeros((size + 1, size + 1), dtype=complex)
            stamp(matrix, 2j * np.pi * f)
            matrix[0, size] += 1
            matrix[1, size] -= 1
            matrix[size, 0] = 1
            matrix[size, 1] = -1
            source = np.zeros(size + 1, dtype=complex)
            source[0] = current
            source[size] = voltage
            solution = np.linalg.solve(matrix, source)
            v_x.append(solution[0])
            i_probe.append(solution[size])
        runs += [np.array(v_x), np.array(i_probe)]
    return runs


def log_frequencies():
    return 1e3 * 10 ** (np.arange(351) / 50)


def test_tian_on_one_transconductor():
    gm, gx, gy, cx = 5e-3, 1e-4, 1e-5, 1e-12

    def stamp(matrix, s):
        matrix[0, 0] += gx + s * cx
        matrix[0, 1] += gm
        matrix[1, 1] += gy

    frequency = log_frequencies()
    loop = measure.tian_loop_gain(*probe_runs(frequency, stamp, 2))
    expected = gm / (gx + gy + 2j * np.pi * frequency * cx)
    assert np.allclose(loop, expected, rtol=1e-9)
    assert measure.phase_margin(frequency, loop) == pytest.approx(180 - np.degrees(np.arctan(np.sqrt((gm / (gx + gy)) ** 2 - 1))), abs=0.05)


def test_tian_with_miller_capacitor_and_loaded_probe():
    gm1, gm2, gx, gy, gz = 2e-3, 4e-3, 1e-4, 5e-5, 2e-4
    cx, cy, cz, cmiller = 0.5e-12, 0.2e-12, 0.3e-12, 0.1e-12

    def stamp(matrix, s):
        matrix[0, 0] += gx + s * cx + s * cmiller
        matrix[2, 2] += gz + s * cz + s * cmiller
        matrix[0, 2] -= s * cmiller
        matrix[2, 0] -= s * cmiller
        matrix[1, 1] += gy + s * cy
        matrix[2, 1] += gm1
        matrix[0, 2] -= gm2

    frequency = log_frequencies()
    loop = measure.tian_loop_gain(*probe_runs(frequency, stamp, 3))

    expected = []
    for f in frequency:
        s = 2j * np.pi * f
        forward = np.array([[gx + gy + s * (cx + cy + cmiller), -s * cmiller - gm2], [-s * cmiller, gz + s * (cz + cmiller)]])
        v_x, _ = np.linalg.solve(forward, [0, -gm1])
        expected.append(-v_x)
    assert np.allclose(loop, expected, rtol=1e-9)
    assert loop[0].real > 1


def test_tian_rejects_degenerate_runs():
    with pytest.raises(MeasurementError):
        measure.tian_loop_gain([1.0], [0.0], [0.0], [0.0])


# phase margin

def poles_loop(frequency, dc_gain, poles, delay=0.0):
    loop = dc_gain * np.exp(-2j * np.pi * frequency * delay)
    for pole in poles:
        loop = loop / (1 + 1j * frequency / pole)
    return loop


def analytic_margin(dc_gain, poles, delay=0.0):
    crossing = brentq(lambda f: np.abs(poles_loop(f, dc_gain, poles)) - 1, 1, 1e12)
    lag = sum(np.degrees(np.arctan(crossing / pole)) for pole in poles) + 360 * crossing * delay
    return 180 - lag


def test_margin_of_one_pole():
    frequency = log_frequencies()
    margin = measure.phase_margin(frequency, poles_loop(frequency, 100, [1e5]))
    assert margin == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(100**2 - 1))), abs=0.02)


def test_margin_of_two_poles():
    frequency = log_frequencies()
    margin = measure.phase_margin(frequency, poles_loop(frequency, 1000, [1e5, 50e6]))
    assert margin == pytest.approx(analytic_margin(1000, [1e5, 50e6]), abs=0.1)
    assert margin == pytest.approx(38.8, abs=0.1)


def test_margin_below_zero_is_kept_negative():
    frequency = log_frequencies()
    margin = measure.phase_margin(frequency, poles_loop(frequency, 1000, [1e6, 10e6, 10e6]))
    expected = analytic_margin(1000, [1e6, 10e6, 10e6])
    assert expected < -20
    assert margin == pytest.approx(expected, abs=0.2)


def test_margin_unwraps_past_one_turn():
    frequency = log_frequencies()
    margin = measure.phase_margin(frequency, poles_loop(frequency, 100, [1e5], delay=100e-9))
    expected = analytic_margin(100, [1e5], delay=100e-9)
    assert expected < -180
    assert margin == pytest.approx(expected, abs=0.5)


def crossing_loop(frequency, margins):
    """A loop that crosses unity three times, with the given margins at the first and last crossings."""
    x = np.log10(frequency / 1e3)
    magnitude_db = np.interp(x, [0, 2, 3, 4, 7], [20, 0, -5, 0, -40])
    phase = np.interp(x, [0, 2, 4, 7], [0, margins[0] - 180, margins[1] - 180, -200])
    return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("margins", [(70, 30), (30, 70)])
def test_margin_takes_worst_crossing_in_either_order(margins):
    frequency = log_frequencies()
    assert measure.phase_margin(frequency, crossing_loop(frequency, margins)) == pytest.approx(30, abs=0.5)


def test_margin_undefined_without_crossing():
    frequency = log_frequencies()
    with pytest.raises(MeasurementError):
        measure.phase_margin(frequency, poles_loop(frequency, 0.5, [1e5]))


def test_margin_undefined_for_positive_feedback():
    frequency = log_frequencies()
    with pytest.raises(MeasurementError):
        measure.phase_margin(frequency, poles_loop(frequency, -100, [1e5]))


# worst of several loops

@pytest.mark.parametrize("order", [("one_pole", "two_pole", "three_pole"), ("three_pole", "two_pole", "one_pole")])
def test_smallest_margin_in_either_order(order):
    frequency = log_frequencies()
    loops = {
        "one_pole": (frequency, poles_loop(frequency, 100, [1e5])),
        "two_pole": (frequency, poles_loop(frequency, 1000, [1e5, 50e6])),
        "three_pole": (frequency, poles_loop(frequency, 1000, [1e5, 200e6, 400e6])),
    }
    margin, name = measure.smallest_margin({name: loops[name] for name in order})
    assert name == "two_pole"
    assert margin == pytest.approx(analytic_margin(1000, [1e5, 50e6]), abs=0.1)


def test_smallest_margin_needs_a_loop():
    with pytest.raises(MeasurementError):
        measure.smallest_margin({})


def test_noise_contributions_sum_in_power_per_instance_and_sort_either_order():
    densities = {"n.x1.m1.nsg13_lv_nmos": 3e-9, "n.x1.r1.nr1": 4e-9}
    for order in (densities, dict(reversed(list(densities.items())))):
        shares = measure.noise_contributions(order, 5e-9, 1e-9)
        assert list(shares) == ["x1.r1", "x1.m1"]
        assert shares["x1.r1"] == pytest.approx(0.8e-9)
        assert shares["x1.m1"] == pytest.approx(0.6e-9)


def test_noise_contributions_reject_an_incomplete_list():
    with pytest.raises(measure.MeasurementError):
        measure.noise_contributions({"n.x1.m1.nsg13_lv_nmos": 3e-9}, 5e-9, 1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.noise_contributions({}, 5e-9, 1e-9)


# loop gain and unity-gain frequency

def test_loop_gain_and_crossing_of_two_poles():
    frequency = log_frequencies()
    loop = poles_loop(frequency, 1000, [1e5, 50e6])
    crossing = brentq(lambda f: np.abs(poles_loop(f, 1000, [1e5, 50e6])) - 1, 1e3, 1e10)
    assert measure.low_frequency_gain_db(frequency, loop) == pytest.approx(60, abs=0.01)
    assert measure.unity_gain_frequency(frequency, loop) == pytest.approx(crossing, rel=0.005)


def test_crossing_of_one_pole_is_gain_bandwidth():
    frequency = log_frequencies()
    loop = poles_loop(frequency, 40, [2e6])
    assert measure.low_frequency_gain_db(frequency, loop) == pytest.approx(20 * np.log10(40), abs=0.01)
    assert measure.unity_gain_frequency(frequency, loop) == pytest.approx(2e6 * np.sqrt(40**2 - 1), rel=0.001)


def test_crossing_takes_first_fall_through_unity():
    frequency = log_frequencies()
    assert measure.unity_gain_frequency(frequency, crossing_loop(frequency, (70, 30))) == pytest.approx(1e5, rel=0.01)


def test_loop_gain_undefined_for_positive_feedback_or_low_gain():
    frequency = log_frequencies()
    with pytest.raises(MeasurementError):
        measure.low_frequency_gain_db(frequency, poles_loop(frequency, -100, [1e5]))
    with pytest.raises(MeasurementError):
        measure.unity_gain_frequency(frequency, poles_loop(frequency, -100, [1e5]))
    with pytest.raises(MeasurementError):
        measure.unity_gain_frequency(frequency, poles_loop(frequency, 0.5, [1e5]))
    with pytest.raises(MeasurementError):
        measure.unity_gain_frequency(frequency, poles_loop(frequency, 1e6, [1e9]))


# settling of the amplitude after a step

def stepped_tone(envelope, step=0.1e-9, start=990e-9, stop=2000e-9):
    time = np.arange(start, stop + step / 2, step)
    return time, envelope(np.clip(time - 1000e-9, 0, None)) * np.sin(2 * np.pi * TONE_HZ * time + 0.4) + 0.01


def test_settling_of_rising_amplitude():
    time, vout = stepped_tone(lambda t: 20e-3 - 19e-3 * np.exp(-t / 50e-9))
    expected = 50 * np.log(19 / 20 / (1 - 10 ** (-0.5 / 20)))
    assert measure.settling_time(time, vout, TONE_HZ, 1000e-9) * 1e9 == pytest.approx(expected, abs=1)


def test_settling_of_overshoot_from_above():
    time, vout = stepped_tone(lambda t: np.where(t > 0, 20e-3 * (1 + 0.5 * np.exp(-t / 50e-9)), 1e-3))
    expected = 50 * np.log(0.5 / (10 ** (0.5 / 20) - 1))
    assert measure.settling_time(time, vout, TONE_HZ, 1000e-9) * 1e9 == pytest.approx(expected, abs=1)


def test_settling_window_is_in_db():
    time, vout = stepped_tone(lambda t: 20e-3 - 19e-3 * np.exp(-t / 50e-9))
    expected = 50 * np.log(19 / 20 / (1 - 10 ** (-0.1 / 20)))
    assert measure.settling_time(time, vout, TONE_HZ, 1000e-9, window_db=0.1) * 1e9 == pytest.approx(expected, abs=1)


def test_settling_undefined_when_still_moving_or_start_outside():
    time, vout = stepped_tone(lambda t: 20e-3 - 19e-3 * np.exp(-t / 2000e-9))
    with pytest.raises(MeasurementError):
        measure.settling_time(time, vout, TONE_HZ, 1000e-9)
    time, vout = stepped_tone(lambda t: 20e-3 - 19e-3 * np.exp(-t / 50e-9))
    with pytest.raises(MeasurementError):
        measure.settling_time(time, vout, TONE_HZ, 980e-9)
    with pytest.raises(MeasurementError):
        measure.settling_time(time, vout, TONE_HZ, 1995e-9)
    with pytest.raises(MeasurementError):
        measure.settling_time(time, np.full(len(time), np.nan), TONE_HZ, 1000e-9)
