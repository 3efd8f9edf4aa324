# capvega VGA

A two-stage dB-linear variable gain amplifier for the IF strip of an ultra-wideband receiver, on IHP SG13G2 at 1.2 V. Each stage is a folded-cascode transconductor whose NMOS input pair drives the sources of PMOS common-gate devices, loaded by NMOS active inductors (an rsil resistor from drain to gate), so its gain is gm_in/gm_load and the fold node sees no Miller multiplication. Beside each rsil an NMOS triode, AC-coupled through two cap_cmim so that its source and drain sit near ground, takes its gate from a replica of the load at about 1/20 of its current. The replica's diode is split in two halves whose sources are the triode's own nodes, and a mirrored sink takes their current off those nodes, so the triode's gate stays one replica Vgs above its channel also while a control step moves the output common mode and the caps carry that step onto the triode. Its conductance is then a fixed fraction of the load's gm at every gain, corner and inversion level, so the active inductor's damping holds from maximum to minimum gain and within 100 ns of a full control step. A square-law control pair programs the tail and load currents so that each stage follows ((k + (1 + ax)^2)/(k + (1 - ax)^2))^(1/2) with k near 0.1 (0.14 to 0.20 as built, fitted to the control currents by the model bench). The two stages are AC-coupled through cap_cmim and rhigh, and each has its own common-mode feedback that holds the load at its programmed current. A small NMOS sink at each output takes 8% of the input current through the common-gate device, which raises the fold pole and the output swing at maximum gain. The control pair's overdrive Vov0 is the drop of a current I = UT ln(8 I1/I)/R_rsil across rppd and a little rhigh, where the current comes from a weak-inversion pair fed from iref over rsil, so the slope of the law follows a ratio of resistors rather than the rppd sheet, the supply or the temperature, and follows iref through the logarithm. Every replica of the load-current line vlp is 0.5 um long, so the load current follows the control current rather than the supply, and the stages' short feed-forward fold parts take their gate from a short diode of their own (vlf). A common-mode loop in the control generator (vga_ctrl with its error amplifier vga_ctlfb) holds the control pair's gates on the generator's own reference, so the gain law does not follow the common mode of the control driver.

```
            vga_coupling      vga_stage        vga_coupling      vga_stage
 inp/inn ──▶ cmim + rhigh ──▶ gm1 ─┬─ loads ──▶ cmim + rhigh ──▶ gm2 ─┬─ loads ──▶ outp/outn
                 ▲               ▲ │    ▲            ▲               ▲ │    ▲
               vcmi      vtn,vfa,vlp   vcmfb1        vcmi    vtn,vfa,vlp   vcmfb2
                                 vga_cmfb 1                          vga_cmfb 2
 vctlp/vctln ──▶ vga_ctrl ⇄ vga_ctlfb ──▶ vtn, vfa, vlp, vlf, vrp, vctlcm    iref ──▶ vga_bias ──▶ vbp, vcg, vcmi
```

The ports, operating conditions and the full results are in the [datasheet](doc/datasheet.md). The design review of the plan and the cases that the circuit was checked against are in [doc/design_review.rst](doc/design_review.rst), and the failures met while designing are in [doc/design_notes.rst](doc/design_notes.rst).

## Results

The table gives the worst figure of the extracted core over the locked corners tt, ss at 1.08 V and -40 C (ss_cold), ss at 1.08 V and 85 C (ss_hot) and ff at 1.32 V and 85 C (ff_hot), with the mismatch rows over 30 fixed-seed samples. It comes from the run `signoff run signoff/vga.toml` made by `make test` in a clean clone of commit ebf075a on 2026-12-24 (the circuit of this README, with the damping replica on the triode's nodes; the commits after it change documents only), with vga_coupling, vga_cmfb, vga_stage, vga_ctrl and vga_ctlfb simulated from their extraction (capacitance only) and vga_bias as a schematic. Its verdict was SIGNOFF PASS. The 27713b7 column is the same run on that commit, before the damping replica moved to the triode's nodes.

| Row | Limit | Extracted | Worst corner | 27713b7 |
|---|---|---|---|---|
| Gain span in transient from power-up, typical | at least 32 dB | 43.8 dB | tt | 43.8 dB |
| Gain span in transient from power-up | at least 32 dB | 39.7 dB | ff_hot | 39.6 dB |
| Gain at vctl = +0.4 V, 100 MHz | at least 12 dB | 14.13 dB | ff_hot | 14.52 dB |
| Gain at vctl = -0.4 V, 100 MHz | at most -20 dB | -25.50 dB | ff_hot | -25.10 dB |
| Gain rises at every control step | every step | every step | every corner | every step |
| 1-dB band from 30 MHz at maximum gain | at least 300 MHz | 320 MHz | ss_hot | 320 MHz |
| Error from a dB-linear fit at the 41 sweep points, central 26 dB | at most 1 dB | 0.49 dB | ss_cold | 0.49 dB |
| Output 1-dB compression at maximum gain | at least 0.3 Vppd | 0.53 Vppd | ss_hot | 0.51 Vppd |
| Input noise at 100 MHz, maximum gain | at most 8 nV/rtHz | 7.40 nV/rtHz | ss_hot | 7.36 nV/rtHz |
| Monotonic gain under mismatch | every sample | every sample | ss_cold | every sample |
| Gain range under mismatch | at least 28 dB | 42.7 dB | ss_cold | 43.3 dB |
| Output offset sigma at maximum gain | at most 20 mV | 3.9 mV, the sigma of the 30 fixed draws, which read low (the schematics' 6.54 mV is the estimate to design with) | ss_cold | 7.0 mV |
| Supply current, worst control setting | at most 3.5 mA | 3.18 mA | tt | 3.13 mA |
| Loop phase margin, CMFB of both stages and the control loop, both gain ends | at least 45 deg | 61.2 deg | ss_cold | 61.1 deg |
| Model against transistors, 41-point control sweep at 100 MHz | at most 0.5 dB | 0.25 dB | ff_hot | 0.32 dB |
| Largest rise above the 100 MHz gain, vctl = +0.4 V (project row) | at most 3 dB | 0.03 dB | tt | 0.03 dB |
| Largest rise above the 100 MHz gain, vctl = 0 (project row) | at most 3 dB | 0.98 dB | tt | 0.72 dB |
| Largest rise above the 100 MHz gain, vctl = -0.4 V (project row) | at most 3 dB | 1.83 dB | ff_hot | 1.43 dB |
| Recovery after a full control step (project row) | at most 100 ns | 100 ns | every corner | not judged (over 300 ns at tt) |
| Stretch: 1-dB band to 500 MHz | at least 500 MHz | 320 MHz (missed) | ss_hot | 320 MHz (missed) |
| Stretch: gain range of 40 dB | at least 40 dB | 39.6 dB (missed) | ff_hot | 39.6 dB (missed) |

The damping replica on the triode's nodes costs 0.39 dB of gain_max at ff_hot and some damping below maximum gain (1.83 against 1.43 dB of rise), because its halves load the triode's nodes and the triodes were narrowed to keep the band. The offset figure is the sigma of the bench's 30 fixed-seed draws. The extraction renumbered every device, so the same seeds draw other values than before, and this set reads low. The draw set is the cause of the gap (design notes).

The fit error is judged at those of the 41 control points, 20 mV apart, that lie within 13 dB of the middle of the span, so the ends of the central 26 dB, where the error is largest, are not judged (datasheet, results). Every row is met with iref at 20 uA. The gain span and the band at maximum gain follow iref, and with iref 10% low the band at maximum gain falls under 300 MHz at ss_hot (datasheet, operating conditions).

The project's own rows of signoff/vga.toml hold on the extraction at tt and ff_hot with the control common mode 50 mV above and below vctlcm: gain_max 14.12 dB or more, gain_min -25.42 dB or less and supply 3.19 mA or less. Each drawn cell passes DRC and LVS in signoff/vga_core.toml, with a short bench of its own (SIGNOFF PASS in that run), the planted layout fault (the CMFB error pair drawn AABB) is caught by LVS, and offset_width_slip is caught by control_k. The operating point of every stage device, the CMFB tails and the fold parts under mismatch are judged on the schematics in signoff/vga_op.toml, because an extraction renumbers the devices that the op bench reads. The crossings of the ranges are judged in signoff/vga_crossings.toml on the extraction; the planted tail-width fault is caught there by crossing_gain_max. Its verdict is SIGNOFF OPEN: every row holds at every crossing (gain_max 14.19 dB or more, gain_min -24.02 dB or less, peaking 2.26 dB or less, loop margin 59.2 degrees or more, noise 7.72 nV/rtHz at ss, 1.08 V, 85 C, bcs) except the band at maximum gain at three slow or hot crossings at 1.08 V (251, 280 and 294 MHz). That row is the one entry of [signoff/pending](signoff/pending), which CI prints, with its cause and six attempt records in doc/attempts. The compression, function and recovery benches are run at the crossings by `make crossings`, whose record doc/crossings.rst was remade for this circuit; there the recovery after a step to maximum gain takes longer than 300 ns at ff_cold_wcs, which follows the interstage couplings (design notes) and which no row judges at the crossings. The offset and supply benches are not run at the crossings.

`signoff` prints "on the schematic" beside every row of a configuration of kind models, also where the run simulates the extraction; the cells that each run simulated are named in its cells.spice ("extracted by Magic").

## Gain law across conditions

The gain at both ends of the control range, the band at maximum gain, the response at three gains and the CMFB margins were run on the extraction (vga_bias as a schematic) at the four locked corners, the eleven crossings of signoff/vga_crossings.toml and nine more conditions inside the specification's ranges (named more_ below), all listed in benches/conditions.toml, as `signoff sim benches/conditions.toml BENCH --corner NAME --samples 0` for the gain, band, response and cmfb benches, one run each, on the circuit of commit 27713b7. The 819970b columns are the gain and band runs on that commit, before the law was held. They were not repeated for the present circuit, whose damping replica sits on the triode's nodes (commit ef0c0ff): there gain_max at ff_hot reads 14.13 dB against 14.52 dB and the band at ss_hot 320.0 MHz against 320.1 MHz, and the crossings' figures of the present circuit are in doc/crossings.rst.

Over the 24 conditions gain_max runs from 14.52 to 19.01 dB (a spread of 4.5 dB, against 11.1 dB before and the 4.5 dB that the design aimed at) and gain_min from -23.57 to -30.26 dB (a spread of 6.7 dB, against 13.8 dB before). The extremes are the same over the locked corners and crossings alone. gain_max lies above the 17 dB end of the 12.5 to 17 dB aimed at in 12 of the 24 conditions (tt among them, at 17.15 dB), and gain_min below the -27 dB end of the -20.5 to -27 dB aimed at in 9, all slow, cold or bcs ones, so the range is centred about 1 dB high and is wider than needed at the slow and cold conditions. The band at maximum gain misses 300 MHz at three crossings (257 MHz at ss, 1.08 V, 85 C, bcs, 274 MHz at fs_hot and 276 MHz at sf_hot) and at more_tt_hot_low_bcs (279 MHz), and misses the 360 MHz design target at three more conditions (ff_hot_low, ss_hot and ss_hot_bcs). The largest rise above the 100 MHz gain at any of the three control points is 1.69 dB, against the 1 dB aimed at. The smallest CMFB or control-loop phase margin is 59.3 degrees. On the schematics the control ratio at the ends runs from 8.5 to 14.5 over the 24 conditions, which puts ax at 0.56 to 0.68 through the law with k = 0.1, so the small branch at the slow and cold conditions still runs above the ax of about 0.6 aimed at.

| Condition | gain_max, 819970b | gain_max | gain_min, 819970b | gain_min | band, 819970b | band | largest rise | CMFB margin |
|---|---|---|---|---|---|---|---|---|
| tt | 17.64 dB | 17.15 dB | -26.25 dB | -26.65 dB | 443 MHz | 463 MHz | 1.43 dB | 65.3 deg |
| ss_cold | 21.45 dB | 18.58 dB | -26.49 dB | -27.45 dB | 460 MHz | 599 MHz | 0.95 dB | 61.1 deg |
| ss_hot | 16.41 dB | 16.18 dB | -22.74 dB | -25.70 dB | 338 MHz | 320 MHz | 1.26 dB | 65.5 deg |
| ff_hot | 13.77 dB | 14.52 dB | -26.05 dB | -25.10 dB | 390 MHz | 369 MHz | 1.41 dB | 70.9 deg |
| ff_cold_wcs | 16.45 dB | 16.95 dB | -23.23 dB | -24.45 dB | 939 MHz | 860 MHz | 1.65 dB | 62.1 deg |
| ff_hot_low | 14.81 dB | 14.86 dB | -25.95 dB | -25.51 dB | 285 MHz | 307 MHz | 1.27 dB | 67.3 deg |
| ff_hot_wcs | 12.89 dB | 14.63 dB | -20.55 dB | -23.57 dB | 601 MHz | 438 MHz | 1.69 dB | 67.9 deg |
| fs_cold | 20.32 dB | 18.70 dB | -24.11 dB | -25.91 dB | 597 MHz | 659 MHz | 1.33 dB | 59.3 deg |
| fs_hot | 16.47 dB | 15.72 dB | -26.76 dB | -26.29 dB | 219 MHz | 274 MHz | 1.21 dB | 68.5 deg |
| fs_hot_high_wcs | 14.21 dB | 15.55 dB | -21.05 dB | -24.09 dB | 530 MHz | 409 MHz | 1.57 dB | 68.0 deg |
| sf_cold | 19.73 dB | 18.01 dB | -25.85 dB | -26.81 dB | 576 MHz | 651 MHz | 1.16 dB | 61.3 deg |
| sf_hot | 15.71 dB | 15.01 dB | -28.65 dB | -27.07 dB | 211 MHz | 276 MHz | 1.18 dB | 70.3 deg |
| ss_cold_bcs | 23.94 dB | 19.01 dB | -34.38 dB | -30.26 dB | 214 MHz | 467 MHz | 0.94 dB | 62.2 deg |
| ss_hot_bcs | 15.41 dB | 14.79 dB | -29.15 dB | -26.86 dB | 246 MHz | 318 MHz | 1.13 dB | 71.1 deg |
| ss_hot_low_bcs | 16.97 dB | 15.49 dB | -29.22 dB | -27.51 dB | 174 MHz | 257 MHz | 0.99 dB | 67.2 deg |
| more_ff_cold_low_bcs | 20.94 dB | 18.54 dB | -30.02 dB | -27.70 dB | 399 MHz | 584 MHz | 1.40 dB | 61.3 deg |
| more_fs_cold_high_bcs | 20.01 dB | 17.96 dB | -30.89 dB | -27.76 dB | 487 MHz | 666 MHz | 1.39 dB | 62.3 deg |
| more_sf_hot_high_wcs | 13.70 dB | 14.89 dB | -22.47 dB | -24.73 dB | 515 MHz | 412 MHz | 1.53 dB | 69.7 deg |
| more_ss_cold_high_wcs | 18.70 dB | 17.37 dB | -26.18 dB | -26.29 dB | 686 MHz | 744 MHz | 1.16 dB | 63.5 deg |
| more_ss_mid_bcs | 19.33 dB | 17.11 dB | -31.54 dB | -28.70 dB | 235 MHz | 375 MHz | 1.14 dB | 66.7 deg |
| more_tt_bcs | 18.28 dB | 17.00 dB | -29.80 dB | -27.79 dB | 304 MHz | 407 MHz | 1.31 dB | 66.5 deg |
| more_tt_cold_bcs | 21.08 dB | 18.23 dB | -32.11 dB | -28.60 dB | 372 MHz | 592 MHz | 1.27 dB | 63.3 deg |
| more_tt_hot_low_bcs | 15.99 dB | 15.28 dB | -27.67 dB | -26.61 dB | 218 MHz | 279 MHz | 1.12 dB | 67.1 deg |
| more_tt_wcs | 16.81 dB | 17.10 dB | -23.25 dB | -25.70 dB | 564 MHz | 506 MHz | 1.52 dB | 64.5 deg |

## Model

capvega/model.py models both stages by the design's equations: per stage gm_in times the fold split through the fold pole, into the active-inductor load with its rsil zero and output poles, and the two stages in cascade with their couplings and the load of the next input. The command bench model (capvega/model_bench.py) takes every parameter from block simulations at the same corner (vga_ctrl's control sweep for k and a, one vga_stage's operating point and AC response for gm_in, gm_load, the split, the poles and the zero), runs the whole VGA's gain sweep beside them, and prints model.error_db, the largest gap over the 41 points. It is 0.15 to 0.25 dB over the locked corners on the extraction (`make records` on commit d1c0b98), with the load's fits from 30 MHz, because the damping replica's halves and sinks lift the output impedance by a few percent below that (design notes). The bench also prints k, a, Vov0, A0, the split, the loading, the poles and zero, and the model's noise and offset. The records too long for CI use the model: `make record-gain-law`, `make record-noise` and `make record-offset` (or `make records` for all three) write doc/records/gain_law.md, noise.md and offset.md, made for the present circuit on commit d1c0b98.

The planted circuit fault offset_width_slip draws the control pair's offset devices M15o and M16o at twice their width. On the circuit of commit af7167f it moved the model's k from 0.167 to 0.271 at tt and from 0.197 to 0.298 at ff_hot, and the model's gain at vctl = +0.4 V at ff_hot from 13.0 to 11.7 dB (`signoff sim signoff/vga.toml model` on a patched copy). Since Rl in vga_ctrl was shortened for the gain range, the whole VGA keeps 12.43 dB at ff_hot under the slip (faults check of the run of 58877bd), so gain_max no longer catches it. It is judged in signoff/vga_core.toml, where vga_ctrl's own bench reads k over its 0.28 limit. The model bench's fit of the load stops at 300 MHz, because the damping path adds a pole-zero pair above the band that the model's load form does not carry; model_agreement is 0.22 to 0.32 dB over the locked corners (CI run of 27713b7).

## Tools

The project needs these on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; it runs the benches at every corner and judges each figure against the locked limits |
| ngspice 45 with the OSDI models of the PDK | every simulation |
| xschem | netlists the leaf cells in batch |
| Magic 8.3 with the PDK's tech files and device generators | draws the core from layout/*.tcl |
| KLayout and netgen | used by `signoff` for DRC and LVS of the drawn cells |
| IHP SG13G2 PDK under `PDK_ROOT` (default /opt/pdk) | device models, xschem symbols |
| Python 3 with venv | numpy, scipy, matplotlib and pytest, installed into .venv by `make` |

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and CI accepts it as a landing but not as a release.

## Commands

| Command | What it does |
|---|---|
| `make` | netlists the cells, draws the core, sets up .venv, and writes the datasheet's curves in doc/plots from its own `signoff sim` runs on the extracted core (capvega/characterise.py): gain against control with the model at the four locked corners, the response at three gains, noise, compression, the loop gains and the supply ripple. It takes about 20 minutes on 8 cores, most of it the compression runs. `make characterise CURVES="noise cmfb_loop"` draws some of them |
| `make test` | what CI runs: netlists from source, runs the pytest tests, then `signoff run` whole on every configuration in signoff/ and prints signoff/pending; it fails unless every verdict is SIGNOFF PASS or SIGNOFF OPEN |
| `make record-gain-law`, `make record-noise`, `make record-offset` | outside CI: the model bench at the four locked corners on the extracted core, then from the model the gain law on a fine control grid, the noise spectrum from 30 MHz to 1 GHz or the offset statistics, written to doc/records/; `make records` makes all three from one set of runs |
| `make crossings` | outside CI: the short benches at the crossings of the ranges that the locked corners leave out (the corners of signoff/vga_crossings.toml), CROSSING_JOBS at a time (4 by default), and doc/crossings.rst written from their runs by capvega/crossings.py |
| `make layout` | runs each script in layout/ in Magic and writes build/layout/CELL.gds |
| `make layout-plots` | writes doc/plots/layout_CELL.png from the built GDS (layout/plot.py, with KLayout's Python module in `PYTHON_EXE`) |
| `make mim-area` | prints the bounding-box area of the drawn vga_stage, the summed area of its cap_cmim devices (found on the kit's MIM layer in the GDS) and their share (layout/mim_area.py) |
| `signoff sim signoff/vga.toml BENCH --corner tt --samples 0` | one bench at one corner while designing |
| `signoff sim benches/characterise.toml compression_min --corner tt --samples 0` | outside CI: the input 1-dB compression point at minimum gain on the extracted core (ip1db_vppd), with the output point and the small-signal gain |

The plots in doc/plots are written by `make` and `make layout-plots`, and doc/records/ by the record targets. All are committed with their generators.

CI (`.ci/run`) installs make, patch and git where they are missing, checks that ngspice, xschem, Magic and signoff are on the path, and calls `make test`. A whole `.ci/run` in a clean clone of commit f834e5a with shared/ beside it and an empty HOME passed on 8 cores, with nothing else running, in 16 min 36 s of wall time, with 109.3 CPU-minutes of user time and 1.1 of sys (SIGNOFF PASS for vga, vga_core and vga_op, OPEN for vga_crossings with its one pending row, 187 tests). The same run of commit ebf075a (the same circuit and benches; f834e5a changes documents and the pending text only) held to two cores (`taskset -c 0,1`) passed in 44 min 38 s of wall time, with 86.3 CPU-minutes of user time and 0.9 of sys, while `make crossings` ran six ngspice jobs on the other six cores. So the CPU time is 87 CPU-minutes on two cores and 110 on eight, where every core is busy and each job runs slower; the aim of 90 is met on two cores and missed on eight. A later `.ci/run` of commit 07b2897 (the same circuit and benches, documents changed) in a clean clone with shared/ beside it and an empty HOME, on 8 cores with nothing else running, passed with the same verdicts in 34 min 9 s of wall time, with 215.5 CPU-minutes of user time and 1.6 of sys, so the aim of 90 was missed by more in that run; its cause was not traced, and the commits since ebf075a change no circuit or bench. It was not run on two cores. The benches' own savings in this work (the offset from the operating point, noopiter in every deck, the load's bias lines buffered from the VGA in the gain, band, response, noise, offset, op, supply, control_cm and function benches, pytest on one BLAS thread) took out about 35 CPU-minutes against the 115 to 145 of commit df94459, and the recovery bench added about 7. The function bench (2 us and 1 us transients at four corners) is the largest item left, and its windows cannot move earlier, because power-up takes about a microsecond at the slow corners (design notes, "Bench time").

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics (vga_bias, vga_ctrl, vga_ctlfb, vga_stage, vga_cmfb, vga_coupling) and the hand-written vga_top.spice |
| layout/ | one Magic Tcl script for each drawn cell (vga_coupling, vga_cmfb, vga_stage, vga_ctrl, vga_ctlfb), the plot script and the MIM-area script |
| benches/ | one plain ngspice deck for each bench of the whole VGA (gain, band, compression, noise, offset, supply, function, cmfb, control_cm, recovery, op), the output load that they share (load.sp: a copy of the VGA input, vga_top up to its first stage, and the same with its bias lines buffered from the VGA under test for the benches whose figures it leaves unchanged) and one deck for each drawn cell alone (core_*.sp); benches/model/ holds the block decks of the model bench; characterise.toml adds the decks of the datasheet's curves and figures (response, noise_spectrum, supply_rejection, compression_min), schematic.toml judges the locked rows on the schematics and conditions.toml holds the 24 conditions of the gain-law spread, all outside CI |
| capvega/ | measurement code that turns what the decks write into figures (post.py, measure.py), the model (model.py), its command bench (model_bench.py, netlist.py), the model records (records.py) and the characterisation script |
| signoff/ | vga.toml (the locked rows and the project's own on the whole VGA, drawn cells extracted), vga.limits.toml (the locked limits, never edited here), vga_crossings.toml (the crossings of the ranges), vga_op.toml (operating points and headroom on the schematics), vga_core.toml (DRC, LVS and a short bench of each drawn cell), parts/vga_benches.toml (cells and benches that vga.toml and vga_crossings.toml share), and pending |
| tests/ | pytest tests of the measurement code, the model and the characterisation; tests/cases holds the inputs that the project writes (made by tests/cases/make_cases.py, and the netlists and tables of tests/cases/model written by hand); tests/faults holds the planted faults |
| doc/ | datasheet, design review, design notes, crossing runs, the model's records (doc/records) and plots |
