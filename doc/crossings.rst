Crossing runs
=============

The locked corners pair slow devices with slow passives and fast with fast. The ranges of the specification also allow the crossings below. Each short bench (gain, band, cmfb, noise, compression and function) was run once at each of them outside CI with ``make crossings`` on 2026-12-23, on the schematics of commit b48044d, with no mismatch. The drawn cells carry no estimated wire loads in their schematics since the core was drawn, so these runs have none either. CI runs the same corners whole through signoff/vga_crossings.toml, and its rows are listed there.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - gain_max (dB)
     - gain_min (dB)
     - Fit error (dB)
     - Band (MHz)
     - Loop margin (deg)
     - Noise (nV/rtHz)
     - Compression (Vppd)
     - Span from power-up (dB)
     - Settling to 0.5 dB (ns)
   * - ss_cold_bcs
     - ss, 1.08 V, -40 C, bcs
     - 23.3
     - -33.2
     - 0.37
     - 314
     - 62.2
     - 3.90
     - 0.79
     - 56.7
     - 118
   * - ss_hot_low_bcs
     - ss, 1.08 V, 85 C, bcs
     - 17.0
     - -28.3
     - 0.40
     - **253**
     - 70.2
     - 7.45
     - 0.55
     - 45.7
     - 94
   * - ff_hot_low
     - ff, 1.08 V, 85 C, bcs
     - 14.5
     - -25.3
     - 0.44
     - 464
     - 72.2
     - 7.49
     - 0.54
     - 39.9
     - 189
   * - ff_cold_wcs
     - ff, 1.32 V, -40 C, wcs
     - 15.2
     - -22.7
     - 0.44
     - 352
     - 67.6
     - 4.21
     - 1.12
     - 38.1
     - 186
   * - ss_hot_bcs
     - ss, 1.32 V, 85 C, bcs
     - 15.2
     - -28.3
     - 0.38
     - 370
     - 74.4
     - 7.63
     - 0.61
     - 43.8
     - 98
   * - sf_cold
     - sf, 1.08 V, -40 C, wcs
     - 18.6
     - -25.1
     - 0.49
     - 1104
     - 68.0
     - 3.99
     - 0.96
     - 43.6
     - 172
   * - sf_hot
     - sf, 1.08 V, 85 C, bcs
     - 15.7
     - -27.7
     - 0.44
     - 305
     - 74.1
     - 7.51
     - 0.55
     - 43.9
     - 159
   * - fs_cold
     - fs, 1.08 V, -40 C, wcs
     - 19.1
     - -23.5
     - 0.41
     - 538
     - 66.5
     - 3.83
     - 1.04
     - 42.7
     - 166
   * - fs_hot
     - fs, 1.08 V, 85 C, bcs
     - 16.3
     - -25.9
     - 0.43
     - 329
     - 72.6
     - 7.19
     - 0.56
     - 42.6
     - 148

The figure in bold misses its row (passband at least 300 MHz), and stands in signoff/pending with the three attempts of the design notes. Every other row of these benches is met at every crossing: gain at least 12 dB and at most -20 dB, fit error under 1 dB, monotonic gain, loop margins over 45 degrees (the CMFB of both stages and the control common-mode loop), noise under 8 nV/rtHz, compression over 0.3 Vppd and a span over 32 dB. The settling time is that of the function bench's step from minimum to maximum gain, and gates nothing. The operating-point rows (fold, cascode and tail headroom) are judged at these corners by signoff/vga_op.toml. The offset and supply benches were not run at the crossings.

Against the record below, the offset devices of vga_ctrl are narrower (k lower), the drawn cells lost their wire loads, and the band at ss_hot_low_bcs reads 253 MHz without them (217 MHz with them before). The other three crossings that missed 300 MHz with wire loads meet it here without them (314, 305 and 329 MHz), which the extracted core has not been run at.

Earlier record
--------------

The same benches at the same crossings, run by ``make crossings`` earlier on 2026-12-23 on the schematic of commit 8ea4bd3, with its estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - gain_max (dB)
     - gain_min (dB)
     - Fit error (dB)
     - Band (MHz)
     - Loop margin (deg)
     - Noise (nV/rtHz)
     - Compression (Vppd)
     - Span from power-up (dB)
   * - ss_cold_bcs
     - ss, 1.08 V, -40 C, bcs
     - 22.9
     - -32.7
     - 0.36
     - **274**
     - 62.5
     - 3.93
     - 0.76
     - 55.7
   * - ss_hot_low_bcs
     - ss, 1.08 V, 85 C, bcs
     - 16.7
     - -27.9
     - 0.38
     - **217**
     - 70.3
     - 7.51
     - 0.53
     - 45.0
   * - ff_hot_low
     - ff, 1.08 V, 85 C, bcs
     - 14.3
     - -25.1
     - 0.46
     - 369
     - 72.3
     - 7.54
     - 0.53
     - 39.4
   * - ff_cold_wcs
     - ff, 1.32 V, -40 C, wcs
     - 15.0
     - -22.5
     - 0.42
     - 353
     - 67.6
     - 4.25
     - 1.09
     - 37.6
   * - ss_hot_bcs
     - ss, 1.32 V, 85 C, bcs
     - 14.9
     - -28.0
     - 0.40
     - 303
     - 74.4
     - 7.70
     - 0.59
     - 43.2
   * - sf_cold
     - sf, 1.08 V, -40 C, wcs
     - 18.3
     - -24.8
     - 0.47
     - 920
     - 68.2
     - 4.03
     - 0.89
     - 43.0
   * - sf_hot
     - sf, 1.08 V, 85 C, bcs resistors
     - 15.4
     - -27.3
     - 0.42
     - **246**
     - 74.1
     - 7.57
     - 0.53
     - 43.2
   * - fs_cold
     - fs, 1.08 V, -40 C, wcs
     - 18.8
     - -23.2
     - 0.39
     - 969
     - 66.7
     - 3.86
     - 1.01
     - 42.1
   * - fs_hot
     - fs, 1.08 V, 85 C, bcs resistors
     - 16.1
     - -25.6
     - 0.42
     - **262**
     - 72.7
     - 7.24
     - 0.55
     - 42.0

Figures in bold miss their row (passband at least 300 MHz). Every other row of these benches is met at every crossing: gain at least 12 dB and at most -20 dB, fit error under 1 dB, monotonic gain, loop margins over 45 degrees (the CMFB of both stages and the control common-mode loop), noise under 8 nV/rtHz, compression over 0.3 Vppd and a span over 32 dB. The operating-point rows (fold, cascode and tail headroom) are judged at these corners by signoff/vga_op.toml. The offset and supply benches were not run at the crossings.

Against the first record (schematic of commit a65c122), ff_cold_wcs now meets its gain rows (11.2 and -17.0 dB before) and its fit error (1.13 dB before), ff_hot_low its tail headroom (-14 mV before), and ss_cold_bcs its compression (0.29 Vppd before). Those cases are kept as rows in signoff/vga_crossings.toml and signoff/vga_op.toml.

Causes
------

The control overdrive Vov0 is a copy of iref across rppd plus the small overdrive of the threshold replica. The copy is now cascoded, so Vov0 no longer follows the supply, but a fixed bench iref still lets it follow the rppd sheet: 0.24 V at ss_cold_bcs against 0.30 V at tt. The span was widened to meet the range rows at the wcs corners, where Vov0 is highest.

With bcs resistors the load current at maximum gain falls with the square of the sheet, and rsil falls with it, so R gm_load drops and the active-inductor zero is lost where the devices are also hot or slow. At the wcs corners the same product peaks the response, so no rsil length serves both ends. The design notes keep the three attempts made. The cure is a reference current that follows 1/R of rppd, which a bandgap voltage across an rppd resistor gives. The misses stand in signoff/pending.
