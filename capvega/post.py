"""Figures from the data that a bench deck writes into its run folder.

Run from the project root as `python -m capvega.post BENCH`, with SIGNOFF_DIR naming
the run folder. Figures are printed as `name = number` lines.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from capvega import measure

TONE_HZ = 100e6
STEP_START = 1000e-9
SWEEP_POINTS = 41
SWEEP_LIMIT = 0.4
COMPRESSION_STEPS = 25
COMPRESSION_MIN_STEPS = 15
RECOVERY_SETTLED_STEP = 20e-9
RECOVERY_CONTROL_STEP = 40e-9
RECOVERY_DELAYS_NS = [20, 50, 100, 200, 300]
RECOVERY_END = 350e-9
RECOVERY_WINDOW = 5.0


class DataError(Exception):
    """A file that a deck writes is missing, empty or garbled."""


def read_table(path, names):
    """Columns of a wrdata file whose header line holds exactly names."""
    if not path.is_file():
        raise DataError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise DataError(f"{path} is empty")
    header = lines[0].split()
    if header != names:
        raise DataError(f"{path}: header {' '.join(header)!r}, expected {' '.join(names)!r}")
    if len(lines) < 2:
        raise DataError(f"{path} holds no data")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise DataError(f"{path}, line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DataError(f"{path}, line {number}: not a number") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path} holds a value that is not finite")
    return table.T


def gain(run):
    vctl, gain_db = read_table(run / "gain_sweep.txt", ["vctl", "gain_db"])
    expected = np.linspace(-SWEEP_LIMIT, SWEEP_LIMIT, SWEEP_POINTS)
    if len(vctl) != SWEEP_POINTS or np.max(np.abs(vctl - expected)) > 1e-6:
        raise DataError(f"gain_sweep.txt: vctl is not the {SWEEP_POINTS}-point sweep from -0.4 to +0.4 V")
    return {
        "gain_max_db": gain_db[-1],
        "gain_min_db": gain_db[0],
        "range_db": gain_db[-1] - gain_db[0],
        "monotonic": int(measure.is_monotonic(gain_db)),
        "fit_error_db": measure.fit_error_db(vctl, gain_db),
    }


def band(run):
    frequency, gain_db = read_table(run / "band.txt", ["frequency", "gain_db"])
    return {"f1db_mhz": measure.band_top(frequency, gain_db) / 1e6}


def compression_amplitudes(run, steps=COMPRESSION_STEPS):
    """Input and output amplitudes of the tone at each compression step, in step order.

    The deck ends its sweep one step past the first step whose gain is 1 dB under that of the first
    (measure.compression_point needs no later step), so the files run from compression_00.txt, without
    a gap, to that step or to the last of its steps.
    """
    names = [f"compression_{step:02d}.txt" for step in range(steps)]
    found = {path.name for path in run.glob("compression_*.txt")}
    extra = sorted(found - set(names))
    if extra:
        raise DataError(f"{run} holds files of no compression step: {', '.join(extra)}")
    count = max((names.index(name) + 1 for name in found), default=1)
    missing = [name for name in names[:count] if name not in found]
    if missing:
        raise DataError(f"expected {names[0]} to {names[count - 1]} without a gap in {run}; missing: {', '.join(missing)}")

    input_amplitude = []
    output_amplitude = []
    for name in names[:count]:
        time, vin, vout = read_table(run / name, ["time", "vin", "vout"])
        input_amplitude.append(measure.fundamental_amplitude(time, vin, TONE_HZ))
        output_amplitude.append(measure.fundamental_amplitude(time, vout, TONE_HZ))
    input_amplitude, output_amplitude = np.array(input_amplitude), np.array(output_amplitude)
    if count < steps:
        compressed = measure.first_compressed_step(input_amplitude, output_amplitude)
        if compressed is None or compressed + 1 >= count:
            raise DataError(f"the steps end at {names[count - 1]}, ahead of the step after the first one 1 dB down")
    return input_amplitude, output_amplitude


def compression(run):
    input_amplitude, output_amplitude = compression_amplitudes(run)
    output, small_signal_db = measure.compression_point(input_amplitude, output_amplitude)
    return {"gain_ss_db": small_signal_db, "op1db_vppd": 2 * output}


def compression_min(run):
    input_amplitude, output_amplitude = compression_amplitudes(run, COMPRESSION_MIN_STEPS)
    output, small_signal_db = measure.compression_point(input_amplitude, output_amplitude)
    input_point = output / 10 ** ((small_signal_db - 1) / 20)
    return {"gain_ss_db": small_signal_db, "ip1db_vppd": 2 * input_point, "op1db_vppd": 2 * output}


def function(run):
    amplitude = {}
    for window in ("min", "step", "max"):
        time, vout = read_table(run / f"function_{window}.txt", ["time", "vout"])
        amplitude[window] = measure.fundamental_amplitude(time, vout, TONE_HZ)
    if amplitude["min"] <= 0:
        raise measure.MeasurementError("no output at minimum gain")
    time, vout = read_table(run / "function_settle.txt", ["time", "vout"])
    return {
        "span_db": 20 * np.log10(amplitude["max"] / amplitude["min"]),
        "span_step_db": 20 * np.log10(amplitude["step"] / amplitude["min"]),
        "settle_05db_ns": measure.settling_time(time, vout, TONE_HZ, STEP_START, window_db=0.5) * 1e9,
    }


def cmfb(run):
    columns = ["frequency", "node_v", "node_v", "probe_i", "probe_i"]
    loops = {}
    for path in sorted(run.glob("tian_*_voltage.txt")):
        name = path.name[len("tian_"):-len("_voltage.txt")]
        f1, v1_re, v1_im, i1_re, i1_im = read_table(path, columns)
        f2, v2_re, v2_im, i2_re, i2_im = read_table(run / f"tian_{name}_current.txt", columns)
        if len(f1) != len(f2) or np.any(f1 != f2):
            raise DataError(f"the two probe runs of loop {name} have different frequencies")
        loop_gain = measure.tian_loop_gain(v1_re + 1j * v1_im, i1_re + 1j * i1_im, v2_re + 1j * v2_im, i2_re + 1j * i2_im)
        loops[name] = (f1, loop_gain)
    if not loops:
        raise DataError(f"no tian_*_voltage.txt in {run}")

    figures = {}
    for name, data in loops.items():
        figures[f"pm_{name}_deg"] = measure.phase_margin(*data)
        figures[f"loop_gain_{name}_db"] = measure.low_frequency_gain_db(*data)
        figures[f"ugf_{name}_mhz"] = measure.unity_gain_frequency(*data) / 1e6
    figures["pm_min_deg"], _ = measure.smallest_margin(loops)
    return figures


NOISE_LISTED = 8


def read_printed(path):
    """Values of an ngspice `print all` of a one-point plot, as name = value lines."""
    if not path.is_file():
        raise DataError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("-"):
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise DataError(f"{path}, line {number}: not a name = value line")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise DataError(f"{path}, line {number}: not a number") from None
    if not values:
        raise DataError(f"{path} is empty")
    return values


def noise(run):
    values = read_printed(run / "noise_contributions.txt")
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in values:
            raise DataError(f"noise_contributions.txt has no {name}")
    device_level = re.compile(r"^onoise_(.+\.(n?sg13_lv_[np]mos|nr1|r1))$")
    densities = {}
    for name, value in values.items():
        match = device_level.match(name)
        if match:
            densities[match.group(1)] = value
    shares = measure.noise_contributions(densities, values["onoise_spectrum"], values["inoise_spectrum"])
    figures = {}
    for instance, density in list(shares.items())[:NOISE_LISTED]:
        figures["noise_" + instance.replace(".", "_") + "_nv"] = density * 1e9
    return figures


RESPONSE_SETTINGS = ("max", "mid", "min")
RESPONSE_START = 100e6
RESPONSE_STOP = 3e9
# the deck sweeps 100 points a decade, which ngspice spreads evenly to end on 3 GHz (99.8 a decade);
# a file with a point left out of the window has a step of half this
RESPONSE_POINTS_PER_DECADE = 90


def response(run):
    """Largest rise of the gain above its own 100 MHz value, 100 MHz to 3 GHz, at each control setting.

    response_max, _mid and _min are the AC sweeps at vctl = +0.4, 0 and -0.4 V. A response that only
    falls from 100 MHz gives a rise of 0 at 100 MHz (measure.largest_rise).
    """
    figures = {}
    for setting in RESPONSE_SETTINGS:
        name = f"response_{setting}.txt"
        frequency, gain_db = read_table(run / name, ["frequency", "gain_db"])
        try:
            rise_db, at_hz = measure.largest_rise(frequency, gain_db, RESPONSE_START, RESPONSE_STOP)
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"{run / name}: {error}") from None
        if np.max(np.diff(np.log10(frequency))) > 1 / RESPONSE_POINTS_PER_DECADE:
            raise DataError(f"{run / name}: a step of the sweep is wider than 1/{RESPONSE_POINTS_PER_DECADE} of a decade")
        figures[f"rise_{setting}_db"] = rise_db
        figures[f"rise_{setting}_mhz"] = at_hz / 1e6
    return figures


def recovery(run):
    """Overshoot of small input steps after a full control step, against the settled gain's own.

    recovery_down.txt steps the control from maximum to minimum gain at RECOVERY_CONTROL_STEP and
    recovery_up.txt back; each run also steps the input once on its settled starting gain, which is
    the reference for the other run's steps after its control step. The recovery time is the first
    delay from which every later step lies within RECOVERY_WINDOW points of the settled overshoot,
    and where the last step is still outside it, the run's end after the control step is printed.
    """
    overshoot = {}
    for direction in ("down", "up"):
        time, vout = read_table(run / f"recovery_{direction}.txt", ["time", "vout"])
        if time[-1] < RECOVERY_END * (1 - 1e-6):
            raise DataError(f"recovery_{direction}.txt ends at {time[-1]:g} s, ahead of {RECOVERY_END:g} s")
        starts = [RECOVERY_SETTLED_STEP] + [RECOVERY_CONTROL_STEP + d * 1e-9 for d in RECOVERY_DELAYS_NS]
        overshoot[direction] = [measure.step_overshoot(time, vout, start)[0] for start in starts]

    settled = {"down": overshoot["up"][0], "up": overshoot["down"][0]}
    figures = {"settled_max_pct": settled["up"], "settled_min_pct": settled["down"]}
    times = []
    for direction in ("down", "up"):
        after = overshoot[direction][1:]
        for delay, value in zip(RECOVERY_DELAYS_NS, after):
            figures[f"{direction}_{delay}ns_pct"] = value
        recovered = measure.recovery_time(RECOVERY_DELAYS_NS, after, settled[direction], RECOVERY_WINDOW)
        if recovered is None:
            recovered = (RECOVERY_END - RECOVERY_CONTROL_STEP) * 1e9
            print(f"recovery: the {direction} step is still outside {RECOVERY_WINDOW:g} points at the last delay",
                  file=sys.stderr)
        figures[f"recovery_{direction}_ns"] = recovered
        times.append(recovered)
    figures["recovery_ns"] = max(times)
    return figures


BENCHES = {"gain": gain, "band": band, "compression": compression, "compression_min": compression_min, "function": function,
           "cmfb": cmfb, "noise": noise, "response": response, "recovery": recovery}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python -m capvega.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"post {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        figures = BENCHES[bench](Path(folder))
    except (DataError, measure.MeasurementError, OSError) as error:
        print(f"post {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
