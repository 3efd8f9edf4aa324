# capvega VGA

A two-stage dB-linear variable gain amplifier for the IF strip of an ultra-wideband receiver, on IHP SG13G2 at 1.2 V. Each stage is a folded-cascode transconductor whose NMOS input pair drives the sources of PMOS common-gate devices, loaded by NMOS active inductors (an rsil resistor from drain to gate), so its gain is gm_in/gm_load and the fold node sees no Miller multiplication. A square-law control pair programs the tail and load currents so that each stage follows ((k + (1 + ax)^2)/(k + (1 - ax)^2))^(1/2) with k = 0.1. The two stages are AC-coupled through cap_cmim and rhigh, and each has its own common-mode feedback that holds the load at its programmed current. A small NMOS sink at each output takes 8% of the input current through the common-gate device, which raises the fold pole and the output swing at maximum gain. A common-mode loop in the control generator (vga_ctrl with its error amplifier vga_ctlfb) holds the control pair's gates on the generator's own reference, so the gain law does not follow the common mode of the control driver.

```
            vga_coupling      vga_stage        vga_coupling      vga_stage
 inp/inn ──▶ cmim + rhigh ──▶ gm1 ─┬─ loads ──▶ cmim + rhigh ──▶ gm2 ─┬─ loads ──▶ outp/outn
                 ▲               ▲ │    ▲            ▲               ▲ │    ▲
               vcmi      vtn,vfa,vlp   vcmfb1        vcmi    vtn,vfa,vlp   vcmfb2
                                 vga_cmfb 1                          vga_cmfb 2
 vctlp/vctln ──▶ vga_ctrl ⇄ vga_ctlfb ──▶ vtn, vfa, vlp, vrp, vctlcm    iref ──▶ vga_bias ──▶ vbp, vcg, vcmi
```

The ports, operating conditions and the full results are in the [datasheet](doc/datasheet.md). The design review of the plan and the cases that the circuit was checked against are in [doc/design_review.rst](doc/design_review.rst), and the failures met while designing are in [doc/design_notes.rst](doc/design_notes.rst).

## Results

The table gives the worst figure over the locked corners tt, ss at 1.08 V and -40 C (ss_cold), ss at 1.08 V and 85 C (ss_hot) and ff at 1.32 V and 85 C (ff_hot), with the mismatch rows over 30 fixed-seed samples. The extracted column comes from the run `signoff run signoff/vga.toml` made by `make test` on 2026-12-23 at commit 8c360c2, with vga_coupling, vga_cmfb, vga_stage, vga_ctrl and vga_ctlfb simulated from their extraction (capacitance only) and vga_bias as a schematic. That run could not read the CMFB margin, because the cmfb bench then still probed a device by name, so that figure comes from `signoff sim signoff/vga.toml cmfb` at each locked corner on the same extraction after the probe moved to the op bench. The schematic column comes from `signoff sim` runs of one bench at one corner on the schematic of commit 8ea4bd3, with its estimated wire loads.

| Row | Limit | Extracted | Where | Schematic | Where |
|---|---|---|---|---|---|
| Gain span in transient from power-up, typical | at least 32 dB | 41.4 dB | tt | 41.8 dB | tt |
| Gain span in transient from power-up | at least 32 dB | 37.0 dB | ss_hot | 37.5 dB | ss_hot |
| Gain at vctl = +0.4 V, 100 MHz | at least 12 dB | 13.0 dB | ff_hot | 13.1 dB | ff_hot |
| Gain at vctl = -0.4 V, 100 MHz | at most -20 dB | -21.6 dB | ss_hot | -21.8 dB | ss_hot |
| Gain rises at every control step | 1 | 1 | every corner | 1 | every corner |
| 1-dB band from 30 MHz at maximum gain | at least 300 MHz | 558 MHz | ss_hot | 506 MHz | ss_hot |
| Error from a dB-linear fit, central 26 dB | at most 1 dB | 0.46 dB | ss_hot | 0.47 dB | ss_hot |
| Output 1-dB compression at maximum gain | at least 0.3 Vppd | 0.64 Vppd | ss_hot | 0.66 Vppd | ss_hot |
| Input noise at 100 MHz, maximum gain | at most 8 nV/rtHz | 7.42 nV/rtHz | ss_hot | 7.37 nV/rtHz | ss_hot |
| Monotonic gain under mismatch | every sample | every sample | ss_cold | every sample | ss_cold |
| Gain range under mismatch | at least 28 dB | 40.2 dB | ss_cold | 41.1 dB | ss_cold |
| Output offset sigma at maximum gain | at most 20 mV | 8.4 mV | ss_cold | 8.8 mV | ss_cold (the only corner run) |
| Supply current, worst control setting | at most 3.5 mA | 2.84 mA | tt | 2.81 mA | tt |
| Loop phase margin, CMFB of both stages and the control loop, both gain ends | at least 45 deg | 65.0 deg | ss_cold | 66.5 deg | ss_cold |
| Model against transistors | at most 0.5 dB | not measured | the model is not built yet | not measured | |
| Stretch: 1-dB band to 500 MHz | at least 500 MHz | 558 MHz | ss_hot (met) | 506 MHz | ss_hot (met) |
| Stretch: gain range of 40 dB | at least 40 dB | 37.1 dB | ss_hot (missed) | 37.4 dB | ss_hot (missed) |

The project's own rows of signoff/vga.toml hold on the extraction at tt and ff_hot with the control common mode 50 mV above and below vctlcm: gain_max 13.0 dB or more, gain_min -25.0 dB or less and supply 2.85 mA or less. Each drawn cell passes DRC and LVS in signoff/vga_core.toml, with a short bench of its own, and the planted layout fault (the CMFB error pair drawn AABB) is caught by LVS. The operating point of every stage device, the CMFB tails and the fold parts under mismatch are judged on the schematics in signoff/vga_op.toml, because an extraction renumbers the devices that the op bench reads, and the extraction adds only capacitance. The crossings of the ranges are judged in signoff/vga_crossings.toml on the schematics (doc/crossings.rst), where the planted tail-width fault is caught by crossing_gain_max.

The verdict of signoff/vga.toml is SIGNOFF OPEN while the model row has no bench. What is not met or not built stands in [signoff/pending](signoff/pending), which CI prints: the Python model and its row, the circuit fault that must move a model figure, the passband at the crossings with bcs resistors and hot or slow devices (260 MHz at ss, 1.08 V, 85 C, bcs), and the control ratio of vga_ctrl's own bench at ff_hot (6.30 against 6.31).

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
| `make` | netlists the cells, draws the core, sets up .venv, and runs the typical-corner characterisation on the extracted core: gain against control, frequency response and noise at tt, with the plots doc/plots/gain_vs_control.png and doc/plots/frequency_response.png |
| `make layout` | runs each script in layout/ in Magic and writes build/layout/CELL.gds |
| `make layout-plots` | writes doc/plots/layout_CELL.png from the built GDS (layout/plot.py, with KLayout's Python module in `PYTHON_EXE`) |
| `make test` | what CI runs: netlists from source, runs the pytest tests, then `signoff run` whole on every configuration in signoff/ and prints signoff/pending; it fails unless every verdict is SIGNOFF PASS or SIGNOFF OPEN |
| `make crossings` | outside CI: the short benches, one at a time, at the crossings of the ranges that the locked corners leave out (the corners of signoff/vga_crossings.toml), recorded in doc/crossings.rst |
| `signoff sim signoff/vga.toml BENCH --corner tt --samples 0` | one bench at one corner while designing |

The two curves in doc/plots are written by `make` (capvega/characterise.py) and the layout pictures by `make layout-plots`, and both are committed as the datasheet's figures.

CI (`.ci/run`) installs make, patch and git where they are missing, checks that ngspice, xschem, Magic and signoff are on the path, and calls `make test`. `make test` took 28.5 minutes of wall time on an 8-core machine at commit 8c360c2 (176 CPU-minutes), most of it the transients of signoff/vga.toml on the extracted core, which take ten to thirty times as long as on the schematic. A run held to two cores was not made. From that CPU time it would take at least 90 minutes, within CI's limit of two hours but over its aim of 30 minutes.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics (vga_bias, vga_ctrl, vga_ctlfb, vga_stage, vga_cmfb, vga_coupling) and the hand-written vga_top.spice |
| layout/ | one Magic Tcl script for each drawn cell (vga_coupling, vga_cmfb, vga_stage, vga_ctrl, vga_ctlfb) and the plot script |
| benches/ | one plain ngspice deck for each bench of the whole VGA (gain, band, compression, noise, offset, supply, function, cmfb, control_cm, op) and for each drawn cell alone (core_*.sp) |
| capvega/ | measurement code that turns what the decks write into figures (post.py, measure.py) and the characterisation script |
| signoff/ | vga.toml (the locked rows and the project's own on the whole VGA, drawn cells extracted), vga.limits.toml (the locked limits, never edited here), vga_crossings.toml (the crossings of the ranges), vga_op.toml (operating points and headroom on the schematics), vga_core.toml (DRC, LVS and a short bench of each drawn cell), parts/vga_benches.toml (cells and benches that vga.toml and vga_crossings.toml share), and pending |
| tests/ | pytest tests of the measurement code; tests/cases holds the inputs that the project writes, made by tests/cases/make_cases.py; tests/faults holds the planted faults |
| doc/ | datasheet, design review, design notes, crossing runs and plots |
