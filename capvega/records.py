"""Records too long for CI, computed with the model from the block runs of the model bench.

Run as `python -m capvega.records RECORD RUNS OUTPUT`, where RECORD is gain_law, noise or offset and
RUNS holds one `signoff sim ... model` folder a corner (RUNS/model-CORNER). It writes OUTPUT, a
markdown page of that record.
"""

import sys
from datetime import date
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from capvega import measure, model
from capvega.model_bench import FREQUENCY, POINT_NAMES, SWEEP_POINTS, predict
from capvega.post import DataError, read_table

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
FINE_POINTS = 801
NOISE_BAND = (30e6, 1e9)
OFFSET_DRAWS = 100_000
OFFSET_SEED = 20261223
PARAMETERS = POINT_NAMES[:11]


def run_folder(runs, corner):
    folder = runs / f"model-{corner}" / "spec" / "model" / corner
    if not folder.is_dir():
        raise DataError(f"no model run at {corner} in {runs}")
    return folder


def read_points(folder):
    """The stage parameters at each of the sweep's control points, as the model bench wrote them."""
    columns = read_table(folder / "model_points.txt", ["vctl"] + POINT_NAMES)
    vctl = columns[0]
    if len(vctl) != SWEEP_POINTS:
        raise DataError(f"model_points.txt holds {len(vctl)} points, not {SWEEP_POINTS}")
    return vctl, dict(zip(PARAMETERS, columns[1:1 + len(PARAMETERS)]))


def fine_law(vctl, points, fine):
    """Model gain (dB) at 100 MHz on a fine control grid, each stage parameter interpolated by a cubic spline."""
    splines = {name: CubicSpline(vctl, values) for name, values in points.items()}
    gain = []
    for value in fine:
        point = {name: float(spline(value)) for name, spline in splines.items()}
        gain.append(model.db(predict(point, FREQUENCY)[3]))
    return np.array(gain)


def law_record(runs):
    rows = []
    fine = np.linspace(-0.4, 0.4, FINE_POINTS)
    for corner in CORNERS:
        vctl, points = read_points(run_folder(runs, corner))
        gain = fine_law(vctl, points, fine)
        steps = np.diff(gain) / np.diff(fine)
        rows.append([corner, f"{gain[-1]:.2f}", f"{gain[0]:.2f}", f"{gain[-1] - gain[0]:.2f}",
                     f"{measure.fit_error_db(fine, gain):.2f}", f"{steps.min():.1f}", f"{steps.max():.1f}",
                     "yes" if measure.is_monotonic(gain) else "no"])
    header = ["Corner", "Gain at +0.4 V (dB)", "Gain at -0.4 V (dB)", "Range (dB)", "Fit error, central 26 dB (dB)",
              "Smallest slope (dB/V)", "Largest slope (dB/V)", "Monotonic"]
    return header, rows


def noise_record(runs):
    rows = []
    spots = [30e6, 100e6, 300e6, 1e9]
    for corner in CORNERS:
        folder = run_folder(runs, corner)
        vctl, points = read_points(folder)
        top = {name: values[-1] for name, values in points.items()}
        frequency, stage_noise = read_table(folder / "stage_noise.txt", ["frequency", "inoise_spectrum"])
        if frequency[0] > NOISE_BAND[0] or frequency[-1] < NOISE_BAND[1]:
            raise DataError(f"stage_noise.txt at {corner} does not cover 30 MHz to 1 GHz")
        stage, _, coupling_next, _ = predict(top, frequency)
        density = model.input_noise(stage_noise, stage, coupling_next)
        values = np.interp(np.log(spots), np.log(frequency), density) * 1e9
        band = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
        largest = max(density[band].max() * 1e9, values.max())
        rows.append([corner] + [f"{value:.2f}" for value in values] + [f"{largest:.2f}"])
    header = ["Corner", "30 MHz", "100 MHz", "300 MHz", "1 GHz", "Largest, 30 MHz to 1 GHz"]
    return header, rows


def offset_record(runs):
    rows = []
    generator = np.random.default_rng(OFFSET_SEED)
    for corner in CORNERS:
        folder = run_folder(runs, corner)
        _, points = read_points(folder)
        gm, sigma, at_output = read_table(folder / "offset_terms.txt", ["gm", "sigma", "at_output"])
        gm_input, split, resistance = points["gm_in"][-1], points["split"][-1], points["resistance"][-1]
        reference = np.where(at_output > 0.5, gm_input * split, gm_input)
        draws = generator.standard_normal((OFFSET_DRAWS, len(gm))) * sigma
        offset = draws @ (gm / reference) * model.transconductance(gm_input, split) * resistance * 1e3
        analytic = model.output_offset_sigma(model.stage_offset_sigma(gm_input, split, zip(gm, sigma, at_output > 0.5)),
                                             model.transconductance(gm_input, split) * resistance) * 1e3
        rows.append([corner, f"{analytic:.2f}", f"{offset.std():.2f}", f"{np.percentile(np.abs(offset), 99.73):.2f}",
                     f"{np.abs(offset).max():.2f}"])
    header = ["Corner", "Sigma, model (mV)", f"Sigma of {OFFSET_DRAWS} draws (mV)", "99.73% of draws within (mV)",
              "Largest draw (mV)"]
    return header, rows


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def commit(runs):
    """The commit that the runs were made at, as the Makefile wrote it beside them."""
    path = runs / "commit.txt"
    if not path.is_file() or not path.read_text().strip():
        raise DataError(f"{path} is missing or empty; the runs must come from make")
    return path.read_text().strip()


RECORDS = {
    "gain_law": ("Gain law on a fine control grid", law_record,
                 f"The model's gain at 100 MHz at {FINE_POINTS} control points from -0.4 to +0.4 V. Each stage parameter "
                 "(gm_in, the fold split, the fold pole, the output resistance, zero and poles, and both couplings) is taken "
                 f"from the block runs at the {SWEEP_POINTS} sweep points and interpolated by a cubic spline between them."),
    "noise": ("Input noise spectrum at maximum gain", noise_record,
              "Input-referred noise density (nV/rtHz) of the whole VGA at vctl = +0.4 V, from the .noise spectrum of one "
              "stage block and the model's gain of the first stage into the second."),
    "offset": ("Output offset at maximum gain", offset_record,
               "Threshold mismatch only (AVT of 3.9 mV um for NMOS and 2.2 mV um for PMOS pairs), each matched pair of the "
               "last stage referred to its input and multiplied by its DC gain; the first stage is AC-coupled. "
               f"{OFFSET_DRAWS} draws with seed {OFFSET_SEED}."),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] not in RECORDS:
        print(f"usage: python -m capvega.records {{{','.join(RECORDS)}}} RUNS OUTPUT", file=sys.stderr)
        return 2
    name, runs, output = argv[0], Path(argv[1]), Path(argv[2])
    heading, record, about = RECORDS[name]
    try:
        made_at = commit(runs)
        header, rows = record(runs)
    except (DataError, model.ModelError, measure.MeasurementError, OSError) as error:
        print(f"records: {name}: {error}", file=sys.stderr)
        return 1

    page = f"""# {heading}

This page is written by `make record-{name.replace("_", "-")}` (capvega/records.py) and is not edited by hand. It was made on {date.today().isoformat()} from the model bench's block runs on the extracted core at commit {made_at} (`signoff sim signoff/vga.toml model` at each locked corner, in {runs}). Every figure here comes from the model, not from a transistor simulation of the whole VGA.

{about}

{table(header, rows)}
"""
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(page)
    print(page)
    return 0


if __name__ == "__main__":
    sys.exit(main())
