# VGA datasheet

The VGA gives a continuous, dB-linear gain from below -20 dB to above +12 dB at 100 MHz, set by a differential control voltage, with a 1-dB passband above 300 MHz at maximum gain. It runs from the 1.2 V core supply of IHP SG13G2. It draws up to 3.18 mA at typical conditions (3.19 mA with the control common mode 50 mV off vctlcm), and more at cold, where no row bounds the current. It is two folded-cascode stages with NMOS active-inductor loads, each load damped by an NMOS triode that follows its transconductance also through a control step, AC-coupled, each with its own common-mode feedback, and a control-current generator whose square-law pair sets the tail and load currents of both stages. No trim is used.

Each table names the run and the netlist that its figures come from. Every figure is of the circuit of commit ef0c0ff, whose stage carries the damping replica on the triode's nodes. There are three sources. The extracted core is vga_coupling, vga_cmfb, vga_stage, vga_ctrl and vga_ctlfb simulated from their Magic extraction (capacitance only) with vga_bias as a schematic. The schematics are every cell from xschem, where the drawn cells carry no estimated wire loads since their layout exists; they serve the operating point, whose bench reads devices by name. The model is capvega/model.py with its parameters from block simulations of the extracted core at the same corner.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |
| inp, inn | input | differential signal, AC-coupled inside (2 pF and 43 kohm to vcmi, corner 1.0 to 2.7 MHz over the corners), so the source sets no DC level |
| outp, outn | output | differential signal. The DC level is the load's gate-source voltage, 0.37 V at maximum gain, 0.46 V at the centre and 0.55 V at minimum gain at tt (0.29 to 0.46 V at maximum gain and 0.48 to 0.64 V at minimum gain over the locked corners), so the next block must AC-couple, as a second VGA does |
| vctlp, vctln | input | gain control, vctl = vctlp - vctln from -0.4 V (minimum gain) to +0.4 V (maximum gain), centred on vctlcm. A common-mode loop inside holds the control pair's gates on its own reference, so the driver's common mode may be 50 mV off vctlcm either way. Each pin returns the loop's level-shift current (about 12 uA at tt, 9 to 14 uA over the locked corners and the control range with the common mode on vctlcm), which the driver must sink |
| vctlcm | output | control common-mode reference (0.36 V at tt, 0.27 to 0.45 V over the locked corners), a tap of the internal reference resistor about 110 mV below the pair's gate level, with about 13 kohm output resistance. Its DC load must stay below 0.1 uA (a MOS gate or an amplifier input) |
| iref | input | 20 uA reference current sunk into the IP, a fixed bench current. It feeds the bias mirrors, the vcg and vcmi levels, the CMFB tails and the weak-inversion reference that sets the control overdrive Vov0. That reference's current is UT ln(8 I1/I)/R_rsil with I1 taken from iref, and Vov0 is its drop across rppd and rhigh, so the slope of the gain law follows a ratio of resistors rather than the sheets or the supply, and follows iref through the logarithm. What follows iref is given under the operating conditions. The stage currents scale with the device factor K, so the band at maximum gain is least at hot, slow conditions at 1.08 V (see signoff/pending) |

The DC levels and pin currents are from operating points of the schematics of commit 9a8181a (the op bench of signoff/vga_op.toml, and copies of it that print the control pins' currents).

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Source | 50 ohm in each input leg |
| Load | the input of a second VGA: every whole-VGA bench loads the output with the VGA up to its first stage and second coupling on its own supply (benches/load.sp), with its own bias and control generators (vga_load) in the compression, recovery and CMFB benches, and biased from the VGA's own lines through ideal buffers (vga_load_buffered) in the others |
| Control | vctl from -0.4 to +0.4 V, common mode within 50 mV of vctlcm, each leg driven through 1 kohm |
| Reference current | iref at 20 uA. Every row is met at that value. The gain span, the band at maximum gain and the supply current follow iref, and with iref 10% low the band at maximum gain falls under 300 MHz at ss_hot |

## Results

The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, resistors and capacitors wcs), ss_hot (ss, 1.08 V, 85 C, wcs) and ff_hot (ff, 1.32 V, 85 C, bcs). The table gives the worst figure over them, with the mismatch rows over 30 fixed-seed samples.

* Extracted: `signoff run signoff/vga.toml`, made by `make test` in a clean clone of commit ebf075a (the circuit of ef0c0ff) on 2026-12-24 (SIGNOFF PASS).
* Model: the model bench of the same run, whose blocks are simulated from their extraction; its parameters below are from `make records` on commit d1c0b98, which gave the same agreement (0.15 to 0.25 dB).
* benches/schematic.toml judges the same rows with every cell from its schematic; for this circuit only its offset deck was run (below).

| Figure | Limit | Extracted | Model | Worst corner |
|---|---|---|---|---|
| Gain at vctl = +0.4 V, 100 MHz | at least 12 dB | 14.13 dB | 14.03 dB | ff_hot |
| Gain at vctl = -0.4 V, 100 MHz | at most -20 dB | -25.50 dB | -25.33 dB | ff_hot |
| Gain rises at every control step | every step | yes | | every corner |
| Gain span in transient from power-up, typical | at least 32 dB | 43.8 dB | | tt |
| Gain span in transient from power-up | at least 32 dB | 39.7 dB | | ff_hot |
| Error from a dB-linear fit at the 41 sweep points, central 26 dB | at most 1 dB | 0.49 dB | 0.50 dB | ss_cold |
| 1-dB band from 30 MHz at maximum gain | at least 300 MHz | 320 MHz | | ss_hot |
| Output 1-dB compression at maximum gain | at least 0.3 Vppd | 0.53 Vppd | | ss_hot |
| Input noise at 100 MHz, maximum gain | at most 8 nV/rtHz | 7.40 nV/rtHz | 7.42 nV/rtHz | ss_hot |
| Monotonic gain under mismatch | every sample | every sample | | ss_cold |
| Gain range under mismatch | at least 28 dB | 42.7 dB | | ss_cold |
| Output offset sigma at maximum gain | at most 20 mV | 3.9 mV, the sigma of the 30 fixed draws, which read low (the schematics' 6.54 mV is the estimate to design with) | 4.5 mV | ss_cold |
| Supply current, worst control setting | at most 3.5 mA | 3.18 mA | | tt |
| Loop phase margin, both CMFB loops and the control loop, both gain ends | at least 45 deg | 61.2 deg | | ss_cold |
| Model against transistors, 41-point sweep | at most 0.5 dB | 0.25 dB | | ff_hot |
| Largest rise above the 100 MHz gain, vctl = -0.4 V (project row) | at most 3 dB | 1.83 dB | | ff_hot |
| Recovery after a full control step (project row) | at most 100 ns | 100 ns | | every corner |
| Stretch: 1-dB band to 500 MHz | at least 500 MHz | 320 MHz (missed) | | ss_hot |
| Stretch: gain range of 40 dB | at least 40 dB | 39.6 dB (missed) | | ff_hot |

The fit error is the largest gap between the gain and its least-squares line at those of the 41 control points, 20 mV apart, that lie within 13 dB of the middle of the span. The ends of the central 26 dB, up to one step on each side, fall between those points and are not judged, and the error is largest there (see the model's fine grid below).

The model's offset takes threshold mismatch alone. The 30 transistor samples draw every device's threshold and current factor, the replica halves, sinks and triodes among them, but the damping path reaches the output only through its caps, so those devices cannot move the offset (see the damping path below). The extracted offset figures are the sigma of the offset bench's 30 fixed-seed draws, and this set of draws reads low. The extraction renumbered every device when the stage was redrawn, so the same seeds draw other values than in earlier runs, which read up to 7.0 mV on the previous circuit (the CI run of commit 27713b7). The gap comes from the draw set. Run again on the same extraction, the 30 draws give the same offsets draw by draw, and further draws hold larger ones. The 6.54 mV in the table is from 30 samples at ss_cold on the schematics of the same circuit (`signoff sim benches/schematic.toml offset`). The row holds with either figure. A blank model cell is a figure that the model does not compute.

Extracted, at each corner:

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Gain at vctl = +0.4 V (dB) | at least 12 | 16.77 | 18.26 | 15.84 | 14.13 |
| Gain at vctl = -0.4 V (dB) | at most -20 | -26.98 | -27.70 | -26.11 | -25.50 |
| Gain span from power-up, transient (dB) | at least 32 | 43.8 | 44.7 | 41.6 | 39.7 |
| Fit error at the 41 sweep points, central 26 dB (dB) | at most 1 | 0.39 | 0.49 | 0.46 | 0.43 |
| 1-dB band from 30 MHz at maximum gain (MHz) | at least 300 | 480 | 583 | 320 | 402 |
| Output 1-dB compression at maximum gain (Vppd) | at least 0.3 | | 0.69 | 0.53 | |
| Input noise at 100 MHz, maximum gain (nV/rtHz) | at most 8 | | | 7.40 | |
| Output offset sigma, 30 fixed draws, which read low (mV) | at most 20 | 3.7 | 3.9 | 3.5 | 3.4 |
| Supply current, worst control setting (mA) | at most 3.5 | 3.18 | | | |
| Loop phase margin (deg) | at least 45 | 65.3 | 61.2 | 65.6 | 70.9 |
| Model against transistors (dB) | at most 0.5 | 0.15 | 0.17 | 0.22 | 0.25 |
| Largest rise, vctl = +0.4 / 0 / -0.4 V (dB) | at most 3 | 0.03 / 0.98 / 1.76 | 0.01 / 0.77 / 1.26 | 0.00 / 0.74 / 1.57 | 0.01 / 0.97 / 1.83 |
| Recovery after a control step (ns) | at most 100 | 100 | 100 | 100 | 100 |
| Stretch: gain range (dB) | at least 40 | 43.7 | 46.0 | 42.0 | 39.6 |

Blank cells are corners that the specification does not judge for that figure. With the control common mode 50 mV above or below vctlcm, gain_max is 16.76 and 16.79 dB at tt and 14.12 and 14.14 dB at ff_hot, gain_min is -25.42 dB or less, and the supply is 3.19 mA or less. The crossings of the ranges, which no locked corner covers, are recorded in doc/crossings.rst, where the band at maximum gain misses 300 MHz at three slow or hot crossings at 1.08 V (signoff/pending).

## Model

capvega/model.py describes each stage by the equations of the design, and the model bench (capvega/model_bench.py, `signoff sim signoff/vga.toml model`) takes every parameter from block simulations at the same corner, never from the whole VGA that it is compared with. Per stage, at control x = vctl/2:

* gain A(x, f) = gm_in s / (1 + jf/f_fold) times Z(f), with Z(f) = R (1 + j 2 pi f t_z) / (1 + jf/(Q f_0) - (f/f_0)^2), the active inductor's zero (time constant t_z, 0 where the fit finds no zero) and the output poles;
* split s = g_k / (g_k + g_fold + g_ds,in), with g_k = (gm + gmb + gds) / (1 + gds R) of the common-gate device and each degenerated fold source's gds divided by 1 + (gm + gmb + gds) R_s;
* coupling H(f) = d (jf/f_c) / (1 + jf/f_c);
* the VGA is H_in A H_next A, two stages each loaded by the next input.

The blocks are vga_ctrl with its loop and bias, swept over the 41 control points (I_A and I_B through copies of the vtn and vlp diodes, which give k and a), and one vga_stage with its CMFB and input coupling, loaded by the next stage's coupling and input. The stage's operating point at each control point gives gm_in, gm_load, the split and the fold sources, and its AC response from 30 MHz to 300 MHz gives R, the zero, the poles and the fold pole (from 10 MHz to 3 GHz, both couplings). Above about 300 MHz the damping triode's path through its caps adds a pole-zero pair to the load that this form does not carry, and below about 30 MHz the replica halves and sinks on the triode's nodes still lift the impedance by a few percent, so the model holds within the band and not outside it. Its .noise at maximum gain gives the input noise, and the offset comes from Pelgrom's law on each matched pair of the last stage (AVT 3.9 mV um NMOS, 2.2 mV um PMOS), referred through the gm ratios and multiplied by its DC gain.

The control law ((k + (1 + ax)^2)/(k + (1 - ax)^2))^(1/2) fits the control currents within 0.2 to 1.0 dB a stage, but the stage gain is gm_in/gm_load, and the velocity-saturated input and the loads in moderate inversion at maximum gain do not follow the square root of their currents. The same chain with the bare law in place of the stages' gm ratio misses the transistors by 3.6 to 4.6 dB (law_error_db), which is why the model reads gm_in and gm_load at each control point.

Model parameters from `make records` on commit d1c0b98 (the model bench at each corner on the extracted core):

| Parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| k, fit over the sweep | 0.169 | 0.140 | 0.182 | 0.199 |
| a (1/V) | 3.28 | 3.35 | 3.19 | 3.15 |
| Vov0 = 1/a (mV) | 305 | 298 | 313 | 318 |
| Effective k at vctl = +0.4 V | 0.223 | 0.157 | 0.230 | 0.301 |
| A0 = gm_in/gm_load at the centre (dB) | -0.56 | -0.38 | -0.31 | -0.54 |
| Fold split at maximum / minimum gain (dB) | -1.24 / -0.45 | -1.22 / -0.81 | -1.45 / -0.51 | -1.37 / -0.38 |
| Output loading gm_load R at maximum / minimum gain (dB) | -0.88 / 0.38 | -0.56 / 0.49 | -1.15 / -0.03 | -1.34 / 0.16 |
| Load zero at maximum gain, t_z (ps) | 0 (none to 300 MHz) | 0 (none) | 105 (1.5 GHz) | 0 (none) |
| Output poles at maximum gain, f_0 (MHz) and Q | 1484, 0.72 | 1996, 0.67 | 754, 0.66 | 1337, 0.67 |
| Fold pole at maximum gain (MHz) | 1745 | 2133 | 1269 | 1490 |
| Input coupling corner (MHz) | 1.62 | 1.02 | 1.36 | 2.72 |
| Gain at vctl = +0.4 / -0.4 V (dB) | 16.7 / -26.9 | 18.1 / -27.8 | 15.6 / -26.0 | 14.0 / -25.3 |
| Fit error at the 41 sweep points, central 26 dB (dB) | 0.47 | 0.50 | 0.48 | 0.54 |
| Input noise at 100 MHz, maximum gain (nV/rtHz) | 5.55 | 4.00 | 7.42 | 7.45 |
| Output offset sigma, threshold mismatch (mV) | 4.1 | 4.5 | 3.9 | 3.6 |
| Largest gap to the transistors (dB) | 0.15 | 0.17 | 0.22 | 0.25 |

The fits now start at 30 MHz, and up to 300 MHz the load at maximum gain shows no zero at three corners, so its poles are fitted alone there (design notes, "Model missed by 0.56 dB after the replica halves").

k here is read from the mirrored copies that the stages receive. The op bench of signoff/vga_op.toml reads the control pair's own branches at three points and gives an effective k of 0.082 to 0.097 and an end ratio of 9.0 to 12.2 (schematics of commit 9a8181a). The model's records that are too long for CI are in doc/records: the law on a fine control grid (gain_law.md, written by `make record-gain-law`), the noise spectrum from 30 MHz to 1 GHz (noise.md, `make record-noise`) and offset statistics (offset.md, `make record-offset`). On the fine grid of 801 points the model's gain rises at every step at every locked corner, with a fit error of 0.53 to 0.58 dB over the whole central 26 dB. At ss_hot, where the noise row is judged at 100 MHz, the model's input noise is 8.06 nV/rtHz at 30 MHz, 7.37 at 300 MHz and 10.23 at 1 GHz.

The planted slip offset_width_slip (tests/faults/offset_width_slip.patch) draws the control pair's offset devices M15o and M16o at twice their width, which raises k; CI applies it to a copy and signoff/vga_core.toml catches it by control_k.

## Gain-step settling

The function bench steps the control from minimum to maximum gain with a 100 MHz tone at the input, and prints the time after the step until the tone's amplitude stays within 0.5 dB of its final value: 137 ns at tt, 143 ns at ss_cold, 107 ns at ss_hot and 108 ns at ff_hot (extracted run above). The step drops stage 1's output common mode, which the coupling passes to stage 2 (review finding F5). A fast AGC loop must allow for it. No row judges it.

## Damping through a control step

A step of the control moves the output common mode by about 0.18 V (0.37 to 0.55 V at tt), and the damping caps carry that step onto the triode's nodes. The triode's gate follows those nodes, because the replica diode is split in two halves whose sources are the nodes themselves, so the damping holds through the step. The recovery bench (benches/recovery.sp) steps the control between its ends in 2 ns, either way, then steps the input by 20 mV differential at 20, 50, 100, 200 and 300 ns after it, and compares each step's overshoot with that of the same step on the settled gain. The recovery time is the first of those delays from which every later step lies within 5 points of the settled overshoot. The row recovery bounds it at 100 ns.

| Corner | Settled overshoot at maximum / minimum gain | After a step to minimum gain, at 50 / 100 ns | After a step to maximum gain, at 50 / 100 ns | Recovery |
|---|---|---|---|---|
| tt | 1.8% / 21.4% | 28.8% / 22.1% | 20.7% / 5.7% | 100 ns |
| ss_cold | 3.7% / 7.9% | 11.0% / 8.2% | 12.7% / 1.6% | 100 ns |
| ss_hot | 4.3% / 21.7% | 25.1% / 22.7% | 25.2% / 9.0% | 100 ns |
| ff_hot | 14.4% / 31.6% | 47.7% / 32.7% | 29.3% / 15.0% | 100 ns |

These are from the extracted run above. After a step to maximum gain the overshoot at 100 ns lies 0.6 to 4.7 points from the settled one, least at ss_hot. That part of the settling is not the triode's nodes: a replica of the whole load current and ideal sinks, each tried on an edited extraction, did not move it (design notes). At the crossing ff_cold_wcs (ff, 1.32 V, -40 C, wcs) it is slower still: after a step to maximum gain the overshoot stays 5 to 8 points over the settled 3.3% up to the last step at 300 ns, so the bench prints 310 ns there (doc/crossings.rst). It follows the common mode that the interstage couplings carry after a control step, and no row judges the crossings for it. Before this circuit a step 100 ns after a step to minimum gain overshot 119% against 36% settled at tt.

## Input compression at minimum gain

A receiver's VGA takes its largest inputs at minimum gain, where the first input pair runs at its least tail current. The compression_min deck of benches/characterise.toml holds the control at -0.4 V and steps a 100 MHz tone as the compression bench does. On the extracted core (`signoff sim benches/characterise.toml compression_min` at each corner on commit 9a8181a):

| Corner | Small-signal gain | Input 1-dB compression | Output 1-dB compression |
|---|---|---|---|
| tt | -26.99 dB | 0.172 Vppd | 6.9 mVppd |
| ss_cold | -27.71 dB | 0.153 Vppd | 5.6 mVppd |
| ss_hot | -26.12 dB | 0.184 Vppd | 8.1 mVppd |
| ff_hot | -25.51 dB | 0.195 Vppd | 9.2 mVppd |

No row judges it. The input range at minimum gain is left to the design of the AGC.

## Supply rejection

Ripple on vdd reaches the outputs mostly as common mode. On the extracted core at tt, from `make` (the supply_rejection deck of benches/characterise.toml, commit d1c0b98), the figures at 100 MHz are:

| Control | Supply to output common mode | Supply to differential output | Signal gain | Rejection at the differential output |
|---|---|---|---|---|
| vctl = +0.4 V | -19.2 dB | -62.4 dB | 16.8 dB | 79 dB |
| vctl = -0.4 V | -14.6 dB | -73.8 dB | -27.0 dB | 47 dB |

The schematic is symmetric and passes no ripple to the differential output. The extraction's wiring capacitance differs between the two sides, which gives the differential figures above; they rise by about 10 dB a decade towards 1 GHz. Mismatch of the devices adds to them and was not simulated here.

## Response away from maximum gain

Each load's rsil has an NMOS triode beside it (Mtp, Mtn, 8.4/0.5 um in two fingers), coupled to the output and to the load gate by two 3 pF cap_cmim. Its gate sits one replica Vgs above its own nodes: the replica PMOS Mrd copies the load current at about 1/20 into two half diodes (Mdp, Mdn, 0.6/0.5 um) whose sources are the triode's nodes, and a second copy (Mrs) into the diode Mq drives the sinks Msp and Msn (0.65/0.5 um) that take the halves' current back off those nodes, which a 108 kohm rhigh holds near ground (0.07 to 0.22 V at tt). The triode's conductance is then a fixed fraction of gm_load at every gain, corner and inversion level, so the damping of the active inductor holds as the gain falls. The table gives the largest rise of the gain above its 100 MHz value from 100 MHz to 3 GHz (response bench, extracted run above, and `make crossings` on commit 65a2384 for the worst crossing):

| Condition | vctl = +0.4 V | vctl = 0 | vctl = -0.4 V |
|---|---|---|---|
| tt | 0.03 dB | 0.98 dB | 1.76 dB |
| ss_cold | 0.01 dB | 0.77 dB | 1.26 dB |
| ss_hot | 0.00 dB | 0.74 dB | 1.57 dB |
| ff_hot | 0.01 dB | 0.97 dB | 1.83 dB |
| worst crossing (ff_hot_wcs: ff, 1.32 V, 85 C, wcs) | 0.27 dB | 1.44 dB | 2.26 dB |

Before the damping the rise was 7.4 dB at vctl = 0 and 13.2 dB at vctl = -0.4 V at tt, and 18.0 dB at ff, 1.32 V, -40 C, wcs. The rows peaking_max, peaking_mid and peaking_min bound it at 3 dB. The band at maximum gain follows gm_load over the output capacitance, so it is least at hot, slow conditions at 1.08 V (251 MHz at ss, 1.08 V, 85 C, bcs, in signoff/pending).

## Damping path: area, replica and mismatch

The four damping caps take 7,992 um2 of the stage's 22,555 um2 box (35%), from `make mim-area` on the drawn stage. The replica copies only the share of the load current that the vlp-gated fold part Mfbp carries, so it runs below the load's current density: the op bench of signoff/vga_op.toml prints the replica's density against the loads' as 0.83, 0.80, 0.79 and 0.86 at maximum gain and 0.87, 0.82, 0.84 and 0.89 at minimum gain at tt, ss_cold, ss_hot and ff_hot (schematics of commit 9a8181a). The triodes are sized for that share.

The offset bench's samples draw mismatch on the replica, its sinks and the triodes with every other device, but the damping path is AC-coupled and cannot move the offset. Its mismatch shows in the response instead: over 10 fixed-seed samples at tt (response deck of benches/characterise.toml with `--samples 10`, extraction of commit 9a8181a) the rise at vctl = -0.4 V runs from 1.59 to 1.97 dB, at vctl = 0 from 0.77 to 1.21 dB and at maximum gain from 0 to 0.14 dB.

## Wiring budget of the stage

The passband at maximum gain is set by the stage's fold nodes (fp, fn), its outputs, its input gates and its load gates. The table gives the capacitance that each node of both stages can take on top of the drawn stage's extraction before the 1-dB band at ss_hot falls to 300 MHz, for the wiring between the blocks that is not yet drawn. It was measured on the extraction of commit ef0c0ff (320 MHz at ss_hot with no extra load) by adding the capacitance to the node, in both stages, in copies of the band deck.

| Node | Budget |
|---|---|
| Fold node alone (fp, fn) | about 40 fF (301 MHz at 40 fF) |
| Output alone (outp, outn) | about 13 fF (305 MHz at 10 fF, 290 MHz at 20 fF) |
| Fold node and output together | about 10 fF each (300 MHz at 10 fF each) |
| Stage input gate (inp, inn) | about 15 fF (306 MHz at 10 fF, 293 MHz at 20 fF) |
| Load gate (glp, gln) | over 40 fF (350 MHz at 40 fF) |

Capacitance on the load gates lowers the active inductor's zero, so the band rises and the response peaks more; the peaking rows would bound it there, and the response with those loads was not run. At the crossings with bcs resistors and hot or slow devices the band is under 300 MHz with no extra load at all (see signoff/pending).

## Operating point at tt

First stage, per side, printed by the op bench of signoff/vga_op.toml on the schematics of commit 9a8181a at 1.2 V and 27 C (`signoff sim signoff/vga_op.toml op`), because an extraction renumbers the devices that it reads. The extraction adds only capacitance, so the DC point is the same.

| Quantity | vctl = +0.4 V | vctl = 0 | vctl = -0.4 V |
|---|---|---|---|
| Input device current | 448 uA | 185 uA | 48 uA |
| Load current | 89 uA | 279 uA | 586 uA |
| Input gm | 4.3 mS | 2.5 mS | 0.96 mS |
| Load overdrive | 0.089 V | 0.18 V | 0.27 V |
| Output common mode | 0.37 V | 0.46 V | 0.55 V |

The cascode bleed adds 8% of the input current through the common-gate device, about 36 uA at maximum gain. The currents scale with the device factor K over the corners while the overdrives hold, because the control overdrive Vov0 follows a ratio of resistors. The op bench prints Vov0 and the reference current at every corner: 296 mV and 16.7 uA at tt, 301 mV and 24.1 uA at ss_cold, 300 mV and 11.8 uA at ss_hot, 296 mV and 12.8 uA at ff_hot.

## Noise contributions

At ss_hot and maximum gain the largest input-referred contributions, from the noise bench on the schematics of commit d1c0b98 (`signoff sim benches/schematic.toml noise`), are the first stage's input devices (2.46 nV/rtHz each), its damping triodes (1.72 each), its trim fold parts (1.62 each) and its load-current fold parts (1.58 each), of 7.36 nV/rtHz in all, so the two triodes take 11% of the noise power. On the extraction the same bench names each finger apart, so its list is one of fingers (the fold degeneration rppd at 1.27 nV/rtHz each and the triode fingers at 1.20 each for the largest), with 7.40 nV/rtHz in all.

## Curves

The curves are written by `make` (capvega/characterise.py) from its own `signoff sim` runs on the extracted core, made on 2026-12-24 from commit d1c0b98 (the circuit of ef0c0ff). The gain curve comes from a second run, `make characterise CURVES=gain_vs_control` on commit ccbb415 (the same circuit), because the model runs of the first were stopped. The layout pictures are written by `make layout-plots` from the drawn cells of ef0c0ff.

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
