# Model records

This page is written by `make records` (capvega/records.py) and is not edited by hand. It was made on 2026-12-23 at commit be5f5fe with local changes, from the model bench's block runs on the extracted core (`signoff sim signoff/vga.toml model` at each locked corner, in build/records). Every figure here comes from the model, not from a transistor simulation of the whole VGA.

## Gain law on a fine control grid

The model's gain at 100 MHz at 801 control points from -0.4 to +0.4 V. Each stage parameter (gm_in, the fold split, the fold pole, the output resistance, zero and poles, and both couplings) is taken from the block runs at the 41 sweep points and interpolated by a cubic spline between them.

| Corner | Gain at +0.4 V (dB) | Gain at -0.4 V (dB) | Range (dB) | Fit error, central 26 dB (dB) | Smallest slope (dB/V) | Largest slope (dB/V) | Monotonic |
|---|---|---|---|---|---|---|---|
| tt | 16.43 | -25.49 | 41.92 | 0.49 | 46.5 | 60.8 | yes |
| ss_cold | 19.77 | -25.65 | 45.42 | 0.51 | 52.3 | 67.9 | yes |
| ss_hot | 15.46 | -21.99 | 37.44 | 0.55 | 40.2 | 55.2 | yes |
| ff_hot | 13.00 | -25.43 | 38.43 | 0.50 | 39.8 | 55.5 | yes |

## Input noise spectrum at maximum gain

Input-referred noise density (nV/rtHz) of the whole VGA at vctl = +0.4 V, from the .noise spectrum of one stage block and the model's gain of the first stage into the second.

| Corner | 30 MHz | 100 MHz | 300 MHz | 1 GHz | Largest, 30 MHz to 1 GHz |
|---|---|---|---|---|---|
| tt | 6.27 | 5.62 | 5.50 | 5.83 | 6.27 |
| ss_cold | 4.41 | 3.94 | 3.85 | 4.01 | 4.41 |
| ss_hot | 7.94 | 7.40 | 7.28 | 8.49 | 8.49 |
| ff_hot | 8.70 | 7.70 | 7.56 | 8.47 | 8.70 |

## Output offset at maximum gain

Threshold mismatch only (AVT of 3.9 mV um for NMOS and 2.2 mV um for PMOS pairs), each matched pair of the last stage referred to its input and multiplied by its DC gain; the first stage is AC-coupled. 100000 draws with seed 20261223.

| Corner | Sigma, model (mV) | Sigma of 100000 draws (mV) | 99.73% of draws within (mV) | Largest draw (mV) |
|---|---|---|---|---|
| tt | 4.29 | 4.29 | 12.85 | 21.31 |
| ss_cold | 5.14 | 5.16 | 15.32 | 22.54 |
| ss_hot | 4.04 | 4.05 | 12.04 | 17.74 |
| ff_hot | 3.59 | 3.60 | 10.78 | 16.55 |
