"""Writes the run folders that tests/test_post.py reads, in the layout that the decks write.

Run from the project root: python tests/cases/make_cases.py
"""

import shutil
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
TONE_HZ = 100e6


def write(path, names, columns, mangle=None):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(f"{name:<17s}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in np.column_stack(columns)]
    if mangle:
        lines = mangle(lines)
    path.write_text("\n".join(lines) + "\n")


def sweep():
    vctl = np.linspace(-0.4, 0.4, 41)
    gain_db = 40 * vctl - 4
    gain_db[25] += 0.5
    return vctl, gain_db


def loop_gain(frequency, dc_gain, poles):
    loop = np.full(len(frequency), dc_gain, dtype=complex)
    for pole in poles:
        loop /= 1 + 1j * frequency / pole
    return loop


def tian_files(folder, name, frequency, loop):
    """Tian's two probe runs on a loop whose amplifier drives node x from node y.

    The loop is seen at the probe as admittances y11 at x and y22 at y and a
    forward transadmittance y12, so that its return ratio is y12 / (y11 + y22).
    """
    y11 = 1e-4 + 2j * np.pi * frequency * 0.2e-12
    y22 = 2e-5 + 2j * np.pi * frequency * 0.1e-12
    y12 = loop * (y11 + y22)
    total = y11 + y12 + y22
    runs = {"voltage": ((y12 + y22) / total, -y11 * y22 / total), "current": (1 / total, y22 / total)}
    names = ["frequency", "node_v", "node_v", "probe_i", "probe_i"]
    for run, (v, i) in runs.items():
        write(folder / f"tian_{name}_{run}.txt", names, [frequency, v.real, v.imag, i.real, i.imag])


def second_order_db(frequency, f0, q):
    """Gain in dB of 1 / (1 - (f/f0)^2 + j f/(q f0)), which peaks near f0 for q over 0.71."""
    u = frequency / f0
    return -10 * np.log10((1 - u**2) ** 2 + (u / q) ** 2)


def bumps_db(frequency, bumps, width_decades=0.05):
    """A flat gain of 2 dB with a Gaussian bump in log frequency for each (f, height in dB)."""
    gain = np.full(len(frequency), 2.0)
    for centre, height in bumps:
        gain += height * np.exp(-((np.log10(frequency / centre)) / width_decades) ** 2)
    return gain


def response_cases():
    """The response deck's three sweeps, 1 MHz to 3 GHz at the points that ngspice's ac dec 100 gives."""
    frequency = np.geomspace(1e6, 3e9, 349)
    names = ["frequency", "gain_db"]
    # falls from 100 MHz; peaks 6.22 dB above its 100 MHz gain near 935 MHz; two bumps, the larger one second
    falling = 14 - 10 * np.log10(1 + (frequency / 500e6) ** 2)
    resonant = second_order_db(frequency, 1e9, 2.0) - 3
    for folder, bumps in (("response", [(300e6, 3), (2e9, 5)]), ("response_reversed", [(300e6, 5), (2e9, 3)])):
        write(HERE / folder / "response_max.txt", names, [frequency, falling])
        write(HERE / folder / "response_mid.txt", names, [frequency, resonant])
        write(HERE / folder / "response_min.txt", names, [frequency, bumps_db(frequency, bumps)])

    variants = {
        "response_garbled": (frequency, lambda lines: lines[:200] + [lines[200].replace("e+", "x+", 1)] + lines[201:]),
        "response_cut": (frequency, lambda lines: lines[:300] + [lines[300][:12]]),
        "response_short": (frequency[frequency < 2e9], None),
        "response_late": (frequency[frequency > 150e6], None),
        "response_gap": (np.delete(frequency, 250), None),
    }
    for folder, (points, mangle) in variants.items():
        for setting, gain in (("max", falling), ("mid", resonant)):
            write(HERE / folder / f"response_{setting}.txt", names, [frequency, gain])
        gain = np.interp(points, frequency, bumps_db(frequency, [(300e6, 3), (2e9, 5)]))
        write(HERE / folder / "response_min.txt", names, [points, gain], mangle)


# written by hand, not by this script
KEPT = {"model"}


def overshooting_step(time, start, size, overshoot):
    """A step with a 50 ps edge and a sine-squared bump of overshoot percent, 1 ns long, peaking 0.5 ns after it."""
    after = np.clip(time - start, 0, None)
    bump = np.where(after < 1e-9, np.sin(np.pi * after / 1e-9) ** 2, 0.0)
    return np.where(time > start, size * (1 - np.exp(-after / 50e-12) + overshoot / 100 * bump), 0.0)


def recovery_cases():
    """Steps at 20 ns and at 20, 50, 100, 200 and 300 ns after a control step at 40 ns.

    Down: settled 5% at maximum gain, then 150, 60, 22, 21 and 20% against 20% settled at minimum
    gain, so it recovers at 100 ns. Up: settled 20%, then 40, 9, 6, 5 and 5% against 5%, so 50 ns.
    The down run also drifts by 0.2 mV/ns after its control step, which the measurement takes off.
    recovery_late holds a down run whose last step still overshoots 30%.
    """
    time = 0.1e-9 * np.arange(3501)
    starts = [20e-9, 60e-9, 90e-9, 140e-9, 240e-9, 340e-9]
    runs = {
        "down": ([0.14] + [1e-3] * 5, [5, 150, 60, 22, 21, 20]),
        "up": ([1e-3] + [0.14] * 5, [20, 40, 9, 6, 5, 5]),
    }
    for folder, last in (("recovery", None), ("recovery_late", 30)):
        for direction, (sizes, overshoots) in runs.items():
            if last and direction == "up":
                continue
            overshoots = list(overshoots)
            if last:
                overshoots[-1] = last
            vout = np.zeros_like(time)
            for k, (start, size, overshoot) in enumerate(zip(starts, sizes, overshoots)):
                vout += overshooting_step(time, start, (-1) ** k * size, overshoot)
            if direction == "down":
                vout += 2e5 * np.clip(time - 40e-9, 0, None)
            write(HERE / folder / f"recovery_{direction}.txt", ["time", "vout"], [time, vout])


def main():
    for folder in HERE.iterdir():
        if folder.is_dir() and folder.name not in KEPT:
            shutil.rmtree(folder)

    vctl, gain_db = sweep()
    write(HERE / "gain" / "gain_sweep.txt", ["vctl", "gain_db"], [vctl, gain_db])
    dip = gain_db.copy()
    dip[30] = dip[29] - 0.1
    write(HERE / "gain_dip" / "gain_sweep.txt", ["vctl", "gain_db"], [vctl, dip])
    write(HERE / "gain_short" / "gain_sweep.txt", ["vctl", "gain_db"], [vctl[:-1], gain_db[:-1]])
    write(HERE / "gain_header" / "gain_sweep.txt", ["frequency", "gain_db"], [vctl, gain_db])
    write(HERE / "gain_garbled" / "gain_sweep.txt", ["vctl", "gain_db"], [vctl, gain_db],
          mangle=lambda lines: lines[:12] + [lines[12].replace("0e", "Oe", 1)] + lines[13:])
    unset = gain_db.copy()
    unset[7] = -np.inf
    write(HERE / "gain_unset" / "gain_sweep.txt", ["vctl", "gain_db"], [vctl, unset])
    write(HERE / "gain_cut" / "gain_sweep.txt", ["vctl", "gain_db"], [vctl, gain_db],
          mangle=lambda lines: lines[:20] + [lines[20][:10]])
    (HERE / "gain_empty").mkdir()
    (HERE / "gain_empty" / "gain_sweep.txt").write_text("")

    response_cases()

    frequency = 1e6 * 10 ** (np.arange(348) / 100)
    band_db = 6 - 10 * np.log10(1 + (frequency / 1e9) ** 2)
    write(HERE / "band" / "band.txt", ["frequency", "gain_db"], [frequency, band_db])

    period = 1 / TONE_HZ
    time = np.linspace(0, 4 * period, 101) + 50e-9
    for step, amplitude in enumerate(1e-3 * 300 ** (np.arange(25) / 24)):
        vin = amplitude * np.sin(2 * np.pi * TONE_HZ * time)
        vout = 0.25 * np.tanh(6 * vin / 0.25) + 0.02
        write(HERE / "compression" / f"compression_{step:02d}.txt", ["time", "vin", "vout"], [time, vin, vout])

    # minimum gain: a first step of 1 mV, then the maximum-gain grid from its step 13; a gain of 0.05 that
    # clips at 6 mV, so the 1-dB point falls between steps 6 and 7
    amplitudes = np.concatenate(([1e-3], 1e-3 * 300 ** ((np.arange(1, 15) + 12) / 24)))
    for step, amplitude in enumerate(amplitudes):
        vin = amplitude * np.sin(2 * np.pi * TONE_HZ * time)
        vout = 0.006 * np.tanh(0.05 * vin / 0.006) - 0.01
        write(HERE / "compression_min" / f"compression_{step:02d}.txt", ["time", "vin", "vout"], [time, vin, vout])

    time = np.linspace(0, 10 * period, 201)
    for window, amplitude, start in (("min", 0.5e-3, 900e-9), ("step", 20e-3, 1900e-9), ("max", 25e-3, 900e-9)):
        phase = 2 * np.pi * TONE_HZ * (time + start)
        vout = amplitude * np.sin(phase + 0.3) + 0.1 * amplitude * np.sin(2 * phase) + 0.004
        write(HERE / "function" / f"function_{window}.txt", ["time", "vout"], [time + start, vout])

    # step response: amplitude from 0.5 mV to 25 mV, settling with a time constant of 40 ns from 1000 ns
    time = 990e-9 + 0.25e-9 * np.arange(4041)
    after = np.clip(time - 1000e-9, 0, None)
    envelope = 25e-3 - (25e-3 - 0.5e-3) * np.exp(-after / 40e-9)
    vout = envelope * np.sin(2 * np.pi * TONE_HZ * time + 0.3) + 0.004
    write(HERE / "function" / "function_settle.txt", ["time", "vout"], [time, vout])

    recovery_cases()

    frequency = 1e3 * 10 ** (np.arange(141) / 20)
    two_pole = loop_gain(frequency, 1000, [1e5, 50e6])
    one_pole = loop_gain(frequency, 40, [2e6])
    tian_files(HERE / "cmfb", "stage1_max", frequency, two_pole)
    tian_files(HERE / "cmfb", "stage2_min", frequency, one_pole)
    tian_files(HERE / "cmfb_reversed", "stage1_max", frequency, one_pole)
    tian_files(HERE / "cmfb_reversed", "stage2_min", frequency, two_pole)

    # an output total of 50 nV from sources of 30 and 40 nV, and a gain of 20
    noise = [
        ("frequency", 1e8), ("inoise_spectrum", 2.5e-9), ("onoise_spectrum", 5e-8),
        ("onoise_n.xdut.xs1.xm1.nsg13_lv_nmos", 3e-8), ("onoise_n.xdut.xs1.xm1.nsg13_lv_nmos_idid", 2.9e-8),
        ("onoise_n.xdut.xs1.xm1.nsg13_lv_nmos_igig", 7.6811457479e-9), ("onoise_n.xdut.xs1.xrlp.nr1", 4e-8),
        ("onoise_n.xdut.xs1.xrlp.nr1_body", 4e-8), ("onoise_r.xdut.xcp1.xcp.r1", 0.0),
    ]
    lines = [f"{name} = {value:.10e}" for name, value in noise]
    for folder, kept in (("noise", lines), ("noise_incomplete", [line for line in lines if "xrlp.nr1 =" not in line])):
        (HERE / folder).mkdir()
        (HERE / folder / "noise_contributions.txt").write_text("\n".join(kept) + "\n")
    (HERE / "noise_garbled").mkdir()
    garbled = [line.replace("4.0000000000e-08", "4.0O00000000e-08", 1) if "xrlp.nr1 =" in line else line for line in lines]
    (HERE / "noise_garbled" / "noise_contributions.txt").write_text("\n".join(garbled) + "\n")


if __name__ == "__main__":
    main()
