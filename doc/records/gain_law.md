# Gain law on a fine control grid

This page is written by `make record-gain-law` (capvega/records.py) and is not edited by hand. It was made on 2026-12-23 from the model bench's block runs on the extracted core at commit 5508597 (`signoff sim signoff/vga.toml model` at each locked corner, in build/records). Every figure here comes from the model, not from a transistor simulation of the whole VGA.

The model's gain at 100 MHz at 801 control points from -0.4 to +0.4 V. Each stage parameter (gm_in, the fold split, the fold pole, the output resistance, zero and poles, and both couplings) is taken from the block runs at the 41 sweep points and interpolated by a cubic spline between them.

| Corner | Gain at +0.4 V (dB) | Gain at -0.4 V (dB) | Range (dB) | Fit error, central 26 dB (dB) | Smallest slope (dB/V) | Largest slope (dB/V) | Monotonic |
|---|---|---|---|---|---|---|---|
| tt | 16.43 | -25.49 | 41.92 | 0.49 | 46.5 | 60.8 | yes |
| ss_cold | 19.77 | -25.65 | 45.42 | 0.51 | 52.3 | 67.9 | yes |
| ss_hot | 15.46 | -21.99 | 37.44 | 0.55 | 40.2 | 55.2 | yes |
| ff_hot | 13.00 | -25.43 | 38.43 | 0.50 | 39.8 | 55.5 | yes |
