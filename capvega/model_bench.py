"""Command bench model: block simulations of the VGA, the model built from them, and its agreement with the whole VGA.

signoff runs it once for each corner, from the project's root, with $SIGNOFF_DIR, $SIGNOFF_HEADER
and $SIGNOFF_NETLIST set. It prints the model's figures as 'name = number' lines and exits
non-zero when a simulation fails or its data can't be read.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from capvega import measure, model
from capvega.netlist import NetlistError, stage_roles
from capvega.post import DataError, read_table

DECKS = Path("benches/model")
GAIN_DECK = Path("benches/gain.sp")
SWEEP_POINTS = 41
FREQUENCY = 100e6
# the load's one-zero, two-pole form holds only within about the specification's band: above it the damping
# triode's path through its caps adds a pole-zero pair that the form does not carry, so the fits stop at 300 MHz,
# and below 30 MHz the caps still part the output from the replica halves and sinks on the triode's nodes, which
# lifts the impedance by 2 to 5% at 10 MHz, so the fits and R start at 30 MHz
FIT_BAND = (30e6, 300e6)

# op quantities summed over the fingers of each role on the n side of the stage under test
OP_QUANTITIES = [
    ("gm_in", "input", "gm"),
    ("gds_in", "input", "gds"),
    ("ids_in", "input", "ids"),
    ("gm_cascode", "cascode", "gm"),
    ("gmb_cascode", "cascode", "gmb"),
    ("gds_cascode", "cascode", "gds"),
    ("gm_load", "load", "gm"),
    ("gds_load", "load", "gds"),
    ("ids_load", "load", "ids"),
    ("gm_bleed", "bleed", "gm"),
    ("gds_bleed", "bleed", "gds"),
]
FOLD_QUANTITIES = ["gm", "gmb", "gds", "ids"]

# stage parameters at each control point, in the order of model_points.txt
POINT_NAMES = ["gm_in", "split", "fold_pole", "resistance", "zero_time", "pole", "q", "divider_in", "corner_in",
               "divider_next", "corner_next", "gm_load", "gm_fold", "gm_bleed"]


class BenchError(RuntimeError):
    """A block simulation failed or left no usable data."""


def fold_groups(roles):
    """Fold sources grouped by the net at their far end (vdd, or a degeneration resistor's node)."""
    groups = {}
    for device in roles["fold"]:
        groups.setdefault(device[4], []).append(device)
    return groups


def probe_text(roles, instance="xs1"):
    """The deck's op vectors, the lines that fill them at sweep point k, and the names collected."""
    sums = [(name, roles[role], quantity) for name, role, quantity in OP_QUANTITIES]
    for net, devices in sorted(fold_groups(roles).items()):
        sums += [(f"fold_{net}_{quantity}", devices, quantity) for quantity in FOLD_QUANTITIES]
    vectors, probes, names = [], [], []
    for name, devices, quantity in sums:
        vectors.append(f"let op_{name} = vector(steps) * 0")
        for device, polarity, _, _, _ in devices:
            value = f"@n.{instance}.{device}.nsg13_lv_{'nmos' if polarity == 'n' else 'pmos'}[{quantity}]"
            probes.append(f"  let const.op_{name}[k] = const.op_{name}[k] + abs({value})")
        names.append(name)
    for net in sorted(fold_groups(roles)):
        name = f"fold_{net}_drop"
        vectors.append(f"let op_{name} = vector(steps) * 0")
        probes.append(f"  let const.op_{name}[k] = v(vdd) - v({instance}.{net})" if net != "vdd" else f"  let const.op_{name}[k] = 0")
        names.append(name)
    collect = [f"let {name} = const.op_{name}" for name in names]
    return "\n".join(vectors), "\n".join(probes), "\n".join(collect), " ".join(names)


def write_deck(template, path, replacements):
    text = template.read_text()
    for key, value in replacements.items():
        text = text.replace(key, value)
    left = [key for key in ("@HEADER@", "@NETLIST@", "@OP_VECTORS@", "@OP_PROBES@", "@OP_COLLECT@", "@OP_NAMES@") if key in text]
    if left:
        raise BenchError(f"{path.name}: {', '.join(left)} left unfilled")
    path.write_text(text)


def vga_deck(header, netlist, root):
    """The gain bench's own deck with the configured models and cells in place of its include."""
    text = GAIN_DECK.read_text()
    include, load = ".include cells/vga_top.spice", ".include benches/load.sp"
    for line in (include, load):
        if line not in text:
            raise BenchError(f"{GAIN_DECK} no longer has the line {line}")
    text = text.replace(load, f".include {root / 'benches/load.sp'}")
    return text.replace(include, f".include {header}\n.include {netlist}\n.include {root / 'cells/vga_top.spice'}")


def simulate(deck, folder):
    """Run one deck in folder with ngspice and fail on any error it reports."""
    log = folder / (deck.stem + ".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lower().startswith("error") or "fatal" in line.lower()]
    if done.returncode != 0 or errors:
        raise BenchError(f"{deck.name}: ngspice exit {done.returncode}: {' / '.join(errors[:3]) or 'see ' + str(log)}")


def read_complex(path, names):
    """Frequency and complex columns of a wrdata file of complex vectors (a real and an imaginary column each)."""
    columns = read_table(path, ["frequency"] + [name for name in names for _ in (0, 1)])
    return columns[0], {name: columns[1 + 2 * k] + 1j * columns[2 + 2 * k] for k, name in enumerate(names)}


def read_op(path):
    """Columns of the stage's op table, by the names in its header."""
    if not path.is_file():
        raise DataError(f"{path} is missing")
    names = path.read_text().split("\n", 1)[0].split()
    columns = read_table(path, names)
    if names[:1] != ["vctl"] or len(columns[0]) != SWEEP_POINTS:
        raise DataError(f"{path.name}: not the {SWEEP_POINTS}-point table of the control sweep")
    return dict(zip(names, columns))


def fold_conductance(op, point, nets):
    """Conductance of the fold sources at the fold node; a degenerated source's gds is divided by 1 + (gm + gmb + gds) R."""
    conductance = transconductance = 0.0
    for net in nets:
        gm, gmb, gds, ids = (op[f"fold_{net}_{quantity}"][point] for quantity in FOLD_QUANTITIES)
        resistance = op[f"fold_{net}_drop"][point] / ids if ids > 0 else 0.0
        conductance += gds / (1 + (gm + gmb + gds) * resistance)
        transconductance += gm / (1 + (gm + gmb) * resistance)
    return conductance, transconductance


def stage_point(op, point, nets, frequency, columns):
    """The stage's model parameters at one control point, from its op and its AC response."""
    band = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    # the test current drives both outputs, so half the differential impedance is one side's
    impedance = columns["impedance"] / 2
    resistance = float(impedance[band][0].real)
    zero_time, pole, q = model.fit_load(frequency[band], impedance[band], resistance)
    g_fold, gm_fold = fold_conductance(op, point, nets)
    split = model.fold_split(op["gm_cascode"][point], op["gmb_cascode"][point], op["gds_cascode"][point],
                             g_fold, op["gds_in"][point], resistance)
    gm_input = op["gm_in"][point]
    fold_pole = model.fit_fold_pole(frequency[band], columns["stage"][band] / impedance[band],
                                    model.transconductance(gm_input, split))
    divider_in, corner_in = model.fit_coupling(frequency, columns["coupling_in"])
    divider_next, corner_next = model.fit_coupling(frequency, columns["coupling_next"])
    return {
        "gm_in": gm_input, "gm_load": op["gm_load"][point], "gm_fold": gm_fold, "gm_bleed": op["gm_bleed"][point],
        "split": split, "resistance": resistance, "zero_time": zero_time, "pole": pole, "q": q, "fold_pole": fold_pole,
        "divider_in": divider_in, "corner_in": corner_in, "divider_next": divider_next, "corner_next": corner_next,
    }


def predict(point, frequency=FREQUENCY):
    """Stage gain, couplings and VGA gain of the model at one control point."""
    stage = model.stage_gain(frequency, point["gm_in"], point["split"], point["fold_pole"], point["resistance"],
                             point["zero_time"], point["pole"], point["q"])
    coupling_in = model.coupling_response(frequency, point["divider_in"], point["corner_in"])
    coupling_next = model.coupling_response(frequency, point["divider_next"], point["corner_next"])
    return stage, coupling_in, coupling_next, model.vga_gain(coupling_in, stage, coupling_next)


def build(folder, roles):
    """Model figures at this corner from the block runs in folder, and the sweep it is compared with."""
    vctl, current_a, current_b = read_table(folder / "ctrl_sweep.txt", ["vctl", "ia", "ib"])
    if len(vctl) != SWEEP_POINTS:
        raise DataError(f"ctrl_sweep.txt: {len(vctl)} points, not {SWEEP_POINTS}")
    k, a, law_residual = model.fit_control(vctl, current_a, current_b)
    x_top = vctl[-1] / 2

    op = read_op(folder / "stage_op.txt")
    if not np.allclose(op["vctl"], vctl):
        raise DataError("stage_op.txt and ctrl_sweep.txt hold different sweeps")
    nets = sorted(fold_groups(roles))
    points = []
    for index in range(SWEEP_POINTS):
        frequency, columns = read_complex(folder / f"stage_ac_{index:02d}.txt",
                                          ["stage", "coupling_in", "coupling_next", "impedance"])
        points.append(stage_point(op, index, nets, frequency, columns))
    predictions = [predict(point) for point in points]
    model_db = np.array([model.db(total) for *_, total in predictions])

    sweep_vctl, gain_db = read_table(folder / "gain_sweep.txt", ["vctl", "gain_db"])
    if len(sweep_vctl) != SWEEP_POINTS or not np.allclose(sweep_vctl, vctl):
        raise DataError("gain_sweep.txt is not the control sweep of the blocks")

    # offset at maximum gain from each matched pair of the last stage
    top = points[-1]
    width = {role: sum(device[2] for device in roles[role]) * 1e6 for role in roles}
    length = {role: roles[role][0][3] * 1e6 for role in roles}
    terms = [(top["gm_in"], model.pair_offset_sigma(model.AVT_NMOS, width["input"], length["input"]), False),
             (top["gm_load"], model.pair_offset_sigma(model.AVT_NMOS, width["load"], length["load"]), True),
             (top["gm_bleed"], model.pair_offset_sigma(model.AVT_NMOS, width["bleed"], length["bleed"]), True)]
    for net, devices in fold_groups(roles).items():
        gm_group = fold_conductance(op, SWEEP_POINTS - 1, [net])[1]
        terms.append((gm_group, model.pair_offset_sigma(model.AVT_PMOS, sum(d[2] for d in devices) * 1e6, devices[0][3] * 1e6), False))
    write_columns(folder / "offset_terms.txt", {"gm": [t[0] for t in terms], "sigma": [t[1] for t in terms],
                                                "at_output": [float(t[2]) for t in terms]})
    stage_sigma = model.stage_offset_sigma(top["gm_in"], top["split"], terms)
    dc_gain = model.transconductance(top["gm_in"], top["split"]) * top["resistance"]

    noise_frequency, noise = read_table(folder / "stage_noise.txt", ["frequency", "inoise_spectrum"])
    stage_noise = float(np.interp(np.log(FREQUENCY), np.log(noise_frequency), noise))
    stage_top, _, coupling_next_top, _ = predictions[-1]
    centre = points[SWEEP_POINTS // 2]

    # the same chain with the bare law of the control currents in place of each stage's gm ratio
    gm_ratio = np.array([point["gm_in"] / point["gm_load"] for point in points])
    law = model.gain_law(vctl / 2, k, a, gm_ratio[SWEEP_POINTS // 2])
    law_db = model_db - 2 * model.db(gm_ratio) + 2 * model.db(law)

    figures = {
        "error_db": model.agreement_db(model_db, gain_db),
        "law_error_db": model.agreement_db(law_db, gain_db),
        "k": k,
        "a": a,
        "vov0_mv": 1e3 / a,
        "k_effective": model.effective_k(current_a[-1] / current_b[-1], a, x_top),
        "law_residual_db": 10 * law_residual / np.log(10),
        "a0_db": model.db(centre["gm_in"] / centre["gm_load"]),
        "split_max_db": model.db(points[-1]["split"]),
        "split_min_db": model.db(points[0]["split"]),
        "loading_max_db": model.db(points[-1]["gm_load"] * points[-1]["resistance"]),
        "loading_min_db": model.db(points[0]["gm_load"] * points[0]["resistance"]),
        "zero_time_max_ps": top["zero_time"] * 1e12,
        "pole_max_mhz": top["pole"] / 1e6,
        "pole_q_max": top["q"],
        "fold_pole_max_mhz": top["fold_pole"] / 1e6,
        "coupling_corner_mhz": centre["corner_in"] / 1e6,
        "gain_max_db": float(model_db[-1]),
        "gain_min_db": float(model_db[0]),
        "fit_error_db": measure.fit_error_db(vctl, model_db),
        "vn_in_nv": float(model.input_noise(stage_noise, stage_top, coupling_next_top)) * 1e9,
        "vos_out_mv": model.output_offset_sigma(stage_sigma, dc_gain) * 1e3,
    }
    return figures, vctl, gain_db, model_db, points


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"model: {missing} is not set; run it through signoff", file=sys.stderr)
        return 2
    root = Path.cwd()

    try:
        roles = stage_roles(netlist.read_text())
        vectors, probes, collect, names = probe_text(roles)
        common = {"@HEADER@": str(header), "@NETLIST@": str(netlist)}
        write_deck(DECKS / "ctrl.sp", folder / "ctrl.sp", common)
        write_deck(DECKS / "stage.sp", folder / "stage.sp",
                   {**common, "@OP_VECTORS@": vectors, "@OP_PROBES@": probes, "@OP_COLLECT@": collect, "@OP_NAMES@": names})
        (folder / "vga.sp").write_text(vga_deck(header, netlist, root))
        for deck in ("ctrl.sp", "stage.sp", "vga.sp"):
            simulate(folder / deck, folder)
        figures, vctl, gain_db, model_db, points = build(folder, roles)
    except (BenchError, NetlistError, DataError, model.ModelError, measure.MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    write_columns(folder / "model_sweep.txt", {"vctl": vctl, "gain_db": gain_db, "model_db": model_db})
    write_columns(folder / "model_points.txt", {"vctl": vctl, **{name: [point[name] for point in points] for name in POINT_NAMES}})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def write_columns(path, columns):
    """A table in the layout of ngspice's wrdata: a header of names, then one row a point."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<17}" for name in names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value: .10e}" for value in row) + "\n")


if __name__ == "__main__":
    sys.exit(main())
