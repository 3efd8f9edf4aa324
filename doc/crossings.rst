Crossing runs
=============

The locked corners pair slow devices with slow passives and fast with fast. The ranges of the specification also allow the crossings below. Each short bench (band, cmfb, compression, function, gain, noise, recovery, response) was run once at each of them with ``make crossings`` on 2026-12-24, on the extracted core of commit 65a2384 (the drawn cells from their extraction, vga_bias from its schematic), with no mismatch. This page is written by capvega/crossings.py from those runs. CI runs the gain, band, response, cmfb and noise benches at the same corners through signoff/vga_crossings.toml, and its rows are listed there; the compression, function and recovery benches are run here only.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - gain_max (dB)
     - gain_min (dB)
     - Fit error (dB)
     - Band (MHz)
     - Rise at -0.4 V (dB)
     - Loop margin (deg)
     - Noise (nV/rtHz)
     - Compression (Vppd)
     - Span from power-up (dB)
     - Settling to 0.5 dB (ns)
     - Recovery (ns)
   * - ss_cold_bcs
     - ss, 1.08 V, -40 C, bcs
     - 18.7
     - -30.4
     - 0.50
     - 437
     - 0.99
     - 62.3
     - 4.15
     - 0.68
     - 49.2
     - 123
     - 100
   * - ss_hot_low_bcs
     - ss, 1.08 V, 85 C, bcs
     - 15.2
     - -27.9
     - 0.43
     - **251**
     - 1.17
     - 67.4
     - 7.72
     - 0.47
     - 43.1
     - 109
     - 100
   * - ff_hot_low
     - ff, 1.08 V, 85 C, bcs
     - 14.5
     - -25.9
     - 0.47
     - 335
     - 1.71
     - 67.3
     - 7.56
     - 0.43
     - 40.4
     - 98
     - 100
   * - ff_cold_wcs
     - ff, 1.32 V, -40 C, wcs
     - 16.5
     - -24.6
     - 0.42
     - 902
     - 2.03
     - 62.1
     - 3.88
     - 0.76
     - 41.6
     - 188
     - **310**
   * - ss_hot_bcs
     - ss, 1.32 V, 85 C, bcs
     - 14.5
     - -27.2
     - 0.41
     - 310
     - 1.30
     - 71.3
     - 7.70
     - 0.51
     - 41.7
     - 114
     - 100
   * - sf_cold
     - sf, 1.08 V, -40 C, wcs
     - 17.7
     - -27.0
     - 0.47
     - 660
     - 1.51
     - 61.4
     - 3.98
     - 0.70
     - 44.6
     - 153
     - 100
   * - sf_hot
     - sf, 1.08 V, 85 C, bcs
     - 14.7
     - -27.5
     - 0.46
     - **280**
     - 1.48
     - 70.5
     - 7.64
     - 0.46
     - 42.2
     - 114
     - 100
   * - fs_cold
     - fs, 1.08 V, -40 C, wcs
     - 18.3
     - -26.2
     - 0.41
     - 702
     - 1.74
     - 59.2
     - 3.84
     - 0.71
     - 44.6
     - 144
     - 100
   * - fs_hot
     - fs, 1.08 V, 85 C, bcs
     - 15.4
     - -26.7
     - 0.45
     - **294**
     - 1.64
     - 68.6
     - 7.38
     - 0.47
     - 42.1
     - 113
     - 100
   * - ff_hot_wcs
     - ff, 1.32 V, 85 C, wcs
     - 14.2
     - -24.0
     - 0.50
     - 473
     - 2.26
     - 67.9
     - 7.31
     - 0.50
     - 38.4
     - 253
     - 100
   * - fs_hot_high_wcs
     - fs, 1.32 V, 85 C, wcs
     - 15.1
     - -24.5
     - 0.43
     - 439
     - 2.06
     - 67.7
     - 7.17
     - 0.55
     - 39.5
     - 108
     - 100

A figure in bold lies outside the limit of its row at the locked corners. Those of band.f1db_mhz at ss_hot_low_bcs, sf_hot, fs_hot miss a row of signoff/vga_crossings.toml, which stands in signoff/pending with its attempts. Those of recovery.recovery_ns at ff_cold_wcs have no row at the crossings and are recorded here only. The rise is the largest rise of the gain above its 100 MHz value from 100 MHz to 3 GHz at minimum gain, where it is largest. The settling time is that of the function bench's step from minimum to maximum gain, and the recovery time that of the recovery bench; neither gates CI at these corners. The offset and supply benches were not run at the crossings.
