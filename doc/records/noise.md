# Input noise spectrum at maximum gain

This page is written by `make record-noise` (capvega/records.py) and is not edited by hand. It was made on 2026-12-24 from the model bench's block runs on the extracted core at commit d1c0b98 (`signoff sim signoff/vga.toml model` at each locked corner, in build/records). Every figure here comes from the model, not from a transistor simulation of the whole VGA.

Input-referred noise density (nV/rtHz) of the whole VGA at vctl = +0.4 V, from the .noise spectrum of one stage block and the model's gain of the first stage into the second.

| Corner | 30 MHz | 100 MHz | 300 MHz | 1 GHz | Largest, 30 MHz to 1 GHz |
|---|---|---|---|---|---|
| tt | 6.39 | 5.55 | 5.43 | 5.86 | 6.39 |
| ss_cold | 4.67 | 4.00 | 3.90 | 4.09 | 4.67 |
| ss_hot | 8.06 | 7.42 | 7.37 | 10.23 | 10.23 |
| ff_hot | 8.64 | 7.45 | 7.31 | 8.42 | 8.64 |
