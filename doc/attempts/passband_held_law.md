# Crossing passband, attempt 5: the slope held by a weak-inversion reference over rsil

Change: vga_ctrl's string current is no longer an iref copy. A weak-inversion pair fed from iref (Ma 40/2 um, Mb 320/2 um over 188 um of rsil, Mb cascoded) sets I = UT ln(8 I1/I)/R_rsil, whose TC nearly cancels between UT and rsil, and the string (23 um and 8 um of rppd, 2 um of rhigh) turns it into Vov0, so Vov0 follows a ratio of resistors rather than the rppd sheet and the supply. Every vlp replica (vga_ctrl's diode, the CMFB replica, the damping replica, the bias replicas) is 0.5 um long instead of 0.15 um, so that the load current per control current no longer follows the supply and the process through channel-length modulation.

Run: the gain law's operating point at both control ends on the schematics, then the gain, band and response decks on the extraction of commit 27713b7 (the built circuit, with the threshold replica at 80/1 um, the stage's rsil at 300 um and 9 um triodes, the feed-forward diode vlf, the wider input-current fold part and a 27 um input pair), one run per condition at the four locked corners, the eleven crossings and the nine further conditions of benches/conditions.toml.

| Quantity | 819970b | held law |
|---|---|---|
| control ratio at the end (schematics) | 7.3 to 24.1 | 8.5 to 14.5 |
| gm_in/gm_load a stage (schematics) | 8.8 to 15.2 dB | 9.4 to 11.2 dB |
| gain_max (extraction) | 12.89 to 23.94 dB | 14.52 to 19.01 dB |
| gain_min (extraction) | -20.55 to -34.38 dB | -23.57 to -30.26 dB |
| band at ss, 1.08 V, 85 C, bcs (extraction) | 174 MHz | 257 MHz |
| crossings under 300 MHz (extraction) | six | three (257, 274 and 276 MHz) |

The held law lifts the worst band by about half but does not reach 300 MHz at the slow and hot crossings with 1.08 V, because the currents still follow K (the tail at ss, 1.08 V, 85 C, bcs is 561 uA against 889 uA at tt on the schematic). The gain freed at the slow and cold conditions cannot be spent on load current everywhere: a longer string (larger Vov0) takes vga_ctrl's end ratio at ff_hot under the 6.31 that its own row holds (6.15 with 180 um of rsil in the reference), and a larger load ratio takes the supply at tt toward 3.5 mA.
