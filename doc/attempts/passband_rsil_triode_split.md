# Crossing passband, attempt 6: the damping split reset on the held law

Change: with the held law of attempt 5, the stage's rsil and damping triode were swept on the whole VGA: rsil 236 um with an 8 um triode (as drawn before), rsil 300 um with 8, 9 and 10 um triodes.

Run: the band and response decks on the schematics of the whole VGA at the four locked corners, the eleven crossings and nine more conditions, one run per condition. The 300 um rows with 8 and 10 um triodes and the 236 um row were run with an earlier variant of the control generator (offset devices at 0.8 um and a shorter string, so k about twice the built one), the 9 um row with the generator of attempt 5 before its threshold replica was shortened; the rows compare the split, and the built circuit's extracted figures are in attempt 5.

| rsil, triode | worst band (schematics) | largest rise, vctl = -0.4 V | largest rise, vctl = 0 |
|---|---|---|---|
| 236 um, 8 um | 304 MHz | 2.95 dB | 1.86 dB |
| 300 um, 8 um | 390 MHz | 3.32 dB | 2.21 dB |
| 300 um, 9 um | 338 MHz | 2.25 dB | 1.25 dB |
| 300 um, 10 um | 300 MHz | 1.37 dB | 0.59 dB |

The worst band is always ss, 1.08 V, 85 C, bcs, and the largest rise always a fast, hot, wcs condition. rsil 300 um with a 9 um triode was built: it raises the worst band and lowers the worst peaking together. Its extracted figures are in signoff/pending and the README.
