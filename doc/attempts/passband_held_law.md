# Crossing passband, attempt 5: the slope held by a weak-inversion reference over rsil

Change: vga_ctrl's string current is no longer an iref copy. A weak-inversion pair fed from iref (Ma 40/2 um, Mb 320/2 um over 193 um of rsil, Mb cascoded) sets I = UT ln(8 I1/I)/R_rsil, whose TC nearly cancels between UT and rsil, and the string (23 um and 14 um of rppd, 2 um of rhigh) turns it into Vov0, so Vov0 follows a ratio of resistors rather than the rppd sheet and the supply. Every vlp replica (vga_ctrl's diode, the CMFB replica, the damping replica, the bias replicas) is 0.5 um long instead of 0.15 um, so that the load current per control current no longer follows the supply and the process through channel-length modulation.

Run: the gain law's operating point at both control ends, and the gain, band and response decks, on the schematics of the whole VGA at the four locked corners, the eleven crossings and nine more conditions, one run per condition.

| Quantity | 819970b | held law |
|---|---|---|
| control ratio at the end | 7.3 to 24.1 | 8.2 to 16.6 |
| gm_in/gm_load a stage | 8.8 to 15.2 dB | 9.3 to 11.6 dB |
| gain_max (schematics) | 12.8 to 24.3 dB | 13.0 to 17.7 dB |
| gain_min (schematics) | -20.9 to -35.0 dB | -23.7 to -30.5 dB |
| band at ss, 1.08 V, 85 C, bcs (schematics) | 220 MHz | 304 MHz |

The held law lifts the worst band by about 40% but does not reach 300 MHz there on the extraction, because the currents still follow K (the tail at that condition is 535 uA against 878 uA at tt). The gain freed at the slow and cold conditions cannot be spent on load current everywhere, because ff_hot keeps gain_max near 13 dB. Extracted figures of the built circuit are in attempt 6.
