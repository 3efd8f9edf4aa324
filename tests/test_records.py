import numpy as np
import pytest

from capvega import model, records
from capvega.model_bench import POINT_NAMES, SWEEP_POINTS, predict, write_columns
from capvega.post import DataError

VCTL = np.linspace(-0.4, 0.4, SWEEP_POINTS)


def points():
    """Stage parameters that move smoothly with the control, in the units the bench writes."""
    x = VCTL / 2
    return {
        "gm_in": 2.4e-3 * (1 + 2.5 * x), "split": 0.93 - 0.1 * x, "fold_pole": 2e9 - 1e9 * x,
        "resistance": 380 * (1 + 2.5 * x), "zero_time": 1 / (2 * np.pi * 0.9e9) + 0 * x, "pole": 1.6e9 - 2e9 * x, "q": 0.8 - x,
        "divider_in": 0.97 + 0 * x, "corner_in": 1.6e6 + 0 * x, "divider_next": 0.97 + 0 * x,
        "corner_next": 1.6e6 + 0 * x, "gm_load": 2.4e-3 * (1 - 2.5 * x), "gm_fold": 1e-3 + 0 * x,
        "gm_bleed": 1e-4 + 0 * x,
    }


def write_run(tmp_path, corner="tt"):
    folder = tmp_path / f"model-{corner}" / "spec" / "model" / corner
    folder.mkdir(parents=True)
    write_columns(folder / "model_points.txt", {"vctl": VCTL, **{name: points()[name] for name in POINT_NAMES}})
    return folder


def test_fine_law_passes_through_the_sweep_points(tmp_path):
    vctl, read = records.read_points(write_run(tmp_path))
    gain = records.fine_law(vctl, read, VCTL)
    direct = [model.db(predict({name: values[k] for name, values in read.items()})[3]) for k in range(SWEEP_POINTS)]
    assert np.allclose(gain, direct, atol=1e-9)


def test_fine_law_rises_on_a_rising_law(tmp_path):
    vctl, read = records.read_points(write_run(tmp_path))
    fine = np.linspace(-0.4, 0.4, 801)
    assert np.all(np.diff(records.fine_law(vctl, read, fine)) > 0)


def test_missing_run_and_short_table_fail(tmp_path):
    with pytest.raises(DataError):
        records.run_folder(tmp_path, "tt")
    folder = write_run(tmp_path)
    lines = (folder / "model_points.txt").read_text().splitlines()
    (folder / "model_points.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(DataError):
        records.read_points(folder)


def test_noise_spectrum_must_cover_the_band(tmp_path):
    folder = write_run(tmp_path)
    for corner in records.CORNERS[1:]:
        write_run(tmp_path, corner)
    for corner in records.CORNERS:
        path = tmp_path / f"model-{corner}" / "spec" / "model" / corner / "stage_noise.txt"
        frequency = np.logspace(np.log10(50e6), 9, 20)
        write_columns(path, {"frequency": frequency, "inoise_spectrum": np.full(20, 5e-9)})
    with pytest.raises(DataError, match="30 MHz"):
        records.noise_record(tmp_path)
    assert folder.is_dir()


def test_a_record_needs_the_commit_of_its_runs(tmp_path):
    write_run(tmp_path)
    assert records.main(["gain_law", str(tmp_path), str(tmp_path / "page.md")]) == 1
    assert not (tmp_path / "page.md").exists()
    assert records.main(["no_such_record", str(tmp_path), str(tmp_path / "page.md")]) == 2
