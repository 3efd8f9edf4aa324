# Output offset at maximum gain

This page is written by `make record-offset` (capvega/records.py) and is not edited by hand. It was made on 2026-12-23 from the model bench's block runs on the extracted core at commit 5508597 (`signoff sim signoff/vga.toml model` at each locked corner, in build/records). Every figure here comes from the model, not from a transistor simulation of the whole VGA.

Threshold mismatch only (AVT of 3.9 mV um for NMOS and 2.2 mV um for PMOS pairs), each matched pair of the last stage referred to its input and multiplied by its DC gain; the first stage is AC-coupled. 100000 draws with seed 20261223.

| Corner | Sigma, model (mV) | Sigma of 100000 draws (mV) | 99.73% of draws within (mV) | Largest draw (mV) |
|---|---|---|---|---|
| tt | 4.29 | 4.29 | 12.85 | 21.31 |
| ss_cold | 5.14 | 5.16 | 15.32 | 22.54 |
| ss_hot | 4.04 | 4.05 | 12.04 | 17.74 |
| ff_hot | 3.59 | 3.60 | 10.78 | 16.55 |
