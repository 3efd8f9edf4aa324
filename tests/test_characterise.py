import os
import stat
import sys

import numpy as np
import pytest

from capvega import characterise
from capvega.post import DataError


def write_sweep(path, rows=41, header="vctl gain_db model_db"):
    vctl = np.linspace(-0.4, 0.4, rows)
    gain_db = 40 * vctl - 4
    model_db = gain_db + 0.1 * np.sin(10 * vctl)
    lines = [f" {' '.join(f'{name:<16}' for name in header.split())}"]
    lines += [f" {x: .10e} {g: .10e} {m: .10e}" for x, g, m in zip(vctl, gain_db, model_db)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# stands in for signoff: writes the model bench's sweep and prints its figure line
FAKE_SIGNOFF = """#!{python}
import sys
from pathlib import Path
arguments = sys.argv[1:]
bench, corner, out = arguments[2], arguments[arguments.index("--corner") + 1], arguments[arguments.index("--out") + 1]
if {missing}:
    print("SIGNOFF ERROR: there is no bench " + bench + "; there are: gain, band")
    sys.exit(2)
folder = Path(out) / "spec" / bench / corner
folder.mkdir(parents=True)
rows = [" vctl             gain_db          model_db"]
for step in range(41):
    vctl = -0.4 + 0.02 * step
    rows.append(f" {{vctl: .10e}} {{40 * vctl - 4: .10e}} {{40 * vctl - 3.9: .10e}}")
(folder / "model_sweep.txt").write_text("\\n".join(rows) + "\\n")
print(bench + " " + corner + ": error_db=0.21")
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "OUT", tmp_path / "build")
    monkeypatch.setattr(characterise, "PLOTS", tmp_path / "plots")

    def install(missing):
        folder = tmp_path / "bin"
        folder.mkdir()
        script = folder / "signoff"
        script.write_text(FAKE_SIGNOFF.format(python=sys.executable, missing=missing))
        script.chmod(script.stat().st_mode | stat.S_IXUSR)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    return tmp_path, install


def test_model_sweep_is_read(tmp_path):
    path = tmp_path / "model_sweep.txt"
    write_sweep(path)
    vctl, gain_db, model_db = characterise.read_model_sweep(path)
    assert len(vctl) == 41
    assert vctl[0] == pytest.approx(-0.4) and vctl[-1] == pytest.approx(0.4)
    assert gain_db[-1] == pytest.approx(12)
    assert np.max(np.abs(model_db - gain_db)) < 0.11


def test_model_sweep_with_other_header_fails(tmp_path):
    path = tmp_path / "model_sweep.txt"
    write_sweep(path, header="vctl gain_db model")
    with pytest.raises(DataError, match="header"):
        characterise.read_model_sweep(path)


def test_model_sweep_with_missing_rows_fails(tmp_path):
    path = tmp_path / "model_sweep.txt"
    write_sweep(path, rows=40)
    with pytest.raises(DataError, match="41-point sweep"):
        characterise.read_model_sweep(path)


def test_figure_line_is_parsed():
    output = "model tt: error_db=0.21, gain_max_db=16.4\nNot a sign-off.\n"
    assert characterise.parse_figures(output, "model", "tt") == {"error_db": 0.21, "gain_max_db": 16.4}
    assert characterise.parse_figures(output, "model", "ss_hot") is None


def test_failure_line_raises():
    output = "noise_spectrum tt: ngspice: Error: no such vector inoise_spectrum; see run.log\n"
    with pytest.raises(characterise.RunError, match="no such vector"):
        characterise.parse_figures(output, "noise_spectrum", "tt")


def test_markdown_table():
    table = characterise.markdown([("tt", "gain", "16.43 dB")])
    assert table.splitlines() == ["| Corner | Figure | Value | Source |", "|---|---|---|---|",
                                  "| tt | gain | 16.43 dB | extracted |"]


def test_gain_plot_from_model_runs(project, capsys):
    root, install = project
    install(missing=False)
    assert characterise.main(["gain_vs_control"]) == 0
    assert (root / "plots" / "gain_vs_control.png").stat().st_size > 0
    output = capsys.readouterr().out
    for corner in characterise.LOCKED_CORNERS:
        assert f"| {corner} | model against transistors | 0.21 dB | extracted |" in output


def test_missing_model_bench_fails(project, capsys):
    root, install = project
    install(missing=True)
    assert characterise.main(["gain_vs_control"]) == 1
    errors = capsys.readouterr().err
    assert "model at tt: signoff/vga.toml has no bench named model" in errors
    assert not (root / "plots" / "gain_vs_control.png").exists()


def test_unknown_plot_is_refused(capsys):
    assert characterise.main(["bode"]) == 2
    assert "no plot bode" in capsys.readouterr().err
