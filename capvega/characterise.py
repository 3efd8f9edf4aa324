"""Curves of the datasheet, from runs of the VGA with the drawn cells from their extraction.

Run from the project root as `python -m capvega.characterise [PLOT ...]`, with no PLOT for all of
them. Every bench is run by `signoff sim` into its own folder under build/characterise, and the
plots in doc/plots are drawn from the files that the decks wrote.
"""

import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from capvega import measure
from capvega.model_bench import read_complex
from capvega.post import SWEEP_LIMIT, SWEEP_POINTS, TONE_HZ, DataError, compression_amplitudes, read_table

OUT = Path("build/characterise")
PLOTS = Path("doc/plots")
CONFIG = "signoff/vga.toml"
CHARACTERISATION = "benches/characterise.toml"
WORKERS = 6
SIZE = (5, 3.4)
DPI = 110
NOISE_LIMIT_NV = 8.0
MARGIN_LIMIT_DEG = 45.0
LOCKED_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
GAIN_ENDS = {"max": "+0.4 V", "mid": "0 V", "min": "-0.4 V"}
LOOPS = {"stage1": "stage 1 CMFB", "stage2": "stage 2 CMFB", "control": "control CM"}


class RunError(Exception):
    """A run that failed or left no data."""


@dataclass(frozen=True)
class Run:
    config: str
    bench: str
    corner: str
    needs: tuple = ()

    @property
    def out(self):
        return OUT / f"{self.bench}-{self.corner}"

    @property
    def folder(self):
        return self.out / "spec" / self.bench / self.corner

    def __str__(self):
        return f"{self.bench} at {self.corner}"


def parse_figures(output, bench, corner):
    """Figures from the line `BENCH CORNER: name=value, ...` that `signoff sim` prints.

    Returns None when there is no such line, and raises RunError when the line is a failure.
    """
    prefix = f"{bench} {corner}: "
    for line in output.splitlines():
        if not line.startswith(prefix):
            continue
        figures = {}
        for item in line[len(prefix):].split(", "):
            name, equals, value = item.partition("=")
            try:
                figures[name] = float(value)
            except ValueError:
                raise RunError(line[len(prefix):]) from None
            if not equals or not np.isfinite(figures[name]):
                raise RunError(line[len(prefix):])
        return figures
    return None


def simulate(run):
    if run.out.exists():
        shutil.rmtree(run.out)
    command = ["signoff", "sim", run.config, run.bench, "--corner", run.corner, "--samples", "0", "--out", str(run.out)]
    done = subprocess.run(command, capture_output=True, text=True)
    output = done.stdout + done.stderr
    if f"there is no bench {run.bench}" in output:
        raise RunError(f"{run.config} has no bench named {run.bench}, so its curve cannot be drawn")
    figures = parse_figures(done.stdout, run.bench, run.corner)
    if done.returncode != 0:
        lines = [line for line in output.splitlines() if line.strip()]
        raise RunError(f"signoff sim exited with {done.returncode}: {lines[-1] if lines else 'no output'}")
    if not figures:
        raise RunError("no figures were printed")
    missing = [name for name in run.needs if name not in figures]
    if missing:
        raise RunError(f"no {', '.join(missing)} was printed")
    return figures


def title(axis, text, corners):
    axis.set_title(f"{text}\nextracted core at {', '.join(corners)}", fontsize=8)


def save(figure, name):
    figure.tight_layout()
    figure.savefig(PLOTS / name, dpi=DPI)
    plt.close(figure)


def read_response(folder):
    curves = {}
    for end in GAIN_ENDS:
        frequency, gain_db = read_table(folder / f"response_{end}.txt", ["frequency", "gain_db"])
        curves[end] = (frequency, gain_db)
    return curves


def plot_response(results, runs):
    (run,) = runs
    curves = read_response(run.folder)
    f1db = measure.band_top(*curves["max"])
    figure, axis = plt.subplots(figsize=SIZE)
    for end, (frequency, gain_db) in curves.items():
        axis.semilogx(frequency / 1e6, gain_db, label=f"vctl = {GAIN_ENDS[end]}")
    axis.axvline(30, color="grey", linestyle=":")
    axis.axvline(f1db / 1e6, color="grey", linestyle="--")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain (dB)")
    axis.legend(fontsize=7, loc="lower left")
    axis.grid(True, which="both", alpha=0.4)
    title(axis, f"response (1-dB band at maximum gain 30 to {f1db / 1e6:.0f} MHz)", [run.corner])
    save(figure, "frequency_response.png")

    figures = results[run]
    return [
        (run.corner, "gain at 100 MHz, vctl = +0.4 V", f"{figures['gain_max_db']:.2f} dB"),
        (run.corner, "gain at 100 MHz, vctl = 0 V", f"{figures['gain_mid_db']:.2f} dB"),
        (run.corner, "gain at 100 MHz, vctl = -0.4 V", f"{figures['gain_min_db']:.2f} dB"),
        (run.corner, "1-dB band from 30 MHz at maximum gain", f"{f1db / 1e6:.0f} MHz"),
    ]


def read_noise(folder, at_100mhz_nv):
    frequency, density = read_table(folder / "noise_spectrum.txt", ["frequency", "inoise_spectrum"])
    if np.any(np.diff(frequency) <= 0) or not frequency[0] <= 100e6 <= frequency[-1]:
        raise DataError(f"{folder}/noise_spectrum.txt is not a rising sweep over 100 MHz")
    # the spectrum and the referral check at 100 MHz come from separate noise runs of the same circuit
    spectrum_nv = np.interp(np.log(100e6), np.log(frequency), density) * 1e9
    if abs(spectrum_nv / at_100mhz_nv - 1) > 0.01:
        raise DataError(f"{folder}: the spectrum gives {spectrum_nv:.3g} nV/rtHz at 100 MHz, the check run {at_100mhz_nv:.3g}")
    return frequency, density * 1e9


def plot_noise(results, runs):
    figure, axis = plt.subplots(figsize=SIZE)
    rows = []
    for run in runs:
        at_100mhz = results[run]["vn_in_nv"]
        frequency, density_nv = read_noise(run.folder, at_100mhz)
        line, = axis.semilogx(frequency / 1e6, density_nv, label=run.corner)
        axis.plot(100, at_100mhz, "o", color=line.get_color(), markersize=3)
        rows.append((run.corner, "input noise at 100 MHz, maximum gain", f"{at_100mhz:.2f} nV/rtHz"))
    axis.plot(100, NOISE_LIMIT_NV, "v", color="red", label=f"limit at 100 MHz ({NOISE_LIMIT_NV:g} nV/rtHz)")
    axis.set_xticks([30, 100, 300, 1000], ["30", "100", "300", "1000"])
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.set_ylim(bottom=0)
    axis.legend(fontsize=7)
    axis.grid(True, which="both", alpha=0.4)
    title(axis, "input-referred noise at maximum gain", [run.corner for run in runs])
    save(figure, "noise.png")
    return rows


def plot_compression(results, runs):
    figure, axis = plt.subplots(figsize=SIZE)
    rows = []
    for run in runs:
        input_amplitude, output_amplitude = compression_amplitudes(run.folder)
        output, small_signal_db = measure.compression_point(input_amplitude, output_amplitude)
        label = f"{run.corner}, 1-dB point at {2 * output:.2f} Vppd out"
        line, = axis.loglog(2 * input_amplitude, 2 * output_amplitude, "o-", markersize=2, label=label)
        linear = 2 * input_amplitude * 10 ** (small_signal_db / 20)
        axis.loglog(2 * input_amplitude, linear, ":", color=line.get_color(), linewidth=0.8)
        point_in = output / 10 ** ((small_signal_db - 1) / 20)
        axis.plot(2 * point_in, 2 * output, "s", color=line.get_color(), markersize=5, fillstyle="none")
        printed = results[run]["op1db_vppd"]
        if abs(2 * output / printed - 1) > 1e-3:
            raise DataError(f"{run.folder}: the files give {2 * output:.4g} Vppd, the bench printed {printed:.4g}")
        rows.append((run.corner, "output 1-dB compression at maximum gain", f"{2 * output:.2f} Vppd"))
        rows.append((run.corner, "small-signal gain at 100 MHz, maximum gain", f"{small_signal_db:.2f} dB"))
    axis.set_xlabel("input amplitude (Vppd)")
    axis.set_ylabel("output amplitude (Vppd)")
    axis.legend(fontsize=7, loc="upper left")
    axis.grid(True, which="both", alpha=0.4)
    title(axis, "100 MHz tone at maximum gain (dotted: small-signal gain)", [run.corner for run in runs])
    save(figure, "compression.png")
    return rows


def read_loops(folder):
    """Loop gain of every Tian probe pair, keyed by (loop, gain end)."""
    columns = ["frequency", "node_v", "node_v", "probe_i", "probe_i"]
    loops = {}
    for loop in LOOPS:
        for end in ("max", "min"):
            f1, v1_re, v1_im, i1_re, i1_im = read_table(folder / f"tian_{loop}_{end}_voltage.txt", columns)
            f2, v2_re, v2_im, i2_re, i2_im = read_table(folder / f"tian_{loop}_{end}_current.txt", columns)
            if len(f1) != len(f2) or np.any(f1 != f2):
                raise DataError(f"the two probe runs of loop {loop}_{end} have different frequencies")
            gain = measure.tian_loop_gain(v1_re + 1j * v1_im, i1_re + 1j * i1_im, v2_re + 1j * v2_im, i2_re + 1j * i2_im)
            loops[loop, end] = (f1, gain)
    return loops


def plot_loops(results, runs):
    (run,) = runs
    loops = read_loops(run.folder)
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    colours = dict(zip(LOOPS, plt.rcParams["axes.prop_cycle"].by_key()["color"]))
    rows = []
    for (loop, end), (frequency, gain) in loops.items():
        style = "-" if end == "max" else "--"
        label = f"{LOOPS[loop]}, {'maximum' if end == 'max' else 'minimum'} gain"
        # the two stages are alike, so the first is drawn wider to show under the second
        width = 2.0 if loop == "stage1" else 1.0
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), style, color=colours[loop], linewidth=width, label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), style, color=colours[loop], linewidth=width)
        margin = measure.phase_margin(frequency, gain)
        printed = results[run][f"pm_{loop}_{end}_deg"]
        if abs(margin - printed) > 0.01:
            raise DataError(f"{run.folder}: loop {loop}_{end} has {margin:.2f} deg from the files, {printed:.2f} printed")
        rows.append((run.corner, f"phase margin, {label}", f"{margin:.1f} deg"))
    magnitude.axhline(0, color="grey", linestyle=":")
    phase.axhline(MARGIN_LIMIT_DEG - 180, color="grey", linestyle=":")
    magnitude.set_ylabel("loop gain (dB)", fontsize=8)
    phase.set_ylabel("phase (deg)", fontsize=8)
    phase.set_xlabel("frequency (Hz)", fontsize=8)
    for axis in (magnitude, phase):
        axis.tick_params(labelsize=7)
        axis.grid(True, which="both", alpha=0.4)
    magnitude.legend(fontsize=5, ncol=2, loc="lower left")
    title(magnitude, f"CMFB and control loops (dotted: {MARGIN_LIMIT_DEG:g} deg margin)", [run.corner])
    save(figure, "cmfb_loop.png")
    return rows


def read_model_sweep(path):
    """vctl, gain from the transistors and gain from the model, from the model bench's sweep."""
    vctl, gain_db, model_db = read_table(path, ["vctl", "gain_db", "model_db"])
    expected = np.linspace(-SWEEP_LIMIT, SWEEP_LIMIT, SWEEP_POINTS)
    if len(vctl) != SWEEP_POINTS or np.max(np.abs(vctl - expected)) > 1e-6:
        raise DataError(f"{path}: vctl is not the {SWEEP_POINTS}-point sweep from -0.4 to +0.4 V")
    return vctl, gain_db, model_db


def plot_gain(results, runs):
    figure, axis = plt.subplots(figsize=SIZE)
    rows = []
    for run in runs:
        vctl, gain_db, model_db = read_model_sweep(run.folder / "model_sweep.txt")
        line, = axis.plot(vctl, gain_db, "o", markersize=2.5, label=run.corner)
        axis.plot(vctl, model_db, "--", color=line.get_color(), linewidth=1, zorder=3)
        rows.append((run.corner, "gain at 100 MHz, vctl = +0.4 V", f"{gain_db[-1]:.2f} dB"))
        rows.append((run.corner, "gain at 100 MHz, vctl = -0.4 V", f"{gain_db[0]:.2f} dB"))
        rows.append((run.corner, "model against transistors", f"{results[run]['error_db']:.2f} dB"))
    axis.set_xlabel("vctl (V)")
    axis.set_ylabel("gain at 100 MHz (dB)")
    axis.legend(fontsize=7, loc="upper left")
    axis.grid(True, alpha=0.4)
    title(axis, "gain against control (dots: transistors, dashed: model)", [run.corner for run in runs])
    save(figure, "gain_vs_control.png")
    return rows


def read_supply(folder, end):
    frequency, columns = read_complex(folder / f"supply_rejection_{end}.txt", ["gain_dm", "supply_dm", "supply_cm"])
    return frequency, columns


def plot_supply(results, runs):
    (run,) = runs
    figure, axis = plt.subplots(figsize=SIZE)
    rows = []
    for end, style in (("max", "-"), ("min", "--")):
        frequency, columns = read_supply(run.folder, end)
        common_db = 20 * np.log10(np.abs(columns["supply_cm"]))
        rejection = 20 * np.log10(np.abs(columns["gain_dm"])) - common_db
        printed = results[run][f"psr_cm_{end}_db"]
        at_100mhz = float(np.interp(np.log(TONE_HZ), np.log(frequency), rejection))
        if abs(at_100mhz - printed) > 0.05:
            raise DataError(f"supply_rejection_{end}.txt gives {at_100mhz:.2f} dB at 100 MHz, the bench printed {printed:.2f}")
        differential_db = 20 * np.log10(np.abs(columns["supply_dm"]))
        line, = axis.semilogx(frequency / 1e6, common_db, style, label=f"common mode, vctl = {GAIN_ENDS[end]}")
        axis.semilogx(frequency / 1e6, differential_db, style, color=line.get_color(), alpha=0.5,
                      label=f"differential, vctl = {GAIN_ENDS[end]}")
        for name, values in (("common mode", common_db), ("differential output", differential_db)):
            rows.append((run.corner, f"supply to {name}, 100 MHz, vctl = {GAIN_ENDS[end]}",
                         f"{float(np.interp(np.log(TONE_HZ), np.log(frequency), values)):.1f} dB"))
        rows.append((run.corner, f"signal gain over the common-mode ripple, 100 MHz, vctl = {GAIN_ENDS[end]}", f"{printed:.1f} dB"))
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("output over supply ripple (dB)")
    axis.legend(fontsize=7)
    axis.grid(True, which="both", alpha=0.4)
    title(axis, "supply ripple at the outputs", [run.corner])
    save(figure, "supply_rejection.png")
    return rows


PLOTTERS = {
    "frequency_response": (plot_response, [Run(CHARACTERISATION, "response", "tt", ("gain_max_db", "gain_mid_db", "gain_min_db"))]),
    "noise": (plot_noise, [Run(CHARACTERISATION, "noise_spectrum", corner, ("vn_in_nv",)) for corner in ("ss_hot", "tt")]),
    "compression": (plot_compression, [Run(CONFIG, "compression", corner, ("op1db_vppd",)) for corner in ("ss_cold", "ss_hot")]),
    "cmfb_loop": (plot_loops, [Run(CONFIG, "cmfb", "tt", ("pm_min_deg",))]),
    "gain_vs_control": (plot_gain, [Run(CONFIG, "model", corner, ("error_db",)) for corner in LOCKED_CORNERS]),
    "supply_rejection": (plot_supply, [Run(CHARACTERISATION, "supply_rejection", "tt", ("psr_cm_max_db", "psr_cm_min_db"))]),
}

# the longest runs go first, so that the pool ends with short ones
DURATION = ["compression", "model", "cmfb", "response", "supply_rejection", "noise_spectrum"]


def markdown(rows):
    lines = ["| Corner | Figure | Value | Source |", "|---|---|---|---|"]
    lines += [f"| {corner} | {figure} | {value} | extracted |" for corner, figure, value in rows]
    return "\n".join(lines)


def main(argv=None):
    names = sys.argv[1:] if argv is None else argv
    names = names or list(PLOTTERS)
    unknown = [name for name in names if name not in PLOTTERS]
    if unknown:
        print(f"characterise: no plot {', '.join(unknown)}; there are {', '.join(PLOTTERS)}", file=sys.stderr)
        return 2

    runs = [run for name in names for run in PLOTTERS[name][1]]
    runs.sort(key=lambda run: DURATION.index(run.bench))
    OUT.mkdir(parents=True, exist_ok=True)
    PLOTS.mkdir(parents=True, exist_ok=True)

    results = {}
    failures = []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {run: pool.submit(simulate, run) for run in runs}
        for run, future in futures.items():
            try:
                results[run] = future.result()
                print(f"characterise: {run} done", flush=True)
            except (RunError, OSError) as error:
                failures.append(f"{run}: {error}")

    rows = []
    for name in names:
        plotter, needed = PLOTTERS[name]
        if not all(run in results for run in needed):
            failures.append(f"{name}.png was not drawn, because a run that it needs failed")
            continue
        try:
            rows += plotter(results, needed)
            print(f"characterise: {PLOTS / name}.png written", flush=True)
        except (DataError, measure.MeasurementError, OSError) as error:
            failures.append(f"{name}.png from {', '.join(str(run) for run in needed)}: {error}")

    print()
    print(markdown(rows))
    for failure in failures:
        print(f"characterise: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
