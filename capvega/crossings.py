"""The crossing record, doc/crossings.rst, from the runs that `make crossings` leaves in build/crossings.

Run from the project root as `python -m capvega.crossings RUNS OUTPUT`. Each run's log holds the
line `BENCH CORNER: name=value, ...` that `signoff sim` prints; a run with no such line, or a figure
that is missing from it, stops the record.
"""

import sys
import tomllib
from pathlib import Path

from capvega.characterise import RunError, parse_figures

CONFIG = Path("signoff/vga_crossings.toml")
LIMITS = [Path("signoff/vga.limits.toml"), Path("signoff/vga.toml")]

# column title, bench, figure, digits
COLUMNS = [
    ("gain_max (dB)", "gain", "gain_max_db", 1),
    ("gain_min (dB)", "gain", "gain_min_db", 1),
    ("Fit error (dB)", "gain", "fit_error_db", 2),
    ("Band (MHz)", "band", "f1db_mhz", 0),
    ("Rise at -0.4 V (dB)", "response", "rise_min_db", 2),
    ("Loop margin (deg)", "cmfb", "pm_min_deg", 1),
    ("Noise (nV/rtHz)", "noise", "vn_in_nv", 2),
    ("Compression (Vppd)", "compression", "op1db_vppd", 2),
    ("Span from power-up (dB)", "function", "span_db", 1),
    ("Settling to 0.5 dB (ns)", "function", "settle_05db_ns", 0),
    ("Recovery (ns)", "recovery", "recovery_ns", 0),
]
BENCHES = sorted({bench for _, bench, _, _ in COLUMNS})


def read_config(config=CONFIG):
    with open(config, "rb") as handle:
        return tomllib.load(handle)


def corners(config=CONFIG):
    return read_config(config)["corner"]


def limits(paths=LIMITS):
    """min and max of the locked and project rows, stretch rows aside, by figure as `bench.figure`."""
    bounds = {}
    for path in paths:
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                if row.get("stretch"):
                    continue
                low, high = bounds.get(row["figure"], (None, None))
                if "min" in row:
                    low = row["min"] if low is None else max(low, row["min"])
                if "max" in row:
                    high = row["max"] if high is None else min(high, row["max"])
                bounds[row["figure"]] = (low, high)
    return bounds




def read_runs(folder, names):
    figures = {}
    for corner in names:
        for bench in BENCHES:
            log = folder / f"{corner}-{bench}.log"
            if not log.is_file():
                raise RunError(f"{log} is missing")
            found = parse_figures(log.read_text(), bench, corner)
            if not found:
                raise RunError(f"{log} holds no figures of {bench} at {corner}")
            figures[corner, bench] = found
    return figures


def grouped(misses):
    corners_of = {}
    for name, corner in misses:
        corners_of.setdefault(name, []).append(corner)
    return "; ".join(f"{name} at {', '.join(corners)}" for name, corners in corners_of.items())


def cell(value, digits, bound):
    text = f"{value:.{digits}f}"
    low, high = bound
    missed = (low is not None and value < low) or (high is not None and value > high)
    return (f"**{text}**", True) if missed else (text, False)


def condition(corner):
    passives = corner.get("res", "typ")
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, {passives}"


def record(folder, commit, date):
    config = read_config()
    crossing = config["corner"]
    names = [corner["name"] for corner in crossing]
    figures = read_runs(folder, names)
    bounds = limits()

    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Process, supply, temperature, passives",
    ]
    lines += [f"     - {title}" for title, _, _, _ in COLUMNS]
    misses = []
    for corner in crossing:
        lines += [f"   * - {corner['name']}", f"     - {condition(corner)}"]
        for title, bench, name, digits in COLUMNS:
            values = figures[corner["name"], bench]
            if name not in values:
                raise RunError(f"{bench} at {corner['name']} printed no {name}")
            text, missed = cell(values[name], digits, bounds.get(f"{bench}.{name}", (None, None)))
            if missed:
                misses.append((f"{bench}.{name}", corner["name"]))
            lines.append(f"     - {text}")

    head = f"""Crossing runs
=============

The locked corners pair slow devices with slow passives and fast with fast. The ranges of the specification also allow the crossings below. Each short bench ({', '.join(BENCHES)}) was run once at each of them with ``make crossings`` on {date}, on the extracted core of commit {commit} (the drawn cells from their extraction, vga_bias from its schematic), with no mismatch. This page is written by capvega/crossings.py from those runs. CI runs the gain, band, response, cmfb and noise benches at the same corners through signoff/vga_crossings.toml, and its rows are listed there; the compression, function and recovery benches are run here only.

"""
    gated = {row["figure"] for row in config.get("spec", [])}
    pending = [miss for miss in misses if miss[0] in gated]
    recorded = [miss for miss in misses if miss[0] not in gated]
    if misses:
        tail = "A figure in bold lies outside the limit of its row at the locked corners."
        if pending:
            tail += (" Those of " + grouped(pending) + " miss a row of "
                     "signoff/vga_crossings.toml, which stands in signoff/pending with its attempts.")
        if recorded:
            tail += (" Those of " + grouped(recorded) + " have no row at "
                     "the crossings and are recorded here only.")
    else:
        tail = "Every figure meets the limit of its row at the locked corners."
    tail += (" The rise is the largest rise of the gain above its 100 MHz value from 100 MHz to 3 GHz at minimum gain, "
             "where it is largest. The settling time is that of the function bench's step from minimum to maximum gain, "
             "and the recovery time that of the recovery bench; neither gates CI at these corners. The offset and supply "
             "benches were not run at the crossings.")
    return head + "\n".join(lines) + "\n\n" + tail + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m capvega.crossings RUNS OUTPUT", file=sys.stderr)
        return 2
    folder, output = Path(argv[0]), Path(argv[1])
    try:
        stamp = (folder / "commit.txt").read_text().split()
        if len(stamp) < 2:
            raise RunError(f"{folder / 'commit.txt'} holds no commit and date")
        text = record(folder, " ".join(stamp[:-1]), stamp[-1])
    except (RunError, OSError, KeyError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
