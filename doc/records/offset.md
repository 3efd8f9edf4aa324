# Output offset at maximum gain

This page is written by `make record-offset` (capvega/records.py) and is not edited by hand. It was made on 2026-12-24 from the model bench's block runs on the extracted core at commit d1c0b98 (`signoff sim signoff/vga.toml model` at each locked corner, in build/records). Every figure here comes from the model, not from a transistor simulation of the whole VGA.

Threshold mismatch only (AVT of 3.9 mV um for NMOS and 2.2 mV um for PMOS pairs), each matched pair of the last stage referred to its input and multiplied by its DC gain; the first stage is AC-coupled. 100000 draws with seed 20261223.

| Corner | Sigma, model (mV) | Sigma of 100000 draws (mV) | 99.73% of draws within (mV) | Largest draw (mV) |
|---|---|---|---|---|
| tt | 4.15 | 4.15 | 12.47 | 19.99 |
| ss_cold | 4.47 | 4.48 | 13.26 | 18.93 |
| ss_hot | 3.90 | 3.90 | 11.68 | 17.32 |
| ff_hot | 3.63 | 3.64 | 10.93 | 15.67 |
