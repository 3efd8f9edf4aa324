# Crossing passband, attempt 3: the control overdrive (Rl in vga_ctrl at 48 um)

Change: with the damped loads (rsil 354 um, 3 pF caps, 8 um triodes), Rl in vga_ctrl at 48 um instead of 44 um, so that Vov0 and the load current at maximum gain are 9% and about 20% higher.

Run: the whole VGA's band and gain decks on the drawn core's extraction of commit 3a55125, with the damping devices added to the stage's extracted netlist as schematic devices, one run per condition.

| Condition | Band, Rl 48 um | Band, Rl 44 um | gain_min, Rl 48 um | gain_min, Rl 44 um |
|---|---|---|---|---|
| ss, 1.08 V, 85 C, bcs | 261 MHz | 222 MHz | -27.2 dB | -29.1 dB |
| ss, 1.08 V, -40 C, bcs | 337 MHz | 277 MHz | -31.9 dB | -34.3 dB |
| sf, 1.08 V, 85 C, bcs | 324 MHz | 276 MHz | -26.6 dB | -28.4 dB |
| fs, 1.08 V, 85 C, bcs | 336 MHz | 287 MHz | -24.8 dB | -26.5 dB |
| fs, 1.32 V, 85 C, wcs | 657 MHz | 600 MHz | -19.5 dB | -21.0 dB |
| ff, 1.32 V, 85 C, wcs | 734 MHz | 675 MHz | -19.1 dB | -20.5 dB |

The larger overdrive recovers the band at three of the four bcs crossings but loses the gain range at the hot wcs conditions at 1.32 V, where gain_min misses the specification's -20 dB. Vov0 is iref times an rppd, so with a fixed iref it follows the rppd sheet, and no single Rl serves both ends of the sheet.
