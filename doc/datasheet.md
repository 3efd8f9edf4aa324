# VGA datasheet

The VGA gives a continuous, dB-linear gain from below -20 dB to above +12 dB at 100 MHz, set by a differential control voltage, with a 1-dB passband above 300 MHz at maximum gain. It runs from the 1.2 V core supply of IHP SG13G2 and draws under 3 mA. No trim is used.

Each section names the run and the netlist that its figures come from. The curves are written by `make` (capvega/characterise.py).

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

The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, resistors and capacitors wcs), ss_hot (ss, 1.08 V, 85 C, wcs) and ff_hot (ff, 1.32 V, 85 C, bcs). The figures come from the extracted core (vga_coupling, vga_cmfb, vga_stage, vga_ctrl and vga_ctlfb extracted with capacitance only, vga_bias as a schematic), from the run `signoff run signoff/vga.toml` made by `make test` on 2026-12-23 at commit 8c360c2. The loop margins come from `signoff sim signoff/vga.toml cmfb` at each corner on the same extraction, because that run could not read them.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Gain at vctl = +0.4 V (dB) | at least 12 | 16.4 | 19.8 | 15.5 | 13.0 |
| Gain at vctl = -0.4 V (dB) | at most -20 | -25.1 | -25.1 | -21.6 | -25.1 |
| Gain span from power-up, transient (dB) | at least 32 | 41.4 | 43.9 | 37.0 | 38.1 |
| Fit error over the central 26 dB (dB) | at most 1 | 0.41 | 0.40 | 0.46 | 0.43 |
| 1-dB band from 30 MHz at maximum gain (MHz) | at least 300 | 739 | 786 | 558 | 643 |
| Output 1-dB compression at maximum gain (Vppd) | at least 0.3 | | 0.74 | 0.64 | |
| Input noise at 100 MHz, maximum gain (nV/rtHz) | at most 8 | | | 7.42 | |
| Output offset sigma, 30 samples (mV) | at most 20 | 7.3 | 8.4 | 6.7 | 6.4 |
| Supply current, worst control setting (mA) | at most 3.5 | 2.84 | | | |
| Loop phase margin, smallest of both CMFB loops and the control loop (deg) | at least 45 | 69.4 | 65.0 | 71.4 | 74.2 |

Blank cells are corners that the specification does not judge for that figure. Under mismatch at ss_cold every one of 30 samples kept a monotonic gain, with a range of at least 40.2 dB. The stretch row of a 500 MHz band is met (558 MHz at ss_hot), and the stretch row of a 40 dB range is missed (37.1 dB at ss_hot). With the control common mode 50 mV above or below vctlcm, gain_max stays at 13.0 dB or more and gain_min at -25.0 dB or less at tt and ff_hot, and the supply at 2.85 mA or less. The crossings of the ranges are recorded in doc/crossings.rst.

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

The curves are from `make` (capvega/characterise.py) on the extracted core at tt, at commit 8c360c2 with the datasheet changes of the same day.

![gain against control](plots/gain_vs_control.png)

![frequency response at maximum gain](plots/frequency_response.png)

## Operating point at tt

First stage, per side, printed by the op bench (`signoff sim signoff/vga_op.toml op --corner tt`) on the schematic of commit 8ea4bd3 at 1.2 V and 27 C. The extraction adds only capacitance, so the DC point is the same.

| Quantity | vctl = +0.4 V | vctl = 0 | vctl = -0.4 V |
|---|---|---|---|
| Input device current | 455 uA | 192 uA | 52 uA |
| Load current | 82 uA | 249 uA | 516 uA |
| Input gm | 4.1 mS | 2.4 mS | 0.98 mS |
| Load overdrive | 0.084 V | 0.17 V | 0.26 V |
| Output common mode | 0.36 V | 0.45 V | 0.54 V |

The cascode bleed adds 8% of the input current through the common-gate device, 36 uA at maximum gain. The currents scale with the device factor K over the corners while the overdrives hold, because the control overdrive Vov0 is set by a resistor drop. The op bench prints Vov0 and I_R at every corner: 0.300 V and 17.1 uA at tt, 0.303 V and 24.4 uA at ss_cold, 0.329 V and 14.0 uA at ss_hot, 0.292 V and 12.5 uA at ff_hot. The control ratio at both ends is 10.1 at tt, with an effective k of 0.106.

## Noise contributions

At ss_hot and maximum gain the largest input-referred contributions, from the noise bench on the schematic of commit 8ea4bd3, are the first stage's input devices (2.47 nV/rtHz each), its rsil load resistors (2.33 each), its load-current fold parts (1.65 each) and its load devices (1.48 each), of 7.37 nV/rtHz in all. On the extraction the same bench names each finger apart, so its list is one of fingers (1.19 nV/rtHz each for the largest), with 7.42 nV/rtHz in all.
