# VGA datasheet

The VGA gives a continuous, dB-linear gain from below -20 dB to above +12 dB at 100 MHz, set by a differential control voltage, with a 1-dB passband above 300 MHz at maximum gain. It runs from the 1.2 V core supply of IHP SG13G2 and draws under 3 mA. No trim is used.

Every figure on this page comes from the schematic (xschem netlists with estimated wire loads, no layout yet). The corner table is from the run `signoff run signoff/vga.toml` made by `make test` on 2026-12-22 with the circuit of commit a65c122, and the plots and the noise at tt are from `make` (capvega/characterise.py) on the same circuit. The operating points are printed by the gain bench in the same signoff run.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |
| inp, inn | input | differential signal, AC-coupled inside (2 pF and 43 kohm to vcmi, corner near 2 MHz), so the source sets no DC level |
| outp, outn | output | differential signal; the DC level is the load's gate-source voltage (0.38 V at maximum gain to 0.55 V at minimum gain at tt), so the next block must AC-couple, as a second VGA does |
| vctlp, vctln | input | gain control, vctl = vctlp - vctln from -0.4 V (minimum gain) to +0.4 V (maximum gain), centred on vctlcm. A common-mode loop inside holds the control pair's gates on its own reference, so the driver's common mode may be 50 mV off vctlcm either way. Each pin returns the loop's level-shift current (about 8 uA at tt, 4 to 13 uA over that range), which the driver must sink |
| vctlcm | output | control common-mode reference (0.39 V at tt), a tap of the internal reference resistor about 110 mV below the pair's gate level, with about 13 kohm output resistance. Its DC load must stay below 0.1 uA (a MOS gate or an amplifier input) |
| iref | input | 20 uA reference current sunk into the IP. The control overdrive is iref times an rppd resistance, so a reference that follows 1/R of rppd (a bandgap voltage across rppd) holds the gain law over the resistor corners, and a fixed one does not (see the crossing runs in doc/crossings.rst) |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Source | 50 ohm in each input leg |
| Load | the input of a second VGA |

## Results over the corners

The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, resistors and capacitors wcs), ss_hot (ss, 1.08 V, 85 C, wcs) and ff_hot (ff, 1.32 V, 85 C, bcs).

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Gain at vctl = +0.4 V (dB) | at least 12 | 15.7 | 19.0 | 15.5 | 12.2 |
| Gain at vctl = -0.4 V (dB) | at most -20 | -21.8 | -23.7 | -20.7 | -21.6 |
| Gain span from power-up, transient (dB) | at least 32 | 37.6 | 43.0 | 36.4 | 33.8 |
| Fit error over the central 26 dB (dB) | at most 1 | 0.48 | 0.54 | 0.49 | 0.53 |
| 1-dB band from 30 MHz at maximum gain (MHz) | at least 300 | 543 | 406 | 337 | 567 |
| Output 1-dB compression at maximum gain (Vppd) | at least 0.3 | | 0.38 | 0.45 | |
| Input noise at 100 MHz, maximum gain (nV/rtHz) | at most 8 | 5.35 | | 6.99 | |
| Output offset sigma, 30 samples (mV) | at most 20 | up to 7.9 over the four corners | | | |
| Supply current, worst control setting (mA) | at most 3.5 | 2.80 | | | |
| CMFB phase margin, smallest (deg) | at least 45 | 74.1 | 63.0 | 75.3 | 89.7 |

Blank cells are corners that the specification does not judge for that figure. Under mismatch at ss_cold every one of 30 samples kept a monotonic gain, with a range of at least 39.2 dB. The stretch rows are missed: the band at ss_hot is 337 MHz against 500, and the range at ff_hot is 33.8 dB against 40. The noise at tt is from `make`.

## Wiring budget of the stage

The passband at maximum gain is set by the stage's fold nodes (fp, fn), its outputs and its load gates. The table gives the capacitance that each node of both stages can take, on top of the schematic's estimated wire loads (20 fF on each fold node and each output), before the 1-dB band at ss_hot falls to 300 MHz. It was measured on the schematic of commit 8ea4bd3 (506 MHz at ss_hot with no extra load) by adding the capacitance to the node in the band bench. The drawn stage is held to 30 fF of wiring on each fold node and 20 fF on each output.

| Node | Budget |
|---|---|
| Fold node alone (fp, fn) | over 120 fF (370 MHz at 120 fF) |
| Output alone (outp, outn) | about 80 fF (350 MHz at 60 fF) |
| Fold node and output together | about 60 fF each (349 MHz at 45 fF each) |
| Stage input gate (inp, inn) | about 100 fF (361 MHz at 60 fF) |
| Load gate (glp, gln) | about 45 fF (279 MHz at 50 fF, from peaking) |

Capacitance on the load gates lowers the active inductor's zero, so the response peaks past the 1-dB window. At the crossings with bcs resistors and hot or slow devices the band is under 300 MHz with no extra load at all (see signoff/pending).

## Curves

![gain against control](plots/gain_vs_control.png)

![frequency response at maximum gain](plots/frequency_response.png)

## Operating point at tt

First stage, per side, printed by the gain bench at 1.2 V and 27 C.

| Quantity | vctl = +0.4 V | vctl = 0 | vctl = -0.4 V |
|---|---|---|---|
| Input device current | 497 uA | 226 uA | 69 uA |
| Load current | 91 uA | 262 uA | 520 uA |
| Input gm | 4.4 mS | 2.7 mS | 1.2 mS |
| Load overdrive | 0.09 V | 0.18 V | 0.26 V |
| Output common mode | 0.38 V | 0.47 V | 0.55 V |

The currents scale with the device factor K over the corners while the overdrives hold, because the control overdrive Vov0 is fixed by a resistor drop. The gain bench prints Vov0 and I_R at every corner: 0.336 V and 19.6 uA at tt, 0.320 V and 25.2 uA at ss_cold, 0.351 V and 14.5 uA at ss_hot, 0.345 V and 15.5 uA at ff_hot.

## Noise contributions

At ss_hot and maximum gain the largest input-referred contributions are the first stage's input devices (2.46 nV/rtHz each), its rsil load resistors (2.10 each), its load-current fold parts (1.67 each) and its load devices (1.54 each). The noise bench prints the eight largest at every run.
