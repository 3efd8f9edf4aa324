Crossing runs
=============

The locked corners pair slow devices with slow passives and fast with fast. The ranges of the specification also allow the crossings below, and each was run once outside CI with ``make crossings`` (configuration signoff/crossings/vga.toml) on 2026-12-22, on the schematic of commit a65c122. The short benches gain, band, cmfb, noise and compression were run at each crossing with no mismatch. The function, offset and supply benches were not run there.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - Missed there
   * - ss_cold_bcs
     - ss, 1.08 V, -40 C, bcs
     - passband 254 MHz (limit 300), compression 0.29 Vppd (limit 0.3)
   * - ff_hot_low
     - ff, 1.08 V, 85 C, bcs
     - tail headroom -14 mV (the project's own row, limit 0)
   * - ff_cold_wcs
     - ff, 1.32 V, -40 C, wcs
     - gain 11.2 dB at maximum (limit 12) and -17.0 dB at minimum (limit -20), fit error 1.13 dB (limit 1)
   * - ss_hot_bcs
     - ss, 1.32 V, 85 C, bcs
     - nothing

Every other row of those benches was met at the four crossings, the stretch rows aside. Before the CMFB mirror was shortened (see the design notes) the CMFB margin at ss_cold_bcs was 44.1 degrees. It is now 60.1 degrees.

Causes
------

The control overdrive Vov0 is a 20 uA drop across rppd plus the small overdrive of the threshold replica. A fixed bench iref lets Vov0 follow the sheet resistance of rppd, so it reads 0.386 V at ff_cold_wcs and 0.268 V at ss_cold_bcs against 0.336 V at tt. At ff_cold_wcs the slope a falls and the span shrinks to 28 dB. At ss_cold_bcs the slope rises, the load overdrive at maximum gain falls to 50 mV, and the band and compression fall with it. The locked corners hide this because slow devices come with high resistance there and the two shifts partly cancel.

At ff_hot_low the input devices need less gate voltage but the vcmi replica sits on an rppd drop that is low at bcs, so the tail leaves saturation at maximum gain.

The review of the first cut found the same spread and a further miss of the band at ss, 1.08 V, 85 C with bcs resistors (V1 and V3 in the design review). None of these is mended yet. They stand in signoff/pending under crossings. The cure for the first two is a reference current that follows 1/R of rppd, which a bandgap voltage across an rppd resistor gives, or a generator that sets Vov0 from a ratio of resistors.
