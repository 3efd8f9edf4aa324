import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def post(bench, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, "-m", "capvega.post", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def passes(bench, folder):
    code, figures, stderr = post(bench, folder)
    assert code == 0, stderr
    return figures


def fails(bench, folder):
    code, figures, stderr = post(bench, folder)
    assert code != 0
    assert figures == {}
    assert stderr.startswith(f"post {bench}: ")
    return stderr


def test_gain_figures():
    figures = passes("gain", CASES / "gain")
    leverage = 1 / 33 + 0.1**2 / np.sum(np.linspace(-0.32, 0.32, 33) ** 2)
    assert figures["gain_max_db"] == pytest.approx(12, abs=1e-6)
    assert figures["gain_min_db"] == pytest.approx(-20, abs=1e-6)
    assert figures["range_db"] == pytest.approx(32, abs=1e-6)
    assert figures["monotonic"] == 1
    assert figures["fit_error_db"] == pytest.approx(0.5 * (1 - leverage), rel=1e-4)


def test_gain_with_dip_is_not_monotonic():
    assert passes("gain", CASES / "gain_dip")["monotonic"] == 0


def test_band_figure():
    expected = 1e3 * np.sqrt((1 + 0.03**2) * 10**0.1 - 1)
    assert passes("band", CASES / "band")["f1db_mhz"] == pytest.approx(expected, rel=1e-3)


def second_order_rise():
    """Rise of 1 / (1 - u^2 + j u / 2) from u = 0.1 to its peak, and the peak's u."""
    quality, u = 2.0, 0.1
    peak = 20 * np.log10(quality / np.sqrt(1 - 1 / (4 * quality**2)))
    at_100mhz = -10 * np.log10((1 - u**2) ** 2 + (u / quality) ** 2)
    return peak - at_100mhz, np.sqrt(1 - 1 / (2 * quality**2))


@pytest.mark.parametrize("case, largest_at", [("response", 2000), ("response_reversed", 300)])
def test_response_figures(case, largest_at):
    figures = passes("response", CASES / case)
    assert list(figures) == ["rise_max_db", "rise_max_mhz", "rise_mid_db", "rise_mid_mhz", "rise_min_db", "rise_min_mhz"]
    # falls from 100 MHz
    assert figures["rise_max_db"] == 0
    assert figures["rise_max_mhz"] == pytest.approx(100, rel=1e-6)
    # second order at 1 GHz with a quality of 2, 3 dB down: 6.22 dB at 935 MHz
    rise, top = second_order_rise()
    assert figures["rise_mid_db"] == pytest.approx(rise, abs=0.005)
    assert figures["rise_mid_mhz"] == pytest.approx(1000 * top, rel=0.005)
    # bumps of 3 and 5 dB at 300 MHz and 2 GHz, in either order
    assert figures["rise_min_db"] == pytest.approx(5, abs=0.005)
    assert figures["rise_min_mhz"] == pytest.approx(largest_at, rel=0.002)


@pytest.mark.parametrize("case, message", [
    ("response_garbled", "response_min.txt, line 201: not a number"),
    ("response_cut", "response_min.txt, line 301: 1 fields"),
    ("response_short", "response_min.txt: the sweep (1e+06 to 1.98276e+09 Hz) does not cover 1e+08 to 3e+09 Hz"),
    ("response_late", "response_min.txt: the sweep (1.50729e+08 to 3e+09 Hz) does not cover"),
    ("response_gap", "response_min.txt: a step of the sweep is wider"),
])
def test_garbled_response_fails(case, message):
    assert message in fails("response", CASES / case)


@pytest.mark.parametrize("setting", ["max", "mid", "min"])
def test_response_with_missing_setting_fails(setting, tmp_path):
    shutil.copytree(CASES / "response", tmp_path, dirs_exist_ok=True)
    (tmp_path / f"response_{setting}.txt").unlink()
    assert f"response_{setting}.txt is missing" in fails("response", tmp_path)


def test_response_with_empty_file_fails(tmp_path):
    shutil.copytree(CASES / "response", tmp_path, dirs_exist_ok=True)
    (tmp_path / "response_mid.txt").write_text("")
    assert "response_mid.txt is empty" in fails("response", tmp_path)


def tanh_fundamental(amplitude):
    value, _ = quad(lambda angle: 0.25 * np.tanh(24 * amplitude * np.sin(angle)) * np.sin(angle), 0, np.pi)
    return 2 * value / np.pi


def test_compression_figures():
    figures = passes("compression", CASES / "compression")
    level = brentq(lambda a: 20 * np.log10(tanh_fundamental(a) / (6 * a)) + 1, 1e-3, 0.3)
    assert figures["op1db_vppd"] == pytest.approx(2 * tanh_fundamental(level), rel=3e-3)
    assert figures["gain_ss_db"] == pytest.approx(20 * np.log10(6), abs=0.01)


def clipped_fundamental(amplitude):
    value, _ = quad(lambda angle: 0.006 * np.tanh(0.05 * amplitude * np.sin(angle) / 0.006) * np.sin(angle), 0, np.pi)
    return 2 * value / np.pi


def test_compression_min_figures():
    figures = passes("compression_min", CASES / "compression_min")
    level = brentq(lambda a: 20 * np.log10(clipped_fundamental(a) / (0.05 * a)) + 1, 1e-3, 0.4)
    assert figures["ip1db_vppd"] == pytest.approx(2 * level, rel=3e-3)
    assert figures["op1db_vppd"] == pytest.approx(2 * clipped_fundamental(level), rel=3e-3)
    assert figures["gain_ss_db"] == pytest.approx(20 * np.log10(0.05), abs=0.01)
    assert figures["ip1db_vppd"] / figures["op1db_vppd"] == pytest.approx(10 ** ((1 - figures["gain_ss_db"]) / 20), rel=2e-5)


def test_function_figures():
    figures = passes("function", CASES / "function")
    assert figures["span_db"] == pytest.approx(20 * np.log10(25 / 0.5), abs=1e-3)
    assert figures["span_step_db"] == pytest.approx(20 * np.log10(20 / 0.5), abs=1e-3)
    settled = 40 * np.log((25 - 0.5) / 25 / (1 - 10 ** (-0.5 / 20)))
    assert figures["settle_05db_ns"] == pytest.approx(settled, abs=1)


def test_function_without_step_response_fails(tmp_path):
    shutil.copytree(CASES / "function", tmp_path, dirs_exist_ok=True)
    (tmp_path / "function_settle.txt").unlink()
    assert "function_settle.txt is missing" in fails("function", tmp_path)


def garble(path, index):
    """Spoils one number of a data file, as a cut or mistyped line would."""
    lines = path.read_text().splitlines()
    lines[index] = lines[index].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def test_function_with_garbled_step_response_fails(tmp_path):
    shutil.copytree(CASES / "function", tmp_path, dirs_exist_ok=True)
    garble(tmp_path / "function_settle.txt", 500)
    assert "line 501: not a number" in fails("function", tmp_path)


def two_pole_margin():
    def loop(f):
        return 1000 / ((1 + 1j * f / 1e5) * (1 + 1j * f / 50e6))

    crossing = brentq(lambda f: abs(loop(f)) - 1, 1e3, 1e10)
    return 180 + np.degrees(np.angle(loop(crossing)))


@pytest.mark.parametrize("case, worst", [("cmfb", "stage1_max"), ("cmfb_reversed", "stage2_min")])
def test_cmfb_smallest_margin_in_either_order(case, worst):
    figures = passes("cmfb", CASES / case)
    other = {"stage1_max": "stage2_min", "stage2_min": "stage1_max"}[worst]
    assert figures["pm_min_deg"] == pytest.approx(two_pole_margin(), abs=0.1)
    assert figures[f"pm_{worst}_deg"] == pytest.approx(two_pole_margin(), abs=0.1)
    assert figures[f"pm_{other}_deg"] == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(40**2 - 1))), abs=0.1)


def test_cmfb_loop_gain_and_unity_gain_frequency():
    figures = passes("cmfb", CASES / "cmfb")
    two_pole_crossing = brentq(lambda f: abs(1000 / ((1 + 1j * f / 1e5) * (1 + 1j * f / 50e6))) - 1, 1e3, 1e10)
    assert figures["loop_gain_stage1_max_db"] == pytest.approx(60, abs=0.01)
    assert figures["loop_gain_stage2_min_db"] == pytest.approx(20 * np.log10(40), abs=0.01)
    assert figures["ugf_stage1_max_mhz"] == pytest.approx(two_pole_crossing / 1e6, rel=0.01)
    assert figures["ugf_stage2_min_mhz"] == pytest.approx(2 * np.sqrt(40**2 - 1), rel=0.01)


@pytest.mark.parametrize("case, message", [
    ("gain_garbled", "line 13: not a number"),
    ("gain_cut", "line 21: 1 fields"),
    ("gain_unset", "not finite"),
    ("gain_short", "41-point sweep"),
    ("gain_header", "header"),
    ("gain_empty", "is empty"),
])
def test_garbled_gain_sweep_fails(case, message):
    assert message in fails("gain", CASES / case)


@pytest.mark.parametrize("bench", ["gain", "band", "compression", "compression_min", "function", "cmfb", "response"])
def test_missing_files_fail(bench, tmp_path):
    message = fails(bench, tmp_path)
    assert "missing" in message or "no tian_" in message


def test_missing_compression_step_fails(tmp_path):
    shutil.copytree(CASES / "compression", tmp_path, dirs_exist_ok=True)
    (tmp_path / "compression_13.txt").unlink()
    assert "compression_13.txt" in fails("compression", tmp_path)


def test_missing_probe_run_fails(tmp_path):
    shutil.copytree(CASES / "cmfb", tmp_path, dirs_exist_ok=True)
    (tmp_path / "tian_stage2_min_current.txt").unlink()
    assert "tian_stage2_min_current.txt is missing" in fails("cmfb", tmp_path)


def compression_steps(folder, count, source=CASES / "compression"):
    for step in range(count):
        shutil.copy(source / f"compression_{step:02d}.txt", folder)
    return folder


def test_compression_sweep_may_end_one_step_past_the_first_compressed_step(tmp_path):
    # in the case, step 15 is the first 1 dB under step 0 (by 0.36 dB, and step 14 is 0.11 dB above)
    whole = passes("compression", CASES / "compression")
    for count in (17, 18):
        folder = tmp_path / f"steps_{count}"
        folder.mkdir()
        assert passes("compression", compression_steps(folder, count)) == whole


def test_compression_steps_are_read_in_step_order_whatever_order_they_were_written(tmp_path):
    whole = passes("compression", CASES / "compression")
    for step in reversed(range(17)):
        shutil.copy(CASES / "compression" / f"compression_{step:02d}.txt", tmp_path)
    assert passes("compression", tmp_path) == whole


def test_compression_sweep_ended_at_the_first_compressed_step_fails(tmp_path):
    assert "steps end at compression_15.txt" in fails("compression", compression_steps(tmp_path, 16))


def test_compression_sweep_ended_before_compression_fails(tmp_path):
    assert "steps end at compression_03.txt" in fails("compression", compression_steps(tmp_path, 4))


def test_ended_compression_sweep_with_a_gap_fails(tmp_path):
    compression_steps(tmp_path, 17)
    (tmp_path / "compression_05.txt").unlink()
    message = fails("compression", tmp_path)
    assert "compression_00.txt to compression_16.txt" in message
    assert "missing: compression_05.txt" in message


def test_compression_step_past_the_sweep_fails(tmp_path):
    compression_steps(tmp_path, 25)
    shutil.copy(tmp_path / "compression_24.txt", tmp_path / "compression_25.txt")
    assert "compression_25.txt" in fails("compression", tmp_path)


def test_ended_compression_sweep_with_garbled_last_step_fails(tmp_path):
    compression_steps(tmp_path, 17)
    path = tmp_path / "compression_16.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert "compression_16.txt, line 41: not a number" in fails("compression", tmp_path)


def test_undefined_compression_fails(tmp_path):
    time = np.linspace(0, 40e-9, 101)
    for step in range(25):
        vin = 1e-3 * (step + 1) * np.sin(2 * np.pi * 100e6 * time)
        rows = "\n".join(f"{t:.10e} {a:.10e} {5 * a:.10e}" for t, a in zip(time, vin))
        (tmp_path / f"compression_{step:02d}.txt").write_text("time vin vout\n" + rows + "\n")
    assert "never falls 1 dB" in fails("compression", tmp_path)


def test_unset_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "capvega.post", "gain"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


def test_unknown_bench_fails():
    code, figures, _ = post("noise", CASES / "gain")
    assert code != 0
    assert figures == {}


def test_noise_refers_each_instance_to_the_input():
    # sources of 30 and 40 nV at the output sum to 50 nV, and the gain is 20
    figures = passes("noise", CASES / "noise")
    assert list(figures) == ["noise_xdut_xs1_xrlp_nv", "noise_xdut_xs1_xm1_nv", "noise_xdut_xcp1_xcp_nv"]
    assert figures["noise_xdut_xs1_xrlp_nv"] == pytest.approx(2.0, rel=1e-6)
    assert figures["noise_xdut_xs1_xm1_nv"] == pytest.approx(1.5, rel=1e-6)


def test_noise_fails_when_sources_miss_the_total():
    assert "not the output total" in fails("noise", CASES / "noise_incomplete")


def test_noise_fails_on_garbled_or_missing_file(tmp_path):
    assert "not a number" in fails("noise", CASES / "noise_garbled")
    assert "missing" in fails("noise", tmp_path)


def test_recovery_figures():
    figures = passes("recovery", CASES / "recovery")
    assert figures["settled_max_pct"] == pytest.approx(5, abs=0.1)
    assert figures["settled_min_pct"] == pytest.approx(20, abs=0.1)
    for delay, expected in zip((20, 50, 100, 200, 300), (150, 60, 22, 21, 20)):
        assert figures[f"down_{delay}ns_pct"] == pytest.approx(expected, rel=0.02)
    assert figures["recovery_down_ns"] == 100
    assert figures["recovery_up_ns"] == 50
    assert figures["recovery_ns"] == 100


def test_recovery_still_outside_at_the_last_step_prints_the_run_end(tmp_path):
    shutil.copytree(CASES / "recovery", tmp_path, dirs_exist_ok=True)
    shutil.copy(CASES / "recovery_late" / "recovery_down.txt", tmp_path)
    code, figures, stderr = post("recovery", tmp_path)
    assert code == 0, stderr
    assert figures["recovery_down_ns"] == 310
    assert figures["recovery_ns"] == 310
    assert "still outside" in stderr


def test_recovery_with_a_short_run_fails(tmp_path):
    shutil.copytree(CASES / "recovery", tmp_path, dirs_exist_ok=True)
    path = tmp_path / "recovery_up.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:3400]) + "\n")
    assert "recovery_up.txt" in fails("recovery", tmp_path)


def test_recovery_without_the_up_run_fails(tmp_path):
    shutil.copytree(CASES / "recovery", tmp_path, dirs_exist_ok=True)
    (tmp_path / "recovery_up.txt").unlink()
    assert "recovery_up.txt is missing" in fails("recovery", tmp_path)


def test_compression_min_sweep_may_end_one_step_past_the_first_compressed_step(tmp_path):
    # in the case, step 7 is the first 1 dB under step 0
    whole = passes("compression_min", CASES / "compression_min")
    assert passes("compression_min", compression_steps(tmp_path, 9, CASES / "compression_min")) == whole


def test_compression_min_sweep_ended_at_the_first_compressed_step_fails(tmp_path):
    assert "steps end at compression_07.txt" in fails("compression_min", compression_steps(tmp_path, 8, CASES / "compression_min"))


def test_compression_min_step_past_its_sweep_fails(tmp_path):
    compression_steps(tmp_path, 15, CASES / "compression_min")
    shutil.copy(tmp_path / "compression_14.txt", tmp_path / "compression_15.txt")
    assert "compression_15.txt" in fails("compression_min", tmp_path)


def test_compression_min_with_garbled_step_fails(tmp_path):
    shutil.copytree(CASES / "compression_min", tmp_path, dirs_exist_ok=True)
    garble(tmp_path / "compression_06.txt", 40)
    assert "compression_06.txt, line 41: not a number" in fails("compression_min", tmp_path)
