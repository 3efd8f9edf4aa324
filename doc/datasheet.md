# VGA datasheet

The VGA gives a continuous, dB-linear gain from below -20 dB to above +12 dB at 100 MHz, set by a differential control voltage, with a 1-dB passband above 300 MHz at maximum gain. It runs from the 1.2 V core supply of IHP SG13G2 and draws under 3 mA. It is two folded-cascode stages with NMOS active-inductor loads, each load damped by an NMOS triode that follows its transconductance, AC-coupled, each with its own common-mode feedback, and a control-current generator whose square-law pair sets the tail and load currents of both stages. No trim is used.

Each table names the run and the netlist that its figures come from. There are three sources. The extracted core is vga_coupling, vga_cmfb, vga_stage, vga_ctrl and vga_ctlfb simulated from their Magic extraction (capacitance only) with vga_bias as a schematic. The schematics are every cell from xschem, where the drawn cells carry no estimated wire loads since their layout exists. The model is capvega/model.py with its parameters from block simulations of the extracted core at the same corner.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |
| inp, inn | input | differential signal, AC-coupled inside (2 pF and 43 kohm to vcmi, corner 1.0 to 2.7 MHz over the corners), so the source sets no DC level |
| outp, outn | output | differential signal. The DC level is the load's gate-source voltage, 0.36 V at maximum gain, 0.45 V at the centre and 0.54 V at minimum gain at tt (0.29 to 0.44 V at maximum gain and 0.47 to 0.61 V at minimum gain over the locked corners), so the next block must AC-couple, as a second VGA does |
| vctlp, vctln | input | gain control, vctl = vctlp - vctln from -0.4 V (minimum gain) to +0.4 V (maximum gain), centred on vctlcm. A common-mode loop inside holds the control pair's gates on its own reference, so the driver's common mode may be 50 mV off vctlcm either way. Each pin returns the loop's level-shift current (about 8 uA at tt, 4 to 13 uA over that range), which the driver must sink |
| vctlcm | output | control common-mode reference (0.40 V at tt, 0.32 to 0.48 V over the locked corners), a tap of the internal reference resistor about 110 mV below the pair's gate level, with about 13 kohm output resistance. Its DC load must stay below 0.1 uA (a MOS gate or an amplifier input) |
| iref | input | 20 uA reference current sunk into the IP, a fixed bench current. It feeds the bias mirrors and the weak-inversion reference that sets the control overdrive Vov0 (about UT ln 8 times a ratio of rppd and rhigh to rsil), so the slope of the gain law does not follow iref's exact value, the resistor sheets or the supply. The stage currents scale with the device factor K, so the band at maximum gain is least at hot, slow conditions at 1.08 V (see signoff/pending) |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Source | 50 ohm in each input leg |
| Load | the input of a second VGA: every whole-VGA bench loads the output with the VGA up to its first stage and second coupling on its own supply (benches/load.sp), with its own bias and control generators (vga_load) in the function, compression and CMFB benches, and biased from the VGA's own lines through ideal buffers (vga_load_buffered) in the others |
| Control | vctl from -0.4 to +0.4 V, common mode within 50 mV of vctlcm, each leg driven through 1 kohm |

## Results

The tables of this section, the model parameters, the settling, the supply rejection, the wiring budget, the operating point, the noise contributions and the curves are those of commit be5f5fe, before the load damping and before the gain law was held (weak-inversion reference for Vov0, vlp replicas at 0.5 um, rsil at 300 um with 9 um damping triodes); they were not remade for the present circuit. The README gives the worst extracted figure of every locked row for the present circuit and the spread of the gain law over 24 conditions, and signoff/pending the crossing band.

The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, resistors and capacitors wcs), ss_hot (ss, 1.08 V, 85 C, wcs) and ff_hot (ff, 1.32 V, 85 C, bcs). The table gives the worst figure over them, with the mismatch rows over 30 fixed-seed samples.

* Extracted: `signoff run signoff/vga.toml`, made by `make test` in a clean clone of commit be5f5fe on 2026-12-23 (SIGNOFF PASS).
* Schematic: `signoff run benches/schematic.toml` (the same rows and benches with every cell from its schematic) on the schematics of commit af7167f, whose circuit is that of be5f5fe (SIGNOFF PASS).
* Model: the model bench of the same extracted run, whose blocks are simulated from their extraction.

| Figure | Limit | Schematic | Extracted | Model | Worst corner |
|---|---|---|---|---|---|
| Gain at vctl = +0.4 V, 100 MHz | at least 12 dB | 13.3 dB | 13.1 dB | 13.0 dB | ff_hot |
| Gain at vctl = -0.4 V, 100 MHz | at most -20 dB | -22.0 dB | -21.9 dB | -22.0 dB | ss_hot |
| Gain rises at every control step | every step | yes | yes | | every corner |
| Gain span in transient from power-up, typical | at least 32 dB | 42.4 dB | 41.9 dB | | tt |
| Gain span in transient from power-up | at least 32 dB | 38.0 dB | 37.4 dB | | ss_hot |
| Error from a dB-linear fit, central 26 dB | at most 1 dB | 0.45 dB | 0.48 dB | 0.49 dB | ss_hot |
| 1-dB band from 30 MHz at maximum gain | at least 300 MHz | 664 MHz | 546 MHz | | ss_hot |
| Output 1-dB compression at maximum gain | at least 0.3 Vppd | 0.69 Vppd | 0.64 Vppd | | ss_hot |
| Input noise at 100 MHz, maximum gain | at most 8 nV/rtHz | 7.31 nV/rtHz | 7.38 nV/rtHz | 7.40 nV/rtHz | ss_hot |
| Monotonic gain under mismatch | every sample | every sample | every sample | | ss_cold |
| Gain range under mismatch | at least 28 dB | 41.6 dB | 40.7 dB | | ss_cold |
| Output offset sigma at maximum gain | at most 20 mV | 8.9 mV | 8.5 mV | 5.1 mV | ss_cold |
| Supply current, worst control setting | at most 3.5 mA | 2.80 mA | 2.82 mA | | tt |
| Loop phase margin, both CMFB loops and the control loop, both gain ends | at least 45 deg | 66.3 deg | 64.6 deg | | ss_cold |
| Model against transistors, 41-point sweep | at most 0.5 dB | 0.27 dB | 0.27 dB | | ss_cold |
| Stretch: 1-dB band to 500 MHz | at least 500 MHz | 664 MHz (met) | 546 MHz (met) | | ss_hot |
| Stretch: gain range of 40 dB | at least 40 dB | 37.8 dB (missed) | 37.5 dB (missed) | | ss_hot |

The schematic column of the model row is the model bench run on the schematics, against the schematic VGA. The model's offset takes threshold mismatch alone, so it reads about 40% under the 30-sample transistor runs, which also draw current-factor mismatch. A blank model cell is a figure that the model does not compute.

Extracted, at each corner:

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Gain at vctl = +0.4 V (dB) | at least 12 | 16.6 | 20.0 | 15.7 | 13.1 |
| Gain at vctl = -0.4 V (dB) | at most -20 | -25.4 | -25.5 | -21.9 | -25.4 |
| Gain span from power-up, transient (dB) | at least 32 | 41.9 | 44.5 | 37.4 | 38.5 |
| Fit error over the central 26 dB (dB) | at most 1 | 0.43 | 0.41 | 0.48 | 0.45 |
| 1-dB band from 30 MHz at maximum gain (MHz) | at least 300 | 722 | 763 | 546 | 626 |
| Output 1-dB compression at maximum gain (Vppd) | at least 0.3 | | 0.74 | 0.64 | |
| Input noise at 100 MHz, maximum gain (nV/rtHz) | at most 8 | | | 7.38 | |
| Output offset sigma, 30 samples (mV) | at most 20 | 7.3 | 8.5 | 6.8 | 6.4 |
| Supply current, worst control setting (mA) | at most 3.5 | 2.82 | | | |
| Loop phase margin (deg) | at least 45 | 69.3 | 64.6 | 71.1 | 74.2 |
| Model against transistors (dB) | at most 0.5 | 0.19 | 0.27 | 0.21 | 0.15 |
| Stretch: gain range (dB) | at least 40 | 42.0 | 45.5 | 37.5 | 38.5 |

Blank cells are corners that the specification does not judge for that figure. With the control common mode 50 mV above or below vctlcm, gain_max is 16.60 and 16.64 dB at tt and 13.13 and 13.16 dB at ff_hot, gain_min is -25.28 dB or less, and the supply is 2.83 mA or less. The crossings of the ranges, which no locked corner covers, are recorded in doc/crossings.rst. At one of them (ss, 1.08 V, 85 C, bcs resistors) the band is 253 MHz on the schematic, under its 300 MHz row, and that row stands in signoff/pending with its three recorded attempts.

## Model

capvega/model.py describes each stage by the equations of the design, and the model bench (capvega/model_bench.py, `signoff sim signoff/vga.toml model`) takes every parameter from block simulations at the same corner, never from the whole VGA that it is compared with. Per stage, at control x = vctl/2:

* gain A(x, f) = gm_in s / (1 + jf/f_fold) times Z(f), with Z(f) = R (1 + jf/f_z) / (1 + jf/(Q f_0) - (f/f_0)^2), the active inductor's zero and the output poles;
* split s = g_k / (g_k + g_fold + g_ds,in), with g_k = (gm + gmb + gds) / (1 + gds R) of the common-gate device and each degenerated fold source's gds divided by 1 + (gm + gmb + gds) R_s;
* coupling H(f) = d (jf/f_c) / (1 + jf/f_c);
* the VGA is H_in A H_next A, two stages each loaded by the next input.

The blocks are vga_ctrl with its loop and bias, swept over the 41 control points (I_A and I_B through copies of the vtn and vlp diodes, which give k and a), and one vga_stage with its CMFB and input coupling, loaded by the next stage's coupling and input. The stage's operating point at each control point gives gm_in, gm_load, the split and the fold sources, and its AC response from 10 MHz to 300 MHz gives R, the zero, the poles and the fold pole (from 10 MHz to 3 GHz, both couplings). Above about 300 MHz the damping triode's path through its caps adds a pole-zero pair to the load that this form does not carry, so the model holds within the band and not above it. Its .noise at maximum gain gives the input noise, and the offset comes from Pelgrom's law on each matched pair of the last stage (AVT 3.9 mV um NMOS, 2.2 mV um PMOS), referred through the gm ratios and multiplied by its DC gain.

The control law ((k + (1 + ax)^2)/(k + (1 - ax)^2))^(1/2) fits the control currents within 0.2 to 1.0 dB a stage, but the stage gain is gm_in/gm_load, and the velocity-saturated input and the loads in moderate inversion at maximum gain do not follow the square root of their currents. The same chain with the bare law in place of the stages' gm ratio misses the transistors by 3.5 to 3.9 dB (law_error_db), which is why the model reads gm_in and gm_load at each control point.

Model parameters from the extracted run above:

| Parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| k, fit over the sweep | 0.167 | 0.139 | 0.178 | 0.197 |
| a (1/V) | 3.12 | 3.23 | 2.86 | 3.06 |
| Vov0 = 1/a (mV) | 320 | 310 | 349 | 327 |
| Effective k at vctl = +0.4 V | 0.219 | 0.150 | 0.219 | 0.298 |
| A0 = gm_in/gm_load at the centre (dB) | -0.02 | 0.77 | 0.70 | -0.67 |
| Fold split at maximum / minimum gain (dB) | -1.23 / -0.44 | -1.37 / -0.66 | -1.44 / -0.54 | -1.24 / -0.37 |
| Output loading gm_load R at maximum / minimum gain (dB) | -1.01 / -0.54 | -0.86 / -0.48 | -1.14 / -0.62 | -1.30 / -0.69 |
| rsil zero at maximum gain (MHz) | 753 | 845 | 574 | 723 |
| Output poles at maximum gain, f_0 (MHz) and Q | 885, 0.61 | 969, 0.61 | 675, 0.61 | 836, 0.60 |
| Fold pole at maximum gain (MHz) | 1963 | 2182 | 1538 | 1742 |
| Input coupling corner (MHz) | 1.62 | 1.02 | 1.36 | 2.73 |
| Gain at vctl = +0.4 / -0.4 V (dB) | 16.4 / -25.5 | 19.8 / -25.7 | 15.5 / -22.0 | 13.0 / -25.4 |
| Fit error, central 26 dB (dB) | 0.43 | 0.42 | 0.49 | 0.45 |
| Input noise at 100 MHz, maximum gain (nV/rtHz) | 5.62 | 3.94 | 7.40 | 7.70 |
| Output offset sigma, threshold mismatch (mV) | 4.3 | 5.1 | 4.0 | 3.6 |
| Largest gap to the transistors (dB) | 0.19 | 0.27 | 0.21 | 0.15 |

k here is read from the mirrored copies that the stages receive. The op bench of signoff/vga_op.toml reads the control pair's own branches at three points and gives an effective k of 0.088 to 0.107 and an end ratio of 8.2 to 12.1. The model's records that are too long for CI are in doc/records: the law on a fine control grid (gain_law.md, written by `make record-gain-law`), the noise spectrum from 30 MHz to 1 GHz (noise.md, `make record-noise`) and offset statistics (offset.md, `make record-offset`). On the fine grid of 801 points the model's gain rises at every step at every locked corner, with a fit error of 0.49 to 0.55 dB. At ss_hot, where the noise row is judged at 100 MHz, the model's input noise is 7.94 nV/rtHz at 30 MHz, 7.28 at 300 MHz and 8.49 at 1 GHz.

The planted slip offset_width_slip (tests/faults/offset_width_slip.patch) draws the control pair's offset devices M15o and M16o at twice their width. On a copy of commit af7167f (the circuit of be5f5fe) with the patch, `signoff sim signoff/vga.toml model` gave k of 0.271 at tt (0.167 without it) and 0.298 at ff_hot (0.197), and the model's gain at vctl = +0.4 V fell to 11.67 dB at ff_hot. The transistors follow it, so model_agreement still holds (0.14 dB at ff_hot), and the slip is caught by gain_max, 11.80 dB at ff_hot in the faults check of the extracted run.

## Gain-step settling

The function bench steps the control from minimum to maximum gain with a 100 MHz tone at the input, and prints the time after the step until the tone's amplitude stays within 0.5 dB of its final value: 157 ns at tt, 174 ns at ss_cold, 79 ns at ss_hot and 164 ns at ff_hot on the extracted run. The step drops stage 1's output common mode, which the coupling passes to stage 2 (review finding F5). A fast AGC loop must allow for it. No row judges it.

## Supply rejection

Ripple on vdd reaches the outputs mostly as common mode. On the extracted core at tt, from `make` (the supply_rejection deck of benches/characterise.toml, with the circuit of commit be5f5fe), the figures at 100 MHz are:

| Control | Supply to output common mode | Supply to differential output | Signal gain | Rejection at the differential output |
|---|---|---|---|---|
| vctl = +0.4 V | -18.6 dB | -63.7 dB | 16.6 dB | 80 dB |
| vctl = -0.4 V | -15.0 dB | -73.7 dB | -25.4 dB | 48 dB |

The schematic is symmetric and passes no ripple to the differential output. The extraction's wiring capacitance differs between the two sides, which gives the differential figures above; they rise by 10 to 25 dB a decade towards 1 GHz. Mismatch of the devices adds to them and was not simulated here.

## Response away from maximum gain

Each load's rsil has an NMOS triode (Mtp, Mtn, 9/0.5 um) beside it, coupled to the output and to the load gate by two 3 pF cap_cmim and held at 0 V by a 54 kohm rhigh. Its gate sits at the Vgs of a replica load (Mrd, Mdd) at 1/20 of the load current, so its conductance is a fixed fraction of gm_load at every gain, corner and inversion level, and the damping of the active inductor holds as the gain falls. On the extracted core (`signoff sim` runs of the response bench on the circuit of commit 7690b93) the largest rise of the gain above its 100 MHz value, from 100 MHz to 3 GHz, is:

The table gives the largest rise of the gain above its 100 MHz value from 100 MHz to 3 GHz, on the extraction of commit 27713b7 (response bench, signoff sim at each condition), with rsil at 300 um.

| Condition | vctl = +0.4 V | vctl = 0 | vctl = -0.4 V |
|---|---|---|---|
| tt | 0.00 dB | 0.72 dB | 1.43 dB |
| ss_cold | 0.03 dB | 0.64 dB | 0.95 dB |
| ss_hot | 0.00 dB | 0.58 dB | 1.26 dB |
| ff_hot | 0.00 dB | 0.59 dB | 1.41 dB |
| worst crossing (ff, 1.32 V, 85 C, wcs) | 0.05 dB | 0.92 dB | 1.69 dB |

Before the damping the rise was 7.4 dB at vctl = 0 and 13.2 dB at vctl = -0.4 V at tt, and 18.0 dB at ff, 1.32 V, -40 C, wcs. The rows peaking_max, peaking_mid and peaking_min bound it at 3 dB. The triode path's caps add about 0.4 dB a stage to the gain at 100 MHz at minimum gain. The band at maximum gain follows gm_load over the output capacitance, so it is least at hot, slow conditions at 1.08 V (257 MHz at ss, 1.08 V, 85 C, bcs on the extraction of commit 27713b7, in signoff/pending).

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

## Operating point at tt

First stage, per side, printed by the op bench of the extracted run's `signoff run signoff/vga_op.toml`, which simulates the schematics at 1.2 V and 27 C, because an extraction renumbers the devices that it reads. The extraction adds only capacitance, so the DC point is the same.

| Quantity | vctl = +0.4 V | vctl = 0 | vctl = -0.4 V |
|---|---|---|---|
| Input device current | 454 uA | 191 uA | 50 uA |
| Load current | 80 uA | 248 uA | 515 uA |
| Input gm | 4.1 mS | 2.4 mS | 0.96 mS |
| Load overdrive | 0.082 V | 0.17 V | 0.26 V |
| Output common mode | 0.36 V | 0.45 V | 0.54 V |

The cascode bleed adds 8% of the input current through the common-gate device, 36 uA at maximum gain. The currents scale with the device factor K over the corners while the overdrives hold, because the control overdrive Vov0 is set by a resistor drop. The op bench prints Vov0 and I_R at every corner: 300 mV and 17.1 uA at tt, 303 mV and 24.4 uA at ss_cold, 329 mV and 14.0 uA at ss_hot, 292 mV and 12.5 uA at ff_hot.

## Noise contributions

At ss_hot and maximum gain the largest input-referred contributions, from the noise bench on the schematic of commit 8ea4bd3, are the first stage's input devices (2.47 nV/rtHz each), its rsil load resistors (2.33 each), its load-current fold parts (1.65 each) and its load devices (1.48 each), of 7.37 nV/rtHz in all. On the extraction the same bench names each finger apart, so its list is one of fingers (1.19 nV/rtHz each for the largest), with 7.42 nV/rtHz in all.

## Curves

The curves are written by `make` (capvega/characterise.py) from its own `signoff sim` runs on the extracted core, made on 2026-12-23 with the circuit of commit be5f5fe, and the layout pictures by `make layout-plots`.

Gain at 100 MHz against control at the four locked corners, transistors as dots and the model dashed:

![gain against control](plots/gain_vs_control.png)

Response at maximum, centre and minimum gain at tt:

![frequency response](plots/frequency_response.png)

Input-referred noise at maximum gain at ss_hot and tt:

![noise](plots/noise.png)

Output amplitude against input amplitude at maximum gain at ss_cold and ss_hot, where the compression row is judged:

![compression](plots/compression.png)

Loop gain and phase of both CMFB loops and the control common-mode loop at both gain ends, tt:

![loop gain](plots/cmfb_loop.png)

Supply ripple at the output common mode and the differential output, tt:

![supply rejection](plots/supply_rejection.png)

Layout of the drawn cells:

![vga_stage](plots/layout_vga_stage.png)
![vga_cmfb](plots/layout_vga_cmfb.png)
![vga_coupling](plots/layout_vga_coupling.png)
![vga_ctrl](plots/layout_vga_ctrl.png)
![vga_ctlfb](plots/layout_vga_ctlfb.png)
