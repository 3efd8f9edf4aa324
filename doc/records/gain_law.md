# Gain law on a fine control grid

This page is written by `make record-gain-law` (capvega/records.py) and is not edited by hand. It was made on 2026-12-24 from the model bench's block runs on the extracted core at commit d1c0b98 (`signoff sim signoff/vga.toml model` at each locked corner, in build/records). Every figure here comes from the model, not from a transistor simulation of the whole VGA.

The model's gain at 100 MHz at 801 control points from -0.4 to +0.4 V. Each stage parameter (gm_in, the fold split, the fold pole, the output resistance, zero and poles, and both couplings) is taken from the block runs at the 41 sweep points and interpolated by a cubic spline between them.

| Corner | Gain at +0.4 V (dB) | Gain at -0.4 V (dB) | Range (dB) | Fit error, central 26 dB (dB) | Smallest slope (dB/V) | Largest slope (dB/V) | Monotonic |
|---|---|---|---|---|---|---|---|
| tt | 16.66 | -26.91 | 43.57 | 0.53 | 46.7 | 64.0 | yes |
| ss_cold | 18.09 | -27.83 | 45.93 | 0.58 | 39.4 | 71.6 | yes |
| ss_hot | 15.62 | -25.98 | 41.60 | 0.54 | 43.1 | 62.9 | yes |
| ff_hot | 14.03 | -25.33 | 39.36 | 0.57 | 39.3 | 58.4 | yes |
