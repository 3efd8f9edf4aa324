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

Every figure below comes from the schematic (xschem netlists with estimated wire loads, no layout yet), from the run `signoff run signoff/vga.toml` made by `make test` on 2026-12-22 with the circuit of commit a65c122. Worst is over the corners tt, ss at 1.08 V and -40 C (ss_cold), ss at 1.08 V and 85 C (ss_hot) and ff at 1.32 V and 85 C (ff_hot), and the mismatch rows use 30 fixed-seed samples.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Gain span in transient from power-up, typical | at least 32 dB | 37.6 dB | tt |
| Gain span in transient from power-up | at least 32 dB | 33.8 dB | ff_hot |
| Gain at vctl = +0.4 V, 100 MHz | at least 12 dB | 12.2 dB | ff_hot |
| Gain at vctl = -0.4 V, 100 MHz | at most -20 dB | -20.7 dB | ss_hot |
| Gain rises at every control step | 1 | 1 | every corner |
| 1-dB band from 30 MHz at maximum gain | at least 300 MHz | 337 MHz | ss_hot |
| Error from a dB-linear fit, central 26 dB | at most 1 dB | 0.54 dB | ss_cold |
| Output 1-dB compression at maximum gain | at least 0.3 Vppd | 0.38 Vppd | ss_cold |
| Input noise at 100 MHz, maximum gain | at most 8 nV/rtHz | 6.99 nV/rtHz | ss_hot |
| Monotonic gain under mismatch | every sample | every sample | ss_cold |
| Gain range under mismatch | at least 28 dB | 39.2 dB | ss_cold |
| Output offset sigma at maximum gain | at most 20 mV | 7.9 mV | ss_cold |
| Supply current, worst control setting | at most 3.5 mA | 2.80 mA | tt |
| CMFB phase margin, both stages, both gain ends | at least 45 deg | 63.0 deg | ss_cold |
| Model against transistors | at most 0.5 dB | not measured | the model is not built yet |
| Stretch: 1-dB band to 500 MHz | at least 500 MHz | 337 MHz | ss_hot (missed) |
| Stretch: gain range of 40 dB | at least 40 dB | 33.8 dB | ff_hot (missed) |

The verdict of that run is SIGNOFF OPEN, because the model row has no bench yet. What is not met or not built stands in [signoff/pending](signoff/pending), which CI prints: the Python model and its row, the drawn core and its extraction, the planted faults still to come, and the misses at the crossings of the ranges (doc/crossings.rst). The project's own rows on fold and tail headroom are met at every corner, and the planted tail-width fault is caught by gain_max.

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

CI (`.ci/run`) installs make, patch and git where they are missing, checks that ngspice, xschem, Magic and signoff are on the path, and calls `make test`. A whole CI run took 147 s (2.5 minutes) on an 8-core machine, from a clean clone of commit 374215e with an empty HOME. It was not timed on a 2-core machine.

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
