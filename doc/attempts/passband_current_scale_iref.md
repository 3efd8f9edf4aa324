# Crossing passband, attempt 4: the current scale held to iref

Change: the control pair's reference replica is a diode at vcr fed by twice iref (an M15 copy of 8.8/4 um), so that the pair's overdrive is the Vgs of a diode fed from iref and every control current is a ratio of iref. vctlcm keeps its own iref copy through Rl, and the rppd drop no longer sets the slope.

Run: the gain law's operating point at vctl = +0.4 and -0.4 V on the schematics of commit 819970b with this vga_ctrl, at the four locked corners, the eleven crossings of signoff/vga_crossings.toml and nine more conditions inside the specification's ranges, one run per condition.

| Quantity at maximum gain | rppd drop (819970b) | diode fed from iref |
|---|---|---|
| control ratio I_A/I_B at the end, -40 C | 10.1 to 24.1 | 18.3 to 22.0 |
| control ratio I_A/I_B at the end, 85 C | 7.3 to 13.5 | 6.3 to 6.8 |
| input tail current over all conditions | 478 to 1565 uA | 732 to 1157 uA |
| input tail current at ss, 1.08 V, 85 C, bcs | 478 uA | 732 uA |
| spread of gm_in/gm_load a stage | 6.4 dB | 4.2 dB |

Read through the law with k = 0.1, the end ratios put ax at 0.49 to 0.50 at 85 C and 0.74 to 0.78 at -40 C (0.52 to 0.80 over all conditions with the rppd drop, and 0.56 to 0.68 with the held law of attempt 5). The current scale holds to within about 20%, and the tail at the slowest hot condition rises by half. The slope now follows K instead of the rppd sheet: the pair's overdrive is (I/K)^(1/2), so the end ratio is three times larger at -40 C than at 85 C. Any one diode size then leaves either the hot conditions short of the gain range (end ratio 6.3, about 32 dB of span with no margin) or the cold ones far above it; a diode of 17.6/4 um gave end ratios of 12.5 to 14.9 when hot and 37 to 59 when cold. Not kept.
