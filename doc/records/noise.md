# Input noise spectrum at maximum gain

This page is written by `make record-noise` (capvega/records.py) and is not edited by hand. It was made on 2026-12-23 from the model bench's block runs on the extracted core at commit 5508597 (`signoff sim signoff/vga.toml model` at each locked corner, in build/records). Every figure here comes from the model, not from a transistor simulation of the whole VGA.

Input-referred noise density (nV/rtHz) of the whole VGA at vctl = +0.4 V, from the .noise spectrum of one stage block and the model's gain of the first stage into the second.

| Corner | 30 MHz | 100 MHz | 300 MHz | 1 GHz | Largest, 30 MHz to 1 GHz |
|---|---|---|---|---|---|
| tt | 6.27 | 5.62 | 5.50 | 5.83 | 6.27 |
| ss_cold | 4.41 | 3.94 | 3.85 | 4.01 | 4.41 |
| ss_hot | 7.94 | 7.40 | 7.28 | 8.49 | 8.49 |
| ff_hot | 8.70 | 7.70 | 7.56 | 8.47 | 8.70 |
