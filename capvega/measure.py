"""Figures of the VGA testbenches, computed from simulated data."""

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq


class MeasurementError(ValueError):
    """A figure is undefined for the data given."""


def _vectors(*arrays):
    vectors = [np.asarray(array, dtype=float) for array in arrays]
    length = len(vectors[0])
    for vector in vectors:
        if vector.ndim != 1 or len(vector) != length or length == 0:
            raise MeasurementError("vectors must be one-dimensional, not empty and of equal length")
        if not np.all(np.isfinite(vector)):
            raise MeasurementError("vectors must hold finite values")
    return vectors


def _rising(values, what):
    if len(values) < 2 or np.any(np.diff(values) <= 0):
        raise MeasurementError(f"{what} must rise strictly and hold two points or more")


def fit_window(gain_db, window_db=26.0):
    """Mask of the points that lie within window_db/2 of the middle of the measured span."""
    (gain,) = _vectors(gain_db)
    middle = 0.5 * (gain.max() + gain.min())
    return np.abs(gain - middle) <= 0.5 * window_db


def fit_error_db(vctl, gain_db, window_db=26.0):
    """Largest error from the least-squares straight line of gain (dB) against vctl over the fit window."""
    control, gain = _vectors(vctl, gain_db)
    inside = fit_window(gain, window_db)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError("fewer than three sweep points lie in the fit window")
    slope, intercept = np.polyfit(control[inside], gain[inside], 1)
    error = gain[inside] - (slope * control[inside] + intercept)
    return float(np.max(np.abs(error)))


def is_monotonic(gain_db):
    """True when the gain rises at every step of the sweep."""
    (gain,) = _vectors(gain_db)
    if len(gain) < 2:
        raise MeasurementError("a sweep needs two points or more")
    return bool(np.all(np.diff(gain) > 0))


def band_top(frequency, gain_db, start=30e6, window_db=1.0):
    """Top of the band from start in which max minus min of the gain stays within window_db.

    The gain is taken as linear in log frequency between points, and the crossing is
    interpolated on that line.
    """
    f, gain = _vectors(frequency, gain_db)
    _rising(f, "frequency")
    if not f[0] <= start < f[-1]:
        raise MeasurementError(f"the sweep does not cover {start:g} Hz")

    log_f = np.log(f)
    log_start = np.log(start)
    above = f > start
    x = np.concatenate(([log_start], log_f[above]))
    g = np.concatenate(([np.interp(log_start, log_f, gain)], gain[above]))

    high = low = g[0]
    for k in range(1, len(g)):
        if g[k] - low > window_db:
            bound = low + window_db
        elif high - g[k] > window_db:
            bound = high - window_db
        else:
            high = max(high, g[k])
            low = min(low, g[k])
            continue
        fraction = (bound - g[k - 1]) / (g[k] - g[k - 1])
        return float(np.exp(x[k - 1] + fraction * (x[k] - x[k - 1])))
    raise MeasurementError(f"the gain stays within {window_db:g} dB up to the end of the sweep")


def fundamental_amplitude(time, signal, frequency):
    """Peak amplitude of the component at frequency, over the whole periods that end at the last sample."""
    t, y = _vectors(time, signal)
    _rising(t, "time")
    period = 1.0 / frequency
    count = int(np.floor((t[-1] - t[0]) / period * (1 + 1e-9)))
    if count < 1:
        raise MeasurementError("the waveform is shorter than one period")

    begin = t[-1] - count * period
    later = t > begin
    tw = np.concatenate(([begin], t[later]))
    yw = np.concatenate(([np.interp(begin, t, y)], y[later]))
    product = yw * np.exp(-2j * np.pi * frequency * tw)
    integral = np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(tw))
    return float(2.0 * abs(integral) / (count * period))


def amplitude_track(time, signal, frequency, points_per_period=20):
    """Amplitude of the component at frequency over a window of one period centred on each point.

    The signal is resampled at points_per_period points a period, and the windows slide by
    one point. Returns the window centres and the peak amplitudes.
    """
    t, y = _vectors(time, signal)
    _rising(t, "time")
    period = 1.0 / frequency
    step = period / points_per_period
    count = int(np.floor((t[-1] - t[0]) / step * (1 + 1e-9))) + 1
    grid = t[0] + step * np.arange(count)
    if count <= points_per_period:
        raise MeasurementError("the waveform is shorter than one period")
    samples = np.interp(grid, t, y) * np.exp(-2j * np.pi * frequency * grid)
    # trapezoidal rule over each window of one period
    weights = np.ones(points_per_period + 1)
    weights[[0, -1]] = 0.5
    integral = np.convolve(samples, weights[::-1], mode="valid") * step
    centres = grid[: len(integral)] + 0.5 * period
    return centres, 2.0 * np.abs(integral) / period


def settling_time(time, signal, frequency, start, final_periods=10, window_db=0.5):
    """Time from start until the amplitude at frequency stays within window_db of its final value.

    The final value is the amplitude over the last final_periods whole periods of the record,
    over which the amplitude must hold within a fifth of window_db, and the amplitude at each
    time is taken over one period centred on it.
    """
    centres, amplitude = amplitude_track(time, signal, frequency)
    t, _ = _vectors(time, signal)
    if not t[0] <= start < t[-1] - final_periods / frequency:
        raise MeasurementError("the start does not lie in the record ahead of the final periods")
    last = t > t[-1] - final_periods / frequency * (1 + 1e-9)
    final = fundamental_amplitude(t[last], np.asarray(signal, dtype=float)[last], frequency)
    if final <= 0:
        raise MeasurementError("no output at the end of the record")
    with np.errstate(divide="ignore"):
        error_db = np.abs(20 * np.log10(amplitude / final))
    steady = centres > t[-1] - (final_periods - 0.5) / frequency
    if np.any(error_db[steady] > window_db / 5):
        raise MeasurementError("the amplitude still moves over the final periods")
    outside = np.flatnonzero(error_db > window_db)
    if len(outside) == 0:
        raise MeasurementError("the amplitude is within the window over the whole record")
    k = outside[-1]
    if k + 1 >= len(centres) or centres[k + 1] > t[-1] - final_periods / frequency:
        raise MeasurementError(f"the amplitude does not settle within {window_db:g} dB ahead of the final periods")
    fraction = (error_db[k] - window_db) / (error_db[k] - error_db[k + 1])
    settled = centres[k] + fraction * (centres[k + 1] - centres[k])
    return float(max(settled - start, 0.0))


def _compression_gains(input_amplitude, output_amplitude):
    """Input level and gain, both in dB, of each compression step."""
    a_in, a_out = _vectors(input_amplitude, output_amplitude)
    _rising(a_in, "input amplitude")
    if np.any(a_in <= 0) or np.any(a_out <= 0):
        raise MeasurementError("amplitudes must be positive")
    level_db = 20 * np.log10(a_in)
    return level_db, 20 * np.log10(a_out) - level_db


def _first_below(gain_db, drop_db):
    compressed = np.flatnonzero(gain_db <= gain_db[0] - drop_db)
    return int(compressed[0]) if len(compressed) else None


def first_compressed_step(input_amplitude, output_amplitude, drop_db=1.0):
    """Index of the first step whose gain is drop_db or more below that of the first step, or None."""
    _, gain_db = _compression_gains(input_amplitude, output_amplitude)
    return _first_below(gain_db, drop_db)


def compression_point(input_amplitude, output_amplitude, drop_db=1.0):
    """Output amplitude where the gain has fallen drop_db below the small-signal gain.

    The small-signal gain is that of the smallest input step. Gain and input level,
    both in dB, are joined by a monotone cubic (PCHIP), because a straight line
    between steps 2 dB apart misses the bend of the compression curve by about 1%.
    The point lies between the first compressed step (first_compressed_step) and the
    one before it, where the cubic depends on the two steps on either side alone, so
    a sweep may end one step past the first compressed step with the same result.
    Returns the output amplitude and the small-signal gain in dB.
    """
    level_db, gain_db = _compression_gains(input_amplitude, output_amplitude)
    small_signal_db = gain_db[0]
    target = small_signal_db - drop_db
    k = _first_below(gain_db, drop_db)
    if k is None:
        raise MeasurementError(f"the gain never falls {drop_db:g} dB below its small-signal value")

    if gain_db[k] == target:
        level = level_db[k]
    else:
        curve = PchipInterpolator(level_db, gain_db)
        level = brentq(lambda x: curve(x) - target, level_db[k - 1], level_db[k])
    return float(10 ** ((level + target) / 20)), float(small_signal_db)


def tian_loop_gain(v_voltage, i_voltage, v_current, i_current):
    """Loop gain from the two AC runs of Tian's probe.

    The probe is a voltage source vprobe between node x (its positive terminal) and
    the other side of the loop, and a current source that injects into node x. The
    voltage run has vprobe at AC 1 and the current source at 0, the current run the
    reverse. Each run gives v(x) and i(vprobe), the current into the positive
    terminal. The result is the return ratio, positive at low frequency for a
    negative-feedback loop (M. Tian et al., "Striving for small-signal stability",
    IEEE Circuits and Devices Magazine, 2001).
    """
    v1, i1, v2, i2 = (np.asarray(value, dtype=complex) for value in (v_voltage, i_voltage, v_current, i_current))
    with np.errstate(divide="ignore", invalid="ignore"):
        loop = -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))
    if not np.all(np.isfinite(loop)):
        raise MeasurementError("the probe runs give an undefined loop gain")
    return loop


def _loop_vectors(frequency, loop_gain):
    (f,) = _vectors(frequency)
    loop = np.asarray(loop_gain, dtype=complex)
    if loop.shape != f.shape or not np.all(np.isfinite(loop)):
        raise MeasurementError("the loop gain must be finite and match the frequencies")
    _rising(f, "frequency")
    if loop[0].real <= 0:
        raise MeasurementError("the loop is not negative feedback at the lowest frequency")
    return f, loop


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees, 180 plus the phase of the loop gain at unity gain.

    The phase is unwrapped from the lowest frequency, where a negative-feedback loop
    must have a positive real part. With several unity-gain crossings the smallest
    margin is returned.
    """
    f, loop = _loop_vectors(frequency, loop_gain)
    magnitude_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    sign = magnitude_db >= 0
    crossings = np.flatnonzero(sign[1:] != sign[:-1]) + 1
    if len(crossings) == 0:
        raise MeasurementError("the loop gain never crosses unity")

    margins = []
    for k in crossings:
        fraction = magnitude_db[k - 1] / (magnitude_db[k - 1] - magnitude_db[k])
        margins.append(180 + phase[k - 1] + fraction * (phase[k] - phase[k - 1]))
    return float(min(margins))


def low_frequency_gain_db(frequency, loop_gain):
    """Magnitude of the loop gain in dB at the lowest frequency of the sweep."""
    _, loop = _loop_vectors(frequency, loop_gain)
    return float(20 * np.log10(np.abs(loop[0])))


def unity_gain_frequency(frequency, loop_gain):
    """Frequency where the loop gain first falls through unity, interpolated in dB against log frequency."""
    f, loop = _loop_vectors(frequency, loop_gain)
    magnitude_db = 20 * np.log10(np.abs(loop))
    if magnitude_db[0] <= 0:
        raise MeasurementError("the loop gain is below unity at the lowest frequency")
    below = np.flatnonzero(magnitude_db < 0)
    if len(below) == 0:
        raise MeasurementError("the loop gain never falls below unity")
    k = below[0]
    fraction = magnitude_db[k - 1] / (magnitude_db[k - 1] - magnitude_db[k])
    return float(np.exp(np.log(f[k - 1]) + fraction * (np.log(f[k]) - np.log(f[k - 1]))))


def smallest_margin(loops):
    """Smallest phase margin over loops, a mapping of name to (frequency, loop gain).

    Returns the margin and the name of its loop.
    """
    if not loops:
        raise MeasurementError("no loop given")
    margins = {name: phase_margin(*data) for name, data in loops.items()}
    name = min(margins, key=margins.get)
    return margins[name], name


def noise_contributions(densities, output_total, input_total, tolerance=0.01):
    """Input-referred noise density of each instance, largest first.

    densities maps the name of each device-level noise source (ngspice's onoise_ vectors
    without the prefix, such as n.xdut.xs1.xm1.nsg13_lv_nmos) to its output density.
    Sources are summed in power over the instance that holds them (xdut.xs1.xm1). Their
    sum must give the output total, or the list is incomplete.
    """
    if not densities:
        raise MeasurementError("no noise sources given")
    if not (output_total > 0 and input_total > 0):
        raise MeasurementError("the total output and input noise must be positive")
    power = {}
    for name, density in densities.items():
        if not np.isfinite(density) or density < 0:
            raise MeasurementError(f"noise density of {name} is not a finite non-negative number")
        parts = name.split(".")
        if len(parts) < 3:
            raise MeasurementError(f"noise source name {name} names no instance")
        instance = ".".join(parts[1:-1])
        power[instance] = power.get(instance, 0.0) + density**2
    total = np.sqrt(sum(power.values()))
    if abs(total / output_total - 1) > tolerance:
        raise MeasurementError(f"the sources sum to {total:.4g} V/rtHz, not the output total {output_total:.4g}")
    gain = output_total / input_total
    shares = {instance: np.sqrt(value) / gain for instance, value in power.items()}
    return dict(sorted(shares.items(), key=lambda item: -item[1]))


def largest_rise(frequency, gain_db, start=100e6, stop=3e9):
    """Largest rise of the gain above its own value at start, searched from start to stop.

    The gain is taken as linear in log frequency between points, as in band_top, and its
    value at start (and at stop, if stop falls between points) is interpolated on that line.
    The search takes in start itself, where the rise is 0, so a response that only falls from
    start gives a rise of 0 at start; one that rises a little above start before it falls
    gives that small rise at its own frequency. Where the largest rise lies at a point with
    a neighbour inside the window on either side, the rise and its frequency are taken at the
    top of the parabola in log frequency through the three points, which removes most of
    the error of the sweep's step. Returns the rise in dB and its frequency in Hz.
    """
    f, gain = _vectors(frequency, gain_db)
    _rising(f, "frequency")
    if not 0 < start < stop:
        raise MeasurementError("the window must run from a positive start up to its stop")
    # a sweep that ends at stop may print it a rounding step below
    if not (f[0] <= start and f[-1] >= stop * (1 - 1e-9)):
        raise MeasurementError(f"the sweep ({f[0]:g} to {f[-1]:g} Hz) does not cover {start:g} to {stop:g} Hz")

    log_f = np.log(f)
    inside = (f > start) & (f < stop * (1 - 1e-9))
    x = np.concatenate(([np.log(start)], log_f[inside], [np.log(stop)]))
    g = np.interp(x, log_f, gain)
    g[1:-1] = gain[inside]
    rise = g - g[0]

    k = int(np.argmax(rise))
    best, where = rise[k], x[k]
    if 0 < k < len(x) - 1:
        curvature, slope, _ = np.polyfit(x[k - 1 : k + 2] - x[k], rise[k - 1 : k + 2], 2)
        if curvature < 0:
            offset = -slope / (2 * curvature)
            best = rise[k] + slope * offset + curvature * offset**2
            where = x[k] + offset
    return float(best), float(np.exp(where))


def step_overshoot(time, signal, start, drift=8e-9, final=(3e-9, 6e-9)):
    """Overshoot in percent of a step at start, and the step's size.

    The signal's own drift is taken off first: a straight line fitted over the drift window
    before the step (a control step moves the output's offset by about as much as a small
    step at minimum gain). The step's size is the mean of the remainder over the final window
    after the step, and the overshoot is its peak beyond that size, both in the step's sign.
    """
    t, v = _vectors(time, signal)
    _rising(t, "time")
    if not t[0] <= start - drift or start + final[1] > t[-1]:
        raise MeasurementError(f"the record ({t[0]:g} to {t[-1]:g} s) does not hold the step at {start:g} s and its windows")
    before = (t > start - drift) & (t <= start)
    after = (t > start) & (t <= start + final[1])
    tail = after & (t > start + final[0])
    if np.count_nonzero(before) < 10 or np.count_nonzero(tail) < 10:
        raise MeasurementError(f"too few points around the step at {start:g} s")
    line = np.polyfit(t[before] - start, v[before], 1)
    rest = v[after] - np.polyval(line, t[after] - start)
    size = float(np.mean(v[tail] - np.polyval(line, t[tail] - start)))
    if size == 0:
        raise MeasurementError(f"no step at {start:g} s")
    peak = rest.max() if size > 0 else rest.min()
    return 100 * (peak - size) / size, size


def recovery_time(delays, overshoot, settled, window=5.0):
    """First of the delays from which every later overshoot lies within window points of the settled one.

    Returns None when the last one is still outside.
    """
    d, o = _vectors(delays, overshoot)
    _rising(d, "delay")
    inside = np.abs(o - settled) <= window
    if not inside[-1]:
        return None
    k = len(inside) - 1
    while k > 0 and inside[k - 1]:
        k -= 1
    return float(d[k])
