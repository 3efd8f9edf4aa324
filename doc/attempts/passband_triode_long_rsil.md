# Crossing passband, attempt 2: triode damping with rsil at 354 um and 3 pF caps

Change: as attempt 1, with rsil at 354 um so that the triode sets the damping at every gain, and 3 pF cap_cmim (44.7 um square) in the triode path. Rl in vga_ctrl at 44 um.

Run: the whole VGA's band and response decks on the extraction of the redrawn stage (commit 41a1aa5, with Rl at 44 um), one run per condition.

| Condition | Band at maximum gain | Largest rise, vctl = -0.4 V |
|---|---|---|
| tt | 496 MHz | 2.7 dB |
| ss, 1.08 V, 85 C, wcs | 382 MHz | 2.4 dB |
| ss, 1.08 V, -40 C, bcs | 281 MHz | 2.4 dB |
| ss, 1.08 V, 85 C, bcs | 226 MHz | 2.1 dB |
| sf, 1.08 V, 85 C, bcs | 282 MHz | 2.2 dB |
| fs, 1.08 V, 85 C, bcs | 292 MHz | 2.2 dB |
| ff, 1.32 V, -40 C, wcs | 399 MHz | 2.9 dB |

With ideal 20 pF caps and Rl at 48 um the band at ss, 1.08 V, 85 C, bcs was 274 MHz, so the caps do not limit it. The stage alone then peaked inside 300 MHz on its own bench (0.58 to 0.63 dB against its 0.5 dB share of the window), so rsil was brought back to 236 um, which gives the bands of the pending row.
