# capvega VGA

A two-stage dB-linear variable gain amplifier for the IF strip of an ultra-wideband receiver, on IHP SG13G2 at 1.2 V. Each stage is a folded-cascode transconductor whose NMOS input pair drives the sources of PMOS common-gate devices, loaded by NMOS active inductors (an rsil resistor from drain to gate), so its gain is gm_in/gm_load and the fold node sees no Miller multiplication. Beside each rsil an NMOS triode, AC-coupled through two cap_cmim so that its source and drain sit at 0 V, takes its gate from a replica of the load at 1/20 of its current. Its conductance is then a fixed fraction of the load's gm at every gain, corner and inversion level, so the active inductor's damping holds from maximum to minimum gain. A square-law control pair programs the tail and load currents so that each stage follows ((k + (1 + ax)^2)/(k + (1 - ax)^2))^(1/2) with k near 0.1 (0.14 to 0.20 as built, fitted to the control currents by the model bench). The two stages are AC-coupled through cap_cmim and rhigh, and each has its own common-mode feedback that holds the load at its programmed current. A small NMOS sink at each output takes 8% of the input current through the common-gate device, which raises the fold pole and the output swing at maximum gain. The control pair's overdrive Vov0 is the drop of a current I = UT ln(8 I1/I)/R_rsil across rppd and a little rhigh, where the current comes from a weak-inversion pair fed from iref over rsil, so the slope of the law follows a ratio of resistors rather than the rppd sheet, the supply or the temperature. Every replica of the load-current line vlp is 0.5 um long, so the load current follows the control current rather than the supply, and the stages' short feed-forward fold parts take their gate from a short diode of their own (vlf). A common-mode loop in the control generator (vga_ctrl with its error amplifier vga_ctlfb) holds the control pair's gates on the generator's own reference, so the gain law does not follow the common mode of the control driver.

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

The table gives the worst figure of the extracted core over the locked corners tt, ss at 1.08 V and -40 C (ss_cold), ss at 1.08 V and 85 C (ss_hot) and ff at 1.32 V and 85 C (ff_hot), with the mismatch rows over 30 fixed-seed samples. It comes from the run `signoff run signoff/vga.toml` made by `make test` in a clean clone of commit 58877bd on 2026-12-23, with vga_coupling, vga_cmfb, vga_stage, vga_ctrl and vga_ctlfb simulated from their extraction (capacitance only) and vga_bias as a schematic. Every row of that run passed. Its verdict was SIGNOFF FAIL only because the planted slip offset_width_slip was no longer caught by gain_max, and the slip has since moved to signoff/vga_core.toml (see Model). The commits after 58877bd change no circuit; they change the benches' solver options, which give the same figures within 0.005 dB (function) and 2e-7 dB (gain), and they leave the crossing compression to `make crossings`.

| Row | Limit | Extracted | Worst corner |
|---|---|---|---|
| Gain span in transient from power-up, typical | at least 32 dB | 43.8 dB | tt |
| Gain span in transient from power-up | at least 32 dB | 39.2 dB | ss_hot |
| Gain at vctl = +0.4 V, 100 MHz | at least 12 dB | 13.8 dB | ff_hot |
| Gain at vctl = -0.4 V, 100 MHz | at most -20 dB | -22.7 dB | ss_hot |
| Gain rises at every control step | every step | every step | every corner |
| 1-dB band from 30 MHz at maximum gain | at least 300 MHz | 338 MHz | ss_hot |
| Error from a dB-linear fit, central 26 dB | at most 1 dB | 0.51 dB | ss_hot |
| Output 1-dB compression at maximum gain | at least 0.3 Vppd | 0.54 Vppd | ss_hot |
| Input noise at 100 MHz, maximum gain | at most 8 nV/rtHz | 7.25 nV/rtHz | ss_hot |
| Monotonic gain under mismatch | every sample | every sample | ss_cold |
| Gain range under mismatch | at least 28 dB | 43.7 dB | ss_cold |
| Output offset sigma at maximum gain | at most 20 mV | 6.2 mV | ss_cold |
| Supply current, worst control setting | at most 3.5 mA | 2.68 mA | tt |
| Loop phase margin, CMFB of both stages and the control loop, both gain ends | at least 45 deg | 62.5 deg | ss_cold |
| Model against transistors, 41-point control sweep at 100 MHz | at most 0.5 dB | 0.34 dB | ss_cold |
| Largest rise above the 100 MHz gain, vctl = +0.4 V (project row) | at most 3 dB | 0.0 dB | tt |
| Largest rise above the 100 MHz gain, vctl = 0 (project row) | at most 3 dB | 1.22 dB | ss_cold |
| Largest rise above the 100 MHz gain, vctl = -0.4 V (project row) | at most 3 dB | 2.27 dB | tt |
| Stretch: 1-dB band to 500 MHz | at least 500 MHz | 338 MHz (missed) | ss_hot |
| Stretch: gain range of 40 dB | at least 40 dB | 39.2 dB (missed) | ss_hot |

The damped loads cost band at maximum gain: the 1-dB band at ss_hot was 546 MHz before them, so the 500 MHz stretch row, met then, is missed now. Before them the response rose 7.4 dB (vctl = 0) and 13.2 dB (vctl = -0.4 V) above its 100 MHz gain at tt. The design target of 1 dB of peaking at every gain is not reached below maximum gain (2.3 dB at tt, 2.7 dB at ff, 1.32 V, -40 C, wcs).

The project's own rows of signoff/vga.toml hold on the extraction at tt and ff_hot with the control common mode 50 mV above and below vctlcm: gain_max 13.75 dB or more, gain_min -25.96 dB or less and supply 2.69 mA or less. Each drawn cell passes DRC and LVS in signoff/vga_core.toml, with a short bench of its own (SIGNOFF PASS in that run), the planted layout fault (the CMFB error pair drawn AABB) is caught by LVS, and offset_width_slip is caught by control_k. The operating point of every stage device, the CMFB tails and the fold parts under mismatch are judged on the schematics in signoff/vga_op.toml, because an extraction renumbers the devices that the op bench reads. The crossings of the ranges are judged in signoff/vga_crossings.toml on the extraction, at the nine crossings of the earlier record and at ff and fs devices at 1.32 V and 85 C with wcs passives, where the gain range is tightest; the planted tail-width fault is caught there by crossing_gain_max. Its verdict is SIGNOFF OPEN: every row holds at every crossing (peaking 2.70 dB or less, gain_min -20.55 dB or less) except the band at maximum gain at six hot or bcs crossings, 174 to 285 MHz. That row is the one entry of [signoff/pending](signoff/pending), which CI prints, with its cause and three attempt records in doc/attempts. The compression, function, offset and supply benches are run at the crossings by `make crossings` only; doc/crossings.rst holds the last such record, made on the schematics before the load damping, and it was not remade for this circuit.

`signoff` prints "on the schematic" beside every row of a configuration of kind models, also where the run simulates the extraction; the cells that each run simulated are named in its cells.spice ("extracted by Magic").

## Gain law across conditions

The gain at both ends of the control range, the band at maximum gain, the response at three gains and the CMFB margins were run on the extraction (vga_bias as a schematic) at the four locked corners, the eleven crossings of signoff/vga_crossings.toml and nine more conditions inside the specification's ranges (named more_ below), all listed in benches/conditions.toml, as `signoff sim benches/conditions.toml BENCH --corner NAME --samples 0` for the gain, band, response and cmfb benches, one run each, on the circuit of commit 394e952. The 819970b columns are the gain and band runs on that commit, before the law was held.

Over the 24 conditions gain_max runs from 13.84 to 18.20 dB (a spread of 4.4 dB, against 11.1 dB before and the 4.5 dB that the design aimed at) and gain_min from -24.18 to -30.94 dB (a spread of 6.8 dB, against 13.8 dB before). The extremes are the same over the locked corners and crossings alone. gain_min lies below the -27 dB end of the -20.5 to -27 dB aimed at in 14 of the 24 conditions (tt among them, at -27.29 dB), so the range is wider than needed at its bottom end; no condition is above -20.5 dB. The band at maximum gain misses 300 MHz at three crossings (270 MHz at ss, 1.08 V, 85 C, bcs, 288 MHz at fs_hot and 290 MHz at sf_hot) and at more_tt_hot_low_bcs (292 MHz), and misses the 360 MHz design target at three more conditions (ff_hot_low, ss_hot and ss_hot_bcs). The largest rise above the 100 MHz gain at any of the three control points is 1.76 dB, against the 1 dB aimed at. The smallest CMFB or control-loop phase margin is 59.6 degrees. On the schematics the control ratio at the ends runs from 8.5 to 14.5 over the 24 conditions, which puts ax at 0.56 to 0.68 through the law with k = 0.1, so the small branch at the slow and cold conditions still runs above the ax of about 0.6 aimed at.

| Condition | gain_max, 819970b | gain_max | gain_min, 819970b | gain_min | band, 819970b | band | largest rise | CMFB margin |
|---|---|---|---|---|---|---|---|---|
| tt | 17.64 dB | 16.41 dB | -26.25 dB | -27.29 dB | 443 MHz | 485 MHz | 1.48 dB | 65.7 deg |
| ss_cold | 21.45 dB | 17.75 dB | -26.49 dB | -28.19 dB | 460 MHz | 626 MHz | 1.00 dB | 61.3 deg |
| ss_hot | 16.41 dB | 15.50 dB | -22.74 dB | -26.30 dB | 338 MHz | 336 MHz | 1.30 dB | 65.8 deg |
| ff_hot | 13.77 dB | 13.84 dB | -26.05 dB | -25.69 dB | 390 MHz | 388 MHz | 1.46 dB | 70.9 deg |
| ff_cold_wcs | 16.45 dB | 16.13 dB | -23.23 dB | -25.18 dB | 939 MHz | 891 MHz | 1.71 dB | 62.1 deg |
| ff_hot_low | 14.81 dB | 14.23 dB | -25.95 dB | -26.07 dB | 285 MHz | 322 MHz | 1.31 dB | 67.8 deg |
| ff_hot_wcs | 12.89 dB | 13.98 dB | -20.55 dB | -24.18 dB | 601 MHz | 456 MHz | 1.76 dB | 67.9 deg |
| fs_cold | 20.32 dB | 17.89 dB | -24.11 dB | -26.63 dB | 597 MHz | 688 MHz | 1.39 dB | 59.6 deg |
| fs_hot | 16.47 dB | 15.05 dB | -26.76 dB | -26.85 dB | 219 MHz | 288 MHz | 1.26 dB | 68.9 deg |
| fs_hot_high_wcs | 14.21 dB | 14.86 dB | -21.05 dB | -24.70 dB | 530 MHz | 426 MHz | 1.63 dB | 68.3 deg |
| sf_cold | 19.73 dB | 17.19 dB | -25.85 dB | -27.54 dB | 576 MHz | 679 MHz | 1.21 dB | 61.5 deg |
| sf_hot | 15.71 dB | 14.34 dB | -28.65 dB | -27.64 dB | 211 MHz | 290 MHz | 1.22 dB | 70.7 deg |
| ss_cold_bcs | 23.94 dB | 18.20 dB | -34.38 dB | -30.94 dB | 214 MHz | 493 MHz | 0.98 dB | 62.5 deg |
| ss_hot_bcs | 15.41 dB | 14.09 dB | -29.15 dB | -27.45 dB | 246 MHz | 334 MHz | 1.18 dB | 71.5 deg |
| ss_hot_low_bcs | 16.97 dB | 14.81 dB | -29.22 dB | -28.07 dB | 174 MHz | 270 MHz | 1.03 dB | 67.5 deg |
| more_ff_cold_low_bcs | 20.94 dB | 17.75 dB | -30.02 dB | -28.38 dB | 399 MHz | 616 MHz | 1.45 dB | 61.6 deg |
| more_fs_cold_high_bcs | 20.01 dB | 17.16 dB | -30.89 dB | -28.47 dB | 487 MHz | 698 MHz | 1.44 dB | 62.3 deg |
| more_sf_hot_high_wcs | 13.70 dB | 14.21 dB | -22.47 dB | -25.36 dB | 515 MHz | 429 MHz | 1.59 dB | 69.7 deg |
| more_ss_cold_high_wcs | 18.70 dB | 16.51 dB | -26.18 dB | -27.05 dB | 686 MHz | 772 MHz | 1.21 dB | 63.7 deg |
| more_ss_mid_bcs | 19.33 dB | 16.37 dB | -31.54 dB | -29.32 dB | 235 MHz | 395 MHz | 1.18 dB | 67.0 deg |
| more_tt_bcs | 18.28 dB | 16.27 dB | -29.80 dB | -28.40 dB | 304 MHz | 429 MHz | 1.35 dB | 66.9 deg |
| more_tt_cold_bcs | 21.08 dB | 17.43 dB | -32.11 dB | -29.30 dB | 372 MHz | 624 MHz | 1.32 dB | 63.3 deg |
| more_tt_hot_low_bcs | 15.99 dB | 14.63 dB | -27.67 dB | -27.18 dB | 218 MHz | 292 MHz | 1.17 dB | 67.5 deg |
| more_tt_wcs | 16.81 dB | 16.36 dB | -23.25 dB | -26.35 dB | 564 MHz | 527 MHz | 1.57 dB | 64.8 deg |

## Model

capvega/model.py models both stages by the design's equations: per stage gm_in times the fold split through the fold pole, into the active-inductor load with its rsil zero and output poles, and the two stages in cascade with their couplings and the load of the next input. The command bench model (capvega/model_bench.py) takes every parameter from block simulations at the same corner (vga_ctrl's control sweep for k and a, one vga_stage's operating point and AC response for gm_in, gm_load, the split, the poles and the zero), runs the whole VGA's gain sweep beside them, and prints model.error_db, the largest gap over the 41 points. It is 0.21 to 0.34 dB over the locked corners on the extraction (run of 58877bd). The bench also prints k, a, Vov0, A0, the split, the loading, the poles and zero, and the model's noise and offset. The records too long for CI use the model: `make record-gain-law`, `make record-noise` and `make record-offset` (or `make records` for all three) write doc/records/gain_law.md, noise.md and offset.md; those pages were made before the load damping and were not remade for this circuit.

The planted circuit fault offset_width_slip draws the control pair's offset devices M15o and M16o at twice their width. On the circuit of commit af7167f it moved the model's k from 0.167 to 0.271 at tt and from 0.197 to 0.298 at ff_hot, and the model's gain at vctl = +0.4 V at ff_hot from 13.0 to 11.7 dB (`signoff sim signoff/vga.toml model` on a patched copy). Since Rl in vga_ctrl was shortened for the gain range, the whole VGA keeps 12.43 dB at ff_hot under the slip (faults check of the run of 58877bd), so gain_max no longer catches it. It is judged in signoff/vga_core.toml, where vga_ctrl's own bench reads k over its 0.28 limit. The model bench's fit of the load stops at 300 MHz, because the damping path adds a pole-zero pair above the band that the model's load form does not carry; model_agreement is 0.21 to 0.34 dB over the locked corners.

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
| `make crossings` | outside CI: the short benches, one at a time, at the crossings of the ranges that the locked corners leave out (the corners of signoff/vga_crossings.toml), recorded in doc/crossings.rst |
| `make layout` | runs each script in layout/ in Magic and writes build/layout/CELL.gds |
| `make layout-plots` | writes doc/plots/layout_CELL.png from the built GDS (layout/plot.py, with KLayout's Python module in `PYTHON_EXE`) |
| `signoff sim signoff/vga.toml BENCH --corner tt --samples 0` | one bench at one corner while designing |

The plots in doc/plots are written by `make` and `make layout-plots`, and doc/records/ by the record targets. All are committed with their generators.

CI (`.ci/run`) installs make, patch and git where they are missing, checks that ngspice, xschem, Magic and signoff are on the path, and calls `make test`. A whole `.ci/run` in a clean clone of commit 58877bd with an empty HOME, held to five cores (`taskset -c 0-4`) while other runs used the other three, took 56 min 49 s of wall time and 233 CPU-minutes of user time (1.2 of sys). That is far over the aim of 90 CPU-minutes and would not finish on two cores within CI's two hours. Since then the gain, offset and function benches take their operating points and time steps more cheaply with the same figures, and the crossing compression (over 20 CPU-minutes on the extraction) is left to `make crossings`. A whole `.ci/run` in a clean clone of commit 6f84ac3 (the circuit and benches of this README) with an empty HOME then passed on 8 cores in 22 min 59 s, with 155 CPU-minutes of user time and 1.0 of sys (SIGNOFF PASS for vga, vga_core and vga_op, OPEN for vga_crossings with its one pending row, 165 tests), and the same figures as the run of 58877bd. That is still over the aim of 90 CPU-minutes: on two cores it would need at least 78 minutes, within CI's two hours but with little margin. The run held to two cores (`taskset -c 0,1`) was not made. Most of the time is the function bench at four corners, the compression runs at two, the 30 mismatch samples of the gain sweep and the crossing benches on the extraction at eleven corners.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics (vga_bias, vga_ctrl, vga_ctlfb, vga_stage, vga_cmfb, vga_coupling) and the hand-written vga_top.spice |
| layout/ | one Magic Tcl script for each drawn cell (vga_coupling, vga_cmfb, vga_stage, vga_ctrl, vga_ctlfb) and the plot script |
| benches/ | one plain ngspice deck for each bench of the whole VGA (gain, band, compression, noise, offset, supply, function, cmfb, control_cm, op) and for each drawn cell alone (core_*.sp); benches/model/ holds the block decks of the model bench; characterise.toml adds the decks of the datasheet's curves (response, noise_spectrum, supply_rejection) and schematic.toml judges the locked rows on the schematics, both outside CI |
| capvega/ | measurement code that turns what the decks write into figures (post.py, measure.py), the model (model.py), its command bench (model_bench.py, netlist.py), the model records (records.py) and the characterisation script |
| signoff/ | vga.toml (the locked rows and the project's own on the whole VGA, drawn cells extracted), vga.limits.toml (the locked limits, never edited here), vga_crossings.toml (the crossings of the ranges), vga_op.toml (operating points and headroom on the schematics), vga_core.toml (DRC, LVS and a short bench of each drawn cell), parts/vga_benches.toml (cells and benches that vga.toml and vga_crossings.toml share), and pending |
| tests/ | pytest tests of the measurement code, the model and the characterisation; tests/cases holds the inputs that the project writes (made by tests/cases/make_cases.py, and the netlists and tables of tests/cases/model written by hand); tests/faults holds the planted faults |
| doc/ | datasheet, design review, design notes, crossing runs, the model's records (doc/records) and plots |
