"""Typical-corner characterisation of the VGA, with the drawn cells from their extraction: gain against control, frequency response and noise.

Run from the project root as `python -m capvega.characterise`. Each bench is run once at tt by
`signoff sim`, and the plots in doc/plots are drawn from the data the decks wrote.
"""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from capvega.post import DataError, read_table

OUT = Path("build/characterise")
PLOTS = Path("doc/plots")
CONFIG = "signoff/vga.toml"


def simulate(bench):
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", "0", "--out", str(OUT / bench)]
    done = subprocess.run(command, capture_output=True, text=True)
    print(done.stdout, end="")
    figures = {}
    for line in done.stdout.splitlines():
        if line.startswith(f"{bench} tt: "):
            for item in line.split(": ", 1)[1].split(", "):
                name, _, value = item.partition("=")
                try:
                    figures[name] = float(value)
                except ValueError:
                    raise DataError(f"{bench}: could not read {item!r}") from None
    if done.returncode != 0 or not figures:
        raise DataError(f"{bench} at tt gave no figures:\n{done.stderr}")
    return figures, OUT / bench / "spec" / bench / "tt"


def plot_gain(run, figures):
    vctl, gain_db = read_table(run / "gain_sweep.txt", ["vctl", "gain_db"])
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=110)
    axis.plot(vctl, gain_db, "o-", markersize=3)
    axis.set_xlabel("vctl (V)")
    axis.set_ylabel("gain at 100 MHz (dB)")
    axis.set_title(f"gain against control, extracted core at tt (fit error {figures['fit_error_db']:.2f} dB)", fontsize=9)
    axis.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(PLOTS / "gain_vs_control.png")
    plt.close(figure)


def plot_band(run, figures):
    frequency, gain_db = read_table(run / "band.txt", ["frequency", "gain_db"])
    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=110)
    axis.semilogx(frequency / 1e6, gain_db)
    axis.axvline(30, color="grey", linestyle=":")
    axis.axvline(figures["f1db_mhz"], color="grey", linestyle="--")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title(f"response at maximum gain, extracted core at tt (1-dB band to {figures['f1db_mhz']:.0f} MHz)", fontsize=9)
    axis.grid(True, which="both", alpha=0.4)
    figure.tight_layout()
    figure.savefig(PLOTS / "frequency_response.png")
    plt.close(figure)


def main():
    PLOTS.mkdir(parents=True, exist_ok=True)
    try:
        gain, gain_run = simulate("gain")
        band, band_run = simulate("band")
        noise, _ = simulate("noise")
        plot_gain(gain_run, gain)
        plot_band(band_run, band)
    except (DataError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    print()
    print("| Figure (extracted core, tt) | Value |")
    print("|---|---|")
    print(f"| gain at vctl = +0.4 V | {gain['gain_max_db']:.2f} dB |")
    print(f"| gain at vctl = -0.4 V | {gain['gain_min_db']:.2f} dB |")
    print(f"| fit error over the central 26 dB | {gain['fit_error_db']:.2f} dB |")
    print(f"| 1-dB band from 30 MHz at maximum gain | {band['f1db_mhz']:.0f} MHz |")
    print(f"| input noise at 100 MHz, maximum gain | {noise['vn_in_nv']:.2f} nV/rtHz |")
    print(f"plots written to {PLOTS}/gain_vs_control.png and {PLOTS}/frequency_response.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
