import re
from pathlib import Path

import pytest

from capvega import crossings
from capvega.characterise import RunError

ROOT = Path(__file__).resolve().parent.parent


def test_makefile_runs_the_benches_that_the_record_reads():
    makefile = (ROOT / "Makefile").read_text()
    listed = re.search(r"^CROSSING_BENCHES := (.*)$", makefile, flags=re.M).group(1).split()
    assert sorted(listed) == crossings.BENCHES


def write_runs(folder, names, figures, skip=()):
    for corner in names:
        for bench in crossings.BENCHES:
            if (corner, bench) in skip:
                continue
            line = ", ".join(f"{name}={value}" for name, value in figures[bench].items())
            (folder / f"{corner}-{bench}.log").write_text(f"row something\n{bench} {corner}: {line}\n")


FIGURES = {
    "gain": {"gain_max_db": 14.2, "gain_min_db": -24.0, "fit_error_db": 0.41, "monotonic": 1},
    "band": {"f1db_mhz": 280.4},
    "response": {"rise_max_db": 0.0, "rise_mid_db": 0.9, "rise_min_db": 1.8},
    "cmfb": {"pm_min_deg": 61.0},
    "noise": {"vn_in_nv": 7.5},
    "compression": {"gain_ss_db": 14.0, "op1db_vppd": 0.61},
    "function": {"span_db": 40.0, "span_step_db": 40.0, "settle_05db_ns": 120.0},
    "recovery": {"recovery_ns": 100.0},
}


def test_record_marks_a_missed_row(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    names = [corner["name"] for corner in crossings.corners()]
    write_runs(tmp_path, names, FIGURES)
    (tmp_path / "commit.txt").write_text("abc1234 2026-12-24\n")
    output = tmp_path / "crossings.rst"
    assert crossings.main([str(tmp_path), str(output)]) == 0
    text = output.read_text()
    assert "commit abc1234" in text and "2026-12-24" in text
    assert text.count("**280**") == len(names)
    assert "band.f1db_mhz at " + ", ".join(names) + " miss a row" in text and "signoff/pending" in text
    assert "**0.61**" not in text and "0.61" in text


def test_record_stops_on_a_missing_run(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    names = [corner["name"] for corner in crossings.corners()]
    write_runs(tmp_path, names, FIGURES, skip={(names[-1], "recovery")})
    (tmp_path / "commit.txt").write_text("abc1234 2026-12-24\n")
    assert crossings.main([str(tmp_path), str(tmp_path / "out.rst")]) == 1
    assert not (tmp_path / "out.rst").exists()


def test_record_stops_on_a_failed_run(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    names = [corner["name"] for corner in crossings.corners()]
    write_runs(tmp_path, names, FIGURES)
    (tmp_path / f"{names[0]}-band.log").write_text(f"band {names[0]}: ngspice exited with 1\n")
    (tmp_path / "commit.txt").write_text("abc1234 2026-12-24\n")
    with pytest.raises(RunError):
        crossings.record(tmp_path, "abc1234", "2026-12-24")


def test_record_tells_a_miss_without_a_crossing_row_apart(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    names = [corner["name"] for corner in crossings.corners()]
    figures = dict(FIGURES, band={"f1db_mhz": 330.0}, recovery={"recovery_ns": 310.0})
    write_runs(tmp_path, names, figures)
    text = crossings.record(tmp_path, "abc1234", "2026-12-24")
    assert "**310**" in text
    assert "recovery.recovery_ns at " + names[0] in text
    assert "have no row at the crossings" in text
    assert "signoff/pending" not in text.split("list-table")[-1]
