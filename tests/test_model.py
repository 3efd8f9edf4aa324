from pathlib import Path

import numpy as np
import pytest

from capvega import model, model_bench
from capvega.model import ModelError
from capvega.netlist import NetlistError, spice_number, stage_roles
from capvega.post import DataError

VCTL = np.linspace(-0.4, 0.4, 41)
X = VCTL / 2
FREQUENCY = np.logspace(7, np.log10(3e9), 26)


# gain law

def test_law_with_k_zero_is_the_ratio_of_overdrives():
    a = 3.0
    assert np.allclose(model.gain_law(X, 0.0, a), (1 + a * X) / (1 - a * X), rtol=1e-12)


def test_law_centres_on_a0_and_is_symmetric_in_db():
    a0 = 0.8
    gain = model.gain_law(X, 0.1, 3.0, a0)
    assert gain[20] == pytest.approx(a0)
    assert np.allclose(gain * gain[::-1], a0 ** 2)


def test_law_at_the_plan_value():
    # k = 0.1 and a x = 0.6 give +8.1 dB a stage about a centre of 0 dB
    assert model.db(model.gain_law(0.6 / 3.0, 0.1, 3.0)) == pytest.approx(10 * np.log10(2.66 / 0.26), abs=0.05)


def test_fit_control_recovers_k_and_a():
    k, a = 0.12, 3.1
    current_a = 5e-6 * ((1 + a * X) ** 2 + k)
    current_b = 5e-6 * ((1 - a * X) ** 2 + k)
    fit_k, fit_a, residual = model.fit_control(VCTL, current_a, current_b)
    assert fit_k == pytest.approx(k, rel=1e-4)
    assert fit_a == pytest.approx(a, rel=1e-4)
    assert residual < 1e-6


def test_fit_control_rejects_swapped_branches():
    current_a = (1 + 3 * X) ** 2 + 0.1
    current_b = (1 - 3 * X) ** 2 + 0.1
    with pytest.raises(ModelError):
        model.fit_control(VCTL, current_b, current_a)


def test_fit_control_rejects_garbled_currents():
    current = np.ones_like(VCTL)
    with pytest.raises(ModelError):
        model.fit_control(VCTL, current[:-1], current)
    with pytest.raises(ModelError):
        model.fit_control(VCTL, np.where(VCTL > 0, np.nan, 1.0), current)
    with pytest.raises(ModelError):
        model.fit_control(VCTL, -current, current)


def test_effective_k_inverts_the_ratio():
    k, a, x = 0.15, 3.0, 0.2
    ratio = model.control_ratio(x, k, a)
    assert model.effective_k(float(ratio), a, x) == pytest.approx(k)
    with pytest.raises(ModelError):
        model.effective_k(0.5, a, x)


# stage

def test_fold_split_of_an_ideal_cascode_is_its_share_of_the_fold_node():
    split = model.fold_split(4e-3, 1e-3, 0.0, 0.2e-3, 0.05e-3, 500.0)
    assert split == pytest.approx(5e-3 / 5.25e-3)


def test_fold_split_falls_with_the_load_through_the_cascode_gds():
    light = model.fold_split(4e-3, 0.5e-3, 0.3e-3, 0.2e-3, 0.1e-3, 200.0)
    heavy = model.fold_split(4e-3, 0.5e-3, 0.3e-3, 0.2e-3, 0.1e-3, 2000.0)
    assert heavy < light
    assert light == pytest.approx((4.8e-3 / 1.06) / (4.8e-3 / 1.06 + 0.3e-3))


def test_coupling_fit_recovers_divider_and_corner():
    response = model.coupling_response(FREQUENCY, 0.97, 1.6e6)
    divider, corner = model.fit_coupling(FREQUENCY, response)
    assert divider == pytest.approx(0.97, rel=1e-9)
    assert corner == pytest.approx(1.6e6, rel=1e-9)


def test_coupling_fit_rejects_a_low_pass():
    with pytest.raises(ModelError):
        model.fit_coupling(FREQUENCY, 1 / (1 + 1j * FREQUENCY / 1e8))


def test_load_fit_recovers_zero_and_poles():
    zero_time = 1 / (2 * np.pi * 0.9e9)
    impedance = model.load_impedance(FREQUENCY, 700.0, zero_time, 1.1e9, 0.6)
    fitted, pole, q = model.fit_load(FREQUENCY, impedance, 700.0)
    assert fitted == pytest.approx(zero_time, rel=1e-6)
    assert pole == pytest.approx(1.1e9, rel=1e-6)
    assert q == pytest.approx(0.6, rel=1e-6)


def test_fold_pole_fit_recovers_the_pole():
    response = 2e-3 * model.fold_response(FREQUENCY, 2e9)
    assert model.fit_fold_pole(FREQUENCY, response, 2e-3) == pytest.approx(2e9, rel=1e-9)
    with pytest.raises(ModelError):
        model.fit_fold_pole(FREQUENCY, 2e-3 * (1 + 1j * FREQUENCY / 2e9), 2e-3)


def test_stage_gain_at_low_frequency_is_gm_split_r():
    gain = model.stage_gain(1e3, 3e-3, 0.9, 2e9, 700.0, 1 / (2 * np.pi * 0.9e9), 1.1e9, 0.6)
    assert abs(gain) == pytest.approx(3e-3 * 0.9 * 700, rel=1e-5)


def test_vga_gain_is_both_stages_and_both_couplings():
    assert model.vga_gain(0.9, 2.0, 0.95) == pytest.approx(0.9 * 2.0 * 0.95 * 2.0)


# figures

def test_agreement_takes_the_largest_gap_either_way():
    transistor = np.linspace(-25, 16, 41)
    above = transistor.copy()
    above[3] += 0.4
    above[30] -= 0.2
    below = transistor.copy()
    below[3] += 0.2
    below[30] -= 0.4
    assert model.agreement_db(above, transistor) == pytest.approx(0.4)
    assert model.agreement_db(below, transistor) == pytest.approx(0.4)


def test_agreement_needs_one_sweep():
    with pytest.raises(ModelError):
        model.agreement_db(np.zeros(41), np.zeros(40))
    with pytest.raises(ModelError):
        model.agreement_db(np.full(41, np.nan), np.zeros(41))


def test_pair_offset_follows_pelgrom():
    assert model.pair_offset_sigma(3.9, 24.0, 0.28) == pytest.approx(3.9e-3 / np.sqrt(24 * 0.28))


def test_stage_offset_refers_output_pairs_through_the_split():
    sigma = model.stage_offset_sigma(4e-3, 0.8, [(4e-3, 1e-3, False), (1.6e-3, 2e-3, True)])
    assert sigma == pytest.approx(np.hypot(1e-3, 1.6 / 3.2 * 2e-3))
    swapped = model.stage_offset_sigma(4e-3, 0.8, [(1.6e-3, 2e-3, True), (4e-3, 1e-3, False)])
    assert swapped == pytest.approx(sigma)


def test_input_noise_adds_the_second_stage_through_the_first_gain():
    assert model.input_noise(5e-9, 3.0, 1.0) == pytest.approx(5e-9 * np.sqrt(1 + 1 / 9))
    assert model.input_noise(5e-9, 0.5, 1.0) == pytest.approx(5e-9 * np.sqrt(5))


# block results and netlists

CASES = Path(__file__).parent / "cases" / "model"


def test_roles_of_the_schematic():
    roles = stage_roles((CASES / "stage_schematic.spice").read_text())
    assert [device[0] for device in roles["input"]] == ["xm1"]
    assert [device[0] for device in roles["cascode"]] == ["xmkn"]
    assert sorted(device[0] for device in roles["fold"]) == ["xmcn", "xmfan", "xmfbn"]
    assert [device[0] for device in roles["load"]] == ["xmln"]
    assert [device[0] for device in roles["bleed"]] == ["xmbn"]
    assert roles["input"][0][2:4] == (pytest.approx(24e-6), pytest.approx(0.28e-6))


def test_roles_of_an_extraction_with_swapped_terminals_and_dummies():
    roles = stage_roles((CASES / "stage_extracted.spice").read_text())
    assert [device[0] for device in roles["input"]] == ["x0", "x1"]
    assert [device[0] for device in roles["cascode"]] == ["x6", "x7"]
    assert {device[0]: device[4] for device in roles["fold"]} == {"x3": "san", "x4": "vdd", "x5": "scn"}
    assert [device[0] for device in roles["load"]] == ["x8"]
    assert [device[0] for device in roles["bleed"]] == ["x9"]
    assert roles["fold"][1][2] == pytest.approx(5.2e-6)


def test_roles_refuse_a_stage_without_a_role():
    with pytest.raises(NetlistError, match="cascode"):
        stage_roles((CASES / "stage_no_cascode.spice").read_text())
    with pytest.raises(NetlistError):
        stage_roles((CASES / "stage_schematic.spice").read_text().replace(".ends", ""))


def test_spice_numbers():
    assert spice_number("4.44u") == pytest.approx(4.44e-6)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("0.15") == pytest.approx(0.15)
    with pytest.raises(NetlistError):
        spice_number("wide")


def test_probes_sum_every_finger():
    roles = stage_roles((CASES / "stage_extracted.spice").read_text())
    _, probes, _, names = model_bench.probe_text(roles)
    assert probes.count("@n.xs1.x0.nsg13_lv_nmos[gm]") == 1
    assert probes.count("@n.xs1.x1.nsg13_lv_nmos[gm]") == 1
    assert "v(vdd) - v(xs1.san)" in probes
    assert "fold_scn_gds" in names.split()


def test_complex_table_is_read_and_garbled_ones_fail():
    with pytest.raises(DataError):
        model_bench.read_complex(CASES / "stage_ac_garbled.txt", ["stage", "coupling_in", "coupling_next", "impedance"])
    with pytest.raises(DataError):
        model_bench.read_complex(CASES / "stage_ac_short_header.txt", ["stage", "coupling_in", "coupling_next", "impedance"])
    with pytest.raises(DataError):
        model_bench.read_complex(CASES / "missing.txt", ["stage"])
    frequency, columns = model_bench.read_complex(CASES / "stage_ac_short_header.txt", ["stage", "coupling_in", "impedance"])
    assert frequency[0] == pytest.approx(1e7)
    assert columns["impedance"][0] == pytest.approx(1481.3691552 - 9.1591738495j)


def test_op_table_must_hold_the_whole_sweep(tmp_path):
    path = tmp_path / "stage_op.txt"
    path.write_text("vctl gm_in\n-0.4 1e-3\n0.4 2e-3\n")
    with pytest.raises(DataError):
        model_bench.read_op(path)
    with pytest.raises(DataError):
        model_bench.read_op(tmp_path / "absent.txt")


def test_build_fails_on_a_missing_block_result(tmp_path):
    roles = stage_roles((CASES / "stage_schematic.spice").read_text())
    with pytest.raises(DataError):
        model_bench.build(tmp_path, roles)


def test_unfilled_placeholders_fail(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.write_deck(model_bench.DECKS / "stage.sp", tmp_path / "stage.sp", {"@HEADER@": "h", "@NETLIST@": "n"})


def test_load_fit_without_a_zero_in_band_fits_the_poles_alone():
    impedance = model.load_impedance(FREQUENCY, 700.0, 0.0, 1.1e9, 0.6) * (1 - 1j * FREQUENCY / 5e9)
    zero_time, pole, q = model.fit_load(FREQUENCY, impedance, 700.0)
    assert zero_time == 0
    assert pole > 0 and q > 0
