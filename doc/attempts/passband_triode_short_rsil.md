# Crossing passband, attempt 1: triode damping beside the 118 um rsil

Change: each load got an NMOS triode (8/0.5 um, two fingers) from its output to its gate, AC-coupled by two 1 pF cap_cmim with both ends held at 0 V by an rhigh of 100 um (about 270 kohm), its gate at the Vgs of a load replica at 1/20 of the load current. rsil stayed at 118 um.

Run: the whole VGA's band and response decks on the drawn core's extraction of commit 3a55125, with the new devices added to the stage's extracted netlist as schematic devices.

| Condition | Band at maximum gain | Largest rise, vctl = -0.4 V |
|---|---|---|
| tt | 362 MHz | 1.5 dB |
| ss, 1.08 V, -40 C, wcs | 379 MHz | 1.5 dB |
| ff, 1.32 V, 85 C, bcs | 327 MHz | 1.4 dB |
| ss, 1.08 V, 85 C, bcs | 176 MHz | 0.8 dB |
| fs, 1.08 V, 85 C, bcs | 216 MHz | 1.0 dB |

The peaking was held everywhere, but the band at maximum gain fell at every condition, because rsil's fixed conductance adds most where gm_load is smallest.
