Design notes
============

Failures met while the VGA was sized and drawn, each with its cause and fix. Those of the first cut were found in ngspice runs of the whole VGA, at the corner named, before the schematics were drawn. Those of the second cut were found in runs of the whole VGA at the locked corners, at the crossings of signoff/vga_crossings.toml and at six more conditions inside the specification's ranges (tt with wcs passives, tt at 1.08 V with bcs, ff at 1.32 V and -40 C with bcs, ss at 1.32 V and -40 C with wcs, sf at 1.32 V and 85 C, fs at 1.32 V and -40 C), and those of the drawn core in the layout runs.

Operating point did not converge
--------------------------------

Cause: two nets of the bias block were joined by 0 ohm resistors, which ngspice sets to 1e-12 ohm. Gmin and source stepping both failed and the transient operating point ran for minutes. Fix: the nets were merged and the resistors removed.

Control pair carried twice the planned current
----------------------------------------------

Cause: M15 was sized from a hand estimate of K at L = 4 um. I_R came out 50 uA instead of 20 uA. Fix: M15, M16 and M15r are W 4 um, and the offset devices W 0.4 um, which gives I_R = 19.6 uA at tt.

Load-current mirror read 38% high at maximum gain
-------------------------------------------------

Cause: at maximum gain I_B is a few microamperes, so the NMOS mirror between the I_B diode and vlp ran in weak inversion at L = 1 um with 0.4 V of drain-voltage difference, and drain-induced barrier lowering raised the copy. Fix: L = 2 um. The copy is still about 24% high at maximum gain, which the law absorbs at the top of the sweep. A cascoded mirror is the cure if the model row needs it.

Tail in triode at maximum gain
------------------------------

Cause: the vcmi replica was fed with the wrong share of I_R, so vcmi sat at 0.66 V and the tail had 0.11 V. Fix: the replica current was set to the maximum-gain density of the input device, and vcmi came to 0.80 V with 0.25 V across the tail.

Gain centred 6 dB low
---------------------

Cause: the input devices at L = 0.28 um are velocity-saturated and the loads at L = 0.5 um are not, so equal scaling of the law put the sweep at -29.6 to +8.6 dB, as the design review had warned (R4). Fix: the load current was halved through the replica ratio and the input devices were widened. The sweep is now -21.8 to +15.7 dB at tt.

Passband of 177 MHz at ss_hot
-----------------------------

Cause: at maximum gain the load carried 46 uA and R gm_load was about 0.5, so the active inductor gave no zero, and the output and fold poles sat near 700 MHz. Fix: every stage current and width was raised by 1.45, and rsil was raised to about 1.3 kohm, where R gm_load is about 1.6. The band is now 336 MHz at ss_hot.

A global size edit changed the wrong device
-------------------------------------------

Cause: a text replacement meant for the trim devices also matched the vfa diode in vga_ctrl, which became W 6 um at L 2 um. At ss_hot vfa fell to 0.10 V, the fold ran 60% high and the CMFB railed. The run showed it as noise of 14.9 nV/rtHz. Fix: the diode was restored, and sizes are since changed by instance name only.

Trim too weak for the spread of the fold ratio
----------------------------------------------

Cause: the input-current fold part is a degenerated PMOS copy and the input current an NMOS copy, and their ratio moved from 0.71 (ss_cold) to 0.97 (ff_hot) of the input current. The trim, sized for 15%, railed at ss_hot and ss_cold and left the load current unregulated. Fix: the feed-forward share was lowered to 80% and the trim was widened, with an rppd of 0.46 kohm in its source to hold its noise down.

CMFB loop gain below unity at ss_cold
-------------------------------------

Cause: with the trim railed, the error pair's output sat against its tail, and at minimum gain the output common mode is only 1/(2 gm_load) deep, so the loop never crossed unity and the phase margin was undefined. Fix: the stronger trim above, a 4 um PMOS mirror in the error amplifier, sense resistors halved to 27 kohm to move the sense pole up, and the compensation raised to about 1 pF, which also mended a 39 degree margin at tt. The smallest margin is now 51 degrees at ss_cold.

Fold out of saturation at ss_cold and minimum gain
--------------------------------------------------

Cause: at 1.08 V and -40 C the output sits near 0.6 V at minimum gain, and vcg left the fold node 0.19 V above the cascode's saturation, so the load-current fold part and the trim went into triode and the common mode fell 43 mV below its reference. Fix: the vcg follower was narrowed so that vcg sits lower, and the load-current fold part was widened. The fold parts now keep 15 mV or more at every control point. The trim still enters triode near minimum gain at ss_cold, which the plan allows.

Noise of 8.2 nV/rtHz at ss_hot
------------------------------

Cause: after the trim and sense changes the first stage's input pair, rsil and load-current fold each gave 1.7 to 2.5 nV/rtHz at the input. Fix: both stages were scaled by 1.3 in current and width, with the input devices at W 24 um. The noise is 6.99 nV/rtHz at ss_hot, and the supply current rose to 2.79 mA at tt.

CMFB margin under 45 degrees at a crossing
------------------------------------------

Cause: the 4 um PMOS mirror of the error amplifier, chosen for loop gain, put 0.53 pF on a 50 uS node, a pole at 15 MHz, and with the sense pole at 28 MHz the margin was 44.2 degrees at ss, 1.08 V, -40 C with bcs resistors. The review of the first cut found it. Fix: the mirror is 2 um by 1 um, which gives 63.0 degrees at ss_cold and 60.1 degrees at that crossing with the operating point unchanged.

Second cut
==========

Control overdrive followed the supply
-------------------------------------

Cause: Mbn2 in vga_bias, with L = 1 um, had its drain one PMOS Vsg below vdd, so its copy of iref rose 7% from 1.08 to 1.32 V, and Vov0 with it (320 mV at 1.08 V, 355 mV at 1.32 V, ss and -40 C). Fix: a wide cascode Mbnc (160/1 um, gate on iref) holds Mbn2 near 0.2 V. Vov0 now moves about 7 mV over the supply range. A second cascode on the diode side, tried later to match the two Vds, raised the copy by 25% and moved Vov0 with the rppd sheet alone, which lost the range at the wcs corners, so it was not kept.

A gate-tied cascode starved the mirror
--------------------------------------

Cause: cascodes of 40/0.5 and 40/4 um with their gates on the mirror's own gate had too much Vgs, so Mx and Mbn2 went 20 to 150 mV into triode and Vov0 fell to about 0.13 V. Fix: the 160/1 um cascode on the NMOS side only.

Threshold replica drifted with temperature
------------------------------------------

Cause: Mth at 80/4 um added about 15 mV to Vov0 from -40 to 85 C. Fix: Mth is 320/4 um, which roughly halves the drift.

Control common-mode loop left an offset
---------------------------------------

Cause: the error amplifier's mirror ran at another current density than the gate sources Msp/Msn, and its 1 um pair had too little gain, so the pair's gates sat 5 to 8 mV off the reference. Fix: pair and mirror at L = 4 um, the mirror at the density of Msp. The error is under 1.2 mV.

One-mirror load-current path cost the minimum gain
--------------------------------------------------

Cause: feeding vlp straight from M16 put M16 into triode at 1.08 V and minimum gain (-23 mV at ss_cold) and cost gain_min at ss_hot. Fix: the three-mirror path was kept.

Cascode out of saturation at skewed corners
-------------------------------------------

Cause: vcg came from an NMOS follower, which set an NMOS threshold against the PMOS cascode's, and skewed process does not track (-36 mV at sf, 1.08 V, 85 C). Fix: vcg is a wide PMOS diode (Mkd, 80/0.15 um, weak inversion) hung below the replica load through Roff, with a fixed 2.5 uA sink and a doubled replica. A 5 um diode first drew 5 to 19% of the replica current and left the replica 20 to 25 mV under the output common mode when hot.

Fold and trim out of saturation at ss_cold, minimum gain
--------------------------------------------------------

Cause: with a 52 um cascode and a 42 um trim the stack needed 16 mV more than the 0.47 V available at 1.08 V and -40 C. Fix: trim 80 um over 0.33 kohm, cascode wider, input-current degeneration lowered.

Input tail out of saturation when hot with bcs resistors
--------------------------------------------------------

Cause: the vcmi drop carried the replica current, which scales with K, so it fell when hot and grew when cold. Fix: the drop comes from an iref copy through rppd and rsil, and the replica's own current is sunk back out of the drop node. A copy of the load current lowers the drop toward minimum gain, which the ss_hot gain_min needed (the 0.5 um tail's current rose 6% with its Vds). This slows the settling after a gain step (156 ns to 0.5 dB at tt), because vcmi now moves with the gain through the coupling's 43 kohm and 2 pF.

Power-up span of 30.6 dB at ss_hot
----------------------------------

Cause: with the vcmi replica cut to 6 uA, vcmi charged the four coupling networks too slowly and was still 0.2 V low 1 us after power-up. Fix: the replica is back at 30 uA.

CMFB error-pair tail in triode at maximum gain
----------------------------------------------

Cause: the pair (W/L 5) was in moderate inversion with Vgs near 0.28 V, and Me3's saturation voltage was 0.15 to 0.2 V. Fix: pair W/L 32 in weak inversion, tail from a local weak-inversion diode at 10 uA, compensation raised to 1.35 pF to keep the phase margin above 62 degrees.

Trim near cut-off at ff_hot
---------------------------

Cause: the input-current fold part supplied about 97% of the input current there, so the CMFB could not correct a fold error. Fix: the feed-forward ratio was lowered. The trim now carries 45 to 97 uA at ff_hot.

Passband at the bcs crossings
-----------------------------

Cause: Vov0 is iref times an rppd, so with bcs resistors the load current at maximum gain falls with the square of the sheet, and rsil falls with it. The active-inductor zero is lost and the fold and output poles sit near 600 to 700 MHz. At the wcs corners the same product R gm_load is 2.2 to 2.6 and the response peaks, so no rsil length serves the whole spread. Three attempts were made and are kept as the record of this miss.

#. rsil alone. Lengths of 110, 125, 140 and 155 um gave 226, 240, 257 and 280 MHz at ss, 1.08 V, 85 C, bcs, with the noise at ss_hot rising from 7.13 to 7.45 nV/rtHz. At 125 um ff, 1.32 V, -40 C, wcs peaked 5.4 dB, and at 155 um sf, 1.32 V, 85 C fell to 209 MHz.
#. Capacitance on the load gates. 40 and 100 fF with rsil at 125 um gave 262 and 299 MHz there, but tt and ss at the wcs corners fell to 143 to 260 MHz with 3.5 to 7 dB of peaking.
#. A cascode bleed and a wider load (the second cut as built). An NMOS sink of 8% of the input current at each output lets the cascode carry more than the load current at maximum gain, which raises the fold pole and the gain there by about 1.5 dB. The load was widened to 24 um and Rl to 48 um to spend that gain on load current. ss_hot rose from 404 to 506 MHz, but ss_cold_bcs is 274 MHz, ss, 1.08 V, 85 C, bcs 217 MHz, sf_hot 246 MHz and fs_hot 262 MHz. More load current (a 26 um load with Rl at 51 um) brought those four over 300 MHz, but took gain_max to 10.8 dB at sf, 1.32 V, 85 C and 11.3 dB at ff_hot.

The cure named then was a reference current that follows 1/R of rppd (a bandgap voltage across rppd). The datasheet no longer asks it of iref, which is a fixed 20 uA, and the misses stand in signoff/pending.

Cascode bleed cost the fold headroom
------------------------------------

Cause: the first bleed, a fifth of the input current, raised the cascode's Vsg at maximum gain, where vcg sits at ground and the fold node is that Vsg, so the input-current fold part left saturation at ss_cold (-5 mV) and fs_cold (-17 mV). Fix: the bleed is 8% of the input current and the cascode 96 um wide. The fold part keeps 41 mV at ss_cold, 26 mV at fs_cold, and 3.5 mV or more in all 30 mismatch samples at ss_cold.

Output compression was set by the load current
----------------------------------------------

The bleed also sets the output swing. Without it, the signal current of a side could not exceed the load current at maximum gain, so the output compressed near 1.7 times the load overdrive (0.29 Vppd at ss_cold_bcs). The bleed sink carries the output below the point where the load turns off. Compression is now 0.82 Vppd at ss_cold and 0.53 Vppd at ss, 1.08 V, 85 C, bcs.

Device probes failed on the extraction
--------------------------------------

Cause: the gain and compression benches read operating points by device name (@n.xdut.xs1.xmfan), and an extraction renumbers its devices, one per finger, so ngspice stopped and no gain row got a value. Fix: the device probes moved to a bench of their own (benches/op.sp), which signoff/vga_op.toml runs on the schematics. The extraction is capacitance only, so it leaves the DC operating point as it is.

Design targets not reached
--------------------------

The second cut was sized against targets with room for layout, over the locked corners, the crossings and the six further conditions named above. These are not rows, and the rows hold. Where a target was not reached, the best figure on the schematic of commit 8ea4bd3 is:

* Passband of 360 MHz or more: missed at ss_cold_bcs (274 MHz), ss, 1.08 V, 85 C, bcs (217 MHz), sf_hot (246 MHz), fs_hot (262 MHz), tt at 1.08 V with bcs (305 MHz), ss, 1.32 V, 85 C, bcs (303 MHz), ff_cold_wcs (353 MHz) and sf at 1.32 V, 85 C (324 MHz). The first four are under the 300 MHz row and stand in signoff/pending.
* gain_max of 13 dB or more: 12.7 dB at sf, 1.32 V, 85 C, and 13.0 dB on the extraction at ff_hot.
* Saturation margins of 30 mV or more: the input-current fold part keeps 26 mV at fs_cold, the input tail 23 mV at ff, 1.32 V, -40 C, bcs, and the CMFB error-pair tail 21 mV at fs_hot. Each is above zero at every condition run, and the fold parts stay saturated in all 30 mismatch samples at ss_cold (3.5 mV at the worst sample).

Drawn core
==========

Failures met in the layout runs of signoff/vga_core.toml, each mended in the cell's Magic script.

.. list-table::
   :header-rows: 1
   :widths: 15 45 40

   * - Cell
     - Cause
     - Fix
   * - vga_coupling
     - The rhigh head sat above the via stack, so the Metal2 link touched neither (LVS open).
     - The resistor is centred on the stack.
   * - vga_coupling
     - The kit's cap_cmim generator clamps w and l to 30 um, with only a message on stderr, so the 36.5 um plates came out small.
     - The script passes wmax and lmax of 75.
   * - vga_coupling
     - TopVia1 was packed too close to the edge of the painted area (TV1.d).
     - The TopVia1 area is drawn about 0.45 um inside TopMetal1 and Metal5.
   * - vga_cmfb
     - Unused gate pads of the 0.15 um devices were under the Metal1 minimum area (M1.d), and gate bars ended at the end gate's via (V1.c).
     - A 0.24 by 0.38 um stub on each pad, and bars that run 0.25 um past the end gates.
   * - vga_stage
     - The first drawing put about 90 fF of wiring on each fold node, against 20 fF estimated, mostly between the Metal2 strips inside the fold and cascode devices, which review finding F1 forbids.
     - Matched pairs as A B B A quads of one column pitch, fold nodes on short Metal4 spines, drains on Metal1 bars, and strips with contacts over 30% of their length. The fold nodes carry 24 fF each and the outputs 12 fF.
   * - vga_stage
     - The rsil EXTBlock was within 0.31 um of the substrate tap's pSD (EXTB.c), and rails ended on their vias (M3.c1).
     - The rsil moved up 0.4 um, and the rails run past the last via.
   * - vga_ctrl
     - rppd strips of 11.5 um extracted as 11.0 um, and rhigh strips of 27.5 um as 27.0 um, so LVS failed on size.
     - Whole-micron strips.
   * - vga_ctrl
     - The control pair was one 4.4 um finger in the schematic and two 2.2 um fingers in the layout, so the extraction carried about 5% less reference current.
     - The schematic's M15, M16 and M15r have two fingers.
   * - every cell
     - A Tcl error in a script left no GDS, and Magic still exits 0.
     - The Makefile greps the Magic log for errors and checks that the GDS exists.
   * - vga_ctrl
     - The offset devices narrowed to 0.40 um (below) left their source and drain pads 0.30 by 0.26 um, under the Metal1 minimum area (M1.d), and a first, taller pad made notches against the generator's own (M1.b).
     - A 0.30 by 0.30 um pad over each strip of a device under 0.5 um wide, the pad that a 0.44 um device gets from the generator.

Control ratio read low at ff_hot
--------------------------------

Cause: the load-current mirrors copy the few microamperes of I_B at maximum gain about 24% high (see above), which raises the effective k. At ff_hot vga_ctrl's own bench read I_A/I_B at the top of the sweep as 6.304, against the 6.31 that a 32 dB span of two square-law stages needs. Fix: the offset devices M15o and M16o were narrowed from 0.44 to 0.40 um, which takes k toward the law's 0.1 (k_effective 0.194 at ff_hot). The ratio is 6.44 there, gain_max on the extraction rose from 13.0 to 13.1 dB at ff_hot, and gain_min fell from -21.6 to -21.9 dB at ss_hot. The band at ss, 1.08 V, 85 C, bcs, already under 300 MHz, fell from 260 to 253 MHz on the schematic, because I_B at maximum gain is lower.

Model
=====

Failures met while the model of both stages was built against the whole VGA on the extraction.

Bare law missed the transistors by 3.4 to 3.8 dB
-------------------------------------------------

Cause: the control currents follow the law closely (k and a from vga_ctrl's sweep fit I_A/I_B within 0.2 to 1.0 dB a stage), but a stage's gain is gm_in/gm_load, and neither gm follows the square root of its current. The input devices at L = 0.28 um are velocity-saturated (gm/ID falls from 19 to 9 /V across the sweep at tt), the loads run into moderate inversion at maximum gain (gm/ID from 7 to 15 /V), and the CMFB and the cascode bleed make the load current 11 to 17 times I_B instead of a fixed ratio. The law with the split, the loading and the poles was 3.4 to 3.8 dB from the transistors at the locked corners. Fix: the model takes gm_in and gm_load from the stage's operating point at each of the 41 control points. The bench still prints the law's k, a and A0 and the gap of the bare law (law_error_db).

Fold split taken too low
------------------------

Cause: the first cut of the model summed the intrinsic gds of every fold source at the fold node. The input-current fold part and the trim are degenerated by rppd, so their output conductance is smaller by 1 + (gm + gmb + gds) R. The split came out 1 to 3% low and the model 0.45 dB from the transistors at tt on the schematic. Fix: each fold source is grouped by its source net, and its gds is divided by that factor, with R read from the drop across the resistor and the group's current. The gap is 0.20 dB at tt.

Output resistance taken twice
-----------------------------

Cause: the test current flows between the two outputs, so the differential impedance is twice one side's, and the first cut used it as one side's. The model came out 6 dB high a stage. Fix: half the differential impedance is taken, and the split and the poles are fitted on it.

Model missed by 0.91 dB after the load damping
----------------------------------------------

Cause: the model fitted each load's output impedance to one zero and two poles from 10 MHz to 3 GHz. The damping triode's path through its caps adds a pole-zero pair between about 100 MHz and 1 GHz, which that form cannot carry, so the fit traded the 100 MHz value for the peak above the band, and model_agreement read 0.91 dB at ss_cold on the extraction. Fix: the fits stop at 300 MHz, the top of the specification's band, which gives 0.21 to 0.34 dB over the locked corners on the same runs. The form itself is left for the compact model, which must carry the damping path.

Characterisation
================

Failures met while the datasheet's curves were made by ``make``.

* The noise spectrum deck found no inoise_spectrum after a swept .noise, because ngspice leaves the integrated-noise plot current. The deck selects the spectrum plot by name straight after the sweep and writes it before the one-point referral check.
* The response deck at three gains printed no figure, and ``signoff sim`` refuses a deck that prints none. It prints the gain at 100 MHz at each setting, each measured once in a plot that is then destroyed.
* The runs of the response and model decks print OSDI vmax warnings for the r3_cmc resistors of the load VGA (the second vga_top on its own supply), before the first operating point converges, and none for the VGA under test. They were not traced further.

Load damping
============

Failures met while the damping of the active-inductor loads was set inside the IP. The runs were made on the drawn core's extraction with the new devices added to the stage's extracted netlist as schematic devices, before the stage was redrawn, at the locked corners, the crossings and eight further conditions inside the specification's ranges (tt with bcs and with wcs passives, ff at 1.08 V and -40 C with wcs, ss at 1.32 V and -40 C with bcs, tt at 1.08 V and 85 C with wcs, ff at 1.2 V and 27 C with wcs, fs at 1.32 V and 85 C with wcs, sf at 1.32 V and -40 C with bcs).

Load peaked 7 to 18 dB below maximum gain
------------------------------------------

Cause: each load's damping is set by rsil times gm_load. gm_load grows three- to sixfold from maximum to minimum gain, and at maximum gain it follows K times Vov0 while rsil follows its own sheet and temperature, so nothing held the product. At tt the response rose 7.4 dB above its 100 MHz value at vctl = 0 and 13.2 dB at -0.4 V, and 18.0 dB at ff, 1.32 V, -40 C, wcs. Fix: an NMOS triode beside each rsil, described in the next three entries.

PMOS triode lost its overdrive at cold and skewed corners
---------------------------------------------------------

Cause: a PMOS from each output to its load gate, gate at vss and body on the output, conducts more as the output common mode rises with the load current, so it follows gm_load with the gain. The output sits at 0.28 to 0.61 V, near the PMOS threshold, and at fs and ss when cold the PMOS threshold rose above the NMOS load's Vgs. With 16/0.13 um the rise at vctl = -0.4 V was 2.6 dB at tt and 0.2 dB at ff_hot but 5.8 dB at ss_cold and 8.8 dB at fs, 1.08 V, -40 C. Fix: not kept. An NMOS triode tracks the NMOS load instead, but with its source and drain at the output level its gate would need 2 Vgs of the load plus the body effect, 1.2 to 1.4 V at minimum gain, which 1.08 V cannot give.

Triode beside a short rsil ate the band at maximum gain
-------------------------------------------------------

Cause: the NMOS triode is AC-coupled by cap_cmim at both ends, so its source and drain sit at 0 V, and its gate is held at the load's Vgs by a replica (Mrd and Mdd at 1/20 of the load current). Its conductance is then n gm_load W_t/W_load at every gain, corner and inversion level. With rsil at 118 um, 1 pF caps and an 8 um triode the rise stayed within 2.3 dB at every condition run, but the band fell to 362 MHz at tt, 327 MHz at ff_hot and 176 MHz at ss, 1.08 V, 85 C, bcs. The fixed conductance of rsil adds most where gm_load is smallest, at maximum gain, and 1 pF left the triode path half open near 1 GHz. Fix: rsil at 354 um, so the triode sets the damping at every gain, and 3 pF caps. The band is 457 MHz or more at the locked corners and the rise 2.6 dB or less at every condition run. With ideal 20 pF caps the figures hardly move (band 274 MHz at ss, 1.08 V, 85 C, bcs), so the caps do not limit the band.

Stage alone peaked inside 300 MHz with rsil at 354 um
------------------------------------------------------

Cause: on the redrawn stage's extraction, one stage alone on its bench rose 0.58 to 0.63 dB above its 30 MHz gain below 300 MHz, against its half of the 1-dB window, although the whole VGA rose only 0.3 dB there. rsil's zero acts from about 300 MHz, before the triode path through the caps takes over, and the bottom plate of each cap adds about 20 fF to the substrate, which the cap_cmim model leaves out and which reaches the output and the load gate through the cap. Fix: rsil at 236 um, which gives 0.35 to 0.42 dB on the stage bench, with the bench biased at the present maximum-gain currents. The whole VGA's band at ss_hot fell from 382 to 338 MHz.

Series caps raised the gain at minimum gain
-------------------------------------------

Cause: at 100 MHz the two 3 pF caps in the triode path leave about 1 kohm of reactance in series with the triode, so the gate resistance seen by the load turns partly capacitive, adds to the load gate's own reactance and lowers the load's gate drive by about 5% at minimum gain, where the triode conducts most. Each stage gains about 0.4 dB there and almost nothing at maximum gain. gain_min rose from -21.9 to -21.1 dB at ss_hot, and to -19.5 dB at fs, 1.32 V, 85 C, wcs, where it was -20.4 dB before. Larger caps recover it slowly (4 pF gave -19.8 dB there). Fix: Rl in vga_ctrl went from 48 to 44 um, which lowers Vov0 by 8% and widens the law at both ends. gain_min is -21.0 dB at fs, 1.32 V, 85 C, wcs and -20.5 dB at ff, 1.32 V, 85 C, wcs, and gain_max 13.1 dB at the latter. The cost is load current at maximum gain, so the band at the bcs crossings fell by about 15% (277 MHz at ss_cold_bcs, 276 MHz at sf_hot, 287 MHz at fs_hot and 222 MHz at ss_hot_low_bcs, against 337, 324, 336 and 261 MHz with Rl at 48 um). Both misses have one cause: Vov0 is iref times an rppd, so with a fixed iref it follows the rppd sheet, and the control slope falls at wcs while the load current at maximum gain falls at bcs. With the damping now held by the triode, the band at maximum gain follows gm_load over the output capacitance, and no choice of Rl meets both.


A constant-gm reference against rsil was considered for the band at the bcs crossings and not built. It holds gm times rsil, so it sets every overdrive to about 1/(K R), which would move Vov0 from about 0.6 to 1.6 times its value over the locked corners (K is 1.77 of typical at ss_cold and 0.63 at ss_hot). The load overdrive that compression needs at ss_cold and the headroom at 1.08 V and 85 C would both be lost.

Gain law held
=============

Failures met while the gain law was held across conditions. The runs were made on the schematics of the whole VGA, one operating point and one run of the gain, band and response decks per condition, at the four locked corners, the eleven crossings and nine further conditions inside the specification's ranges (tt at 1.2 V and 27 C with bcs and with wcs passives, ss at 1.2 V and 27 C with bcs, ff at 1.08 V and -40 C with bcs, ss at 1.32 V and -40 C with wcs, fs at 1.32 V and -40 C with bcs, sf at 1.32 V and 85 C with wcs, tt at 1.08 V and 85 C with bcs, tt at 1.2 V and -40 C with bcs). The extracted figures of the built circuit are in the README.

Gain at maximum gain spread over 11 dB
--------------------------------------

Cause: three things moved the gain at the top of the sweep, and the operating point at both control ends split them. The control ratio I_A/I_B at the ends ran from 7.3 to 24.1, because the string current was an iref copy through a 1 um PMOS, so Vov0 followed the rppd sheet (-10% and +10%) and the supply (the copy's drain moved 0.24 V), and Vov0 ran from 0.265 to 0.375 V. At the same Vov0 (an ideal 19 uA through ideal resistors) the ratio still ran from 9.0 to 12.7, higher when cold, because the small branch leaves the square law at its 0.13 V of overdrive. And gm_in/gm_load a stage exceeded the square root of the ratio by -0.2 to +1.8 dB, at 1.08 V more than at 1.32 V, because every vlp-gated replica was 0.15 um long and copied the load current with a ratio that moved 13.7 to 23.4 times I_B with its drain voltage. Fix: the string current comes from a weak-inversion pair fed from iref, I = UT ln(8 I1/I)/R_rsil (Ma 40/2 um, Mb 320/2 um over 188 um of rsil), and Vov0 = I times 23 um and 8 um of rppd and 2 um of rhigh. UT rises 3300 ppm/K and rsil 3100 ppm/K, so the current barely moves with temperature, Vov0 follows a ratio of resistors, and the rhigh tilts it slightly negative against the cold excess of the law. Every vlp-gated replica is 0.5 um long. On the extraction gain_max now runs from 14.52 to 19.01 dB and gain_min from -23.57 to -30.26 dB over the 24 conditions (README).

Weak-inversion pair followed the supply
---------------------------------------

Cause: the degenerated device Mb had its drain one PMOS Vsg below vdd, so its drain moved 0.23 V over the supply range, and drain-induced barrier lowering moved its current by 5.6% (L = 2 um) and Vov0 by 6.5% from 1.08 to 1.32 V at ss, 85 C, bcs. Fix: a cascode Mbc (40/1 um) on Mb, biased from a 5 uA iref copy into a 2/4 um diode, holds Mb's drain near Ma's. Vov0 now moves 1.9% over the supply range.

Band at ss_hot and the control ratio pulled the reference apart
---------------------------------------------------------------

Cause: the extraction cuts the reference's rsil into ten strips, each with its heads, so the string current came out lower than on the schematic and the gain higher. With 193 um of rsil the whole VGA's band at ss_hot fell to 299 MHz on the extraction, under the locked 300 MHz. With 180 um the band was 335 MHz there, but vga_ctrl's own end ratio at ff_hot fell to 6.15 against its row's 6.31. Fix: 188 um, which gives 311 MHz at ss_hot and 6.41 at ff_hot before the threshold replica was shortened (328 MHz and 6.74 after).

Node name taken by the pair's mirror
------------------------------------

Cause: the first netlist of the new reference called the diode node na, which vga_ctrl already uses for the I_A mirror diode. The reference diode carried 382 uA and Vov0 read 0.84 V. Fix: the reference nodes are named dva, dvb, dvc, dvq and dvs.

Long vlp diode with short copies
--------------------------------

Cause: with vga_ctrl's vlp diode and the replicas at 1 um and the feed-forward fold parts still 0.15 um long, the short parts carried far more than their share at the long diode's Vsg, and the CMFB, which can only add current, lost the load current (286 to 800 uA at maximum gain). With the fold parts at 1 um too, the load current was still 207 to 679 uA. Fix: the vlp diode and its replicas (the CMFB replica, the damping replica, the bias replicas) are 0.5 um long at 3.33 times their old width, and the feed-forward fold parts stay at 0.15 um, and the load current at maximum gain is 53 to 158 uA over the conditions run. With everything at 0.3 um the spread of gm_in/gm_load was 2.85 dB a stage, against 1.8 dB at 0.5 um. Note that an 18.3 um diode drawn in two fingers carried about a quarter less than in one finger, so the diode and its replicas are kept in fingers of like width.

Ratio still spread with the threshold replica at 4 um
-----------------------------------------------------

Cause: with the held reference the end ratio still ran from 7.9 to 15.8 on the schematics, higher at slow devices and when cold, although the string drop moved only a few percent. The pair's overdrive is the string drop plus the threshold replica's Vgs minus the pair's threshold, and with Mth at 320/4 um, the pair's own length, that offset did nothing against the law's own spread. Fix: Mth at 80/1 um. The threshold of a 1 um device against a 4 um one moves with process and temperature in the direction that cancels part of the spread, and the end ratio runs from 8.5 to 14.5 with Rl at 8 um. A 0.5 um replica overshot (5.7 to 7.7, with gm_in/gm_load spread 3.8 dB a stage) and a 2 um one stopped half way. vga_ctrl's own bench reads the end ratios 6.74 and 10.73 at ff_hot and k 0.199.

CMFB loop gain under unity at cold corners, minimum gain
--------------------------------------------------------

Cause: with the vlp diode at 0.5 um, the feed-forward fold parts (52/0.15 um) carried 0.49 to 0.79 of the load current over the conditions instead of a steady share, and at 1.08 V and -40 C the load current at minimum gain rose about a fifth because its replicas no longer lose current there. The trim then had to supply up to 250 uA and left saturation (-30 mV at ss_cold), and the stage CMFB's loop gain at minimum gain fell to -11 dB at ss_cold on the extraction, so the loop never crossed unity there and at two more cold crossings. Fix: vga_ctrl has a second, short diode (Mlf, 5.5/0.15 um, fed by its own copy of I_B) whose line vlf gates the feed-forward parts, which are 58 um wide, and the trim's source rppd is 2 um wide, which halves its drop. On the schematics the CMFB loop gain at minimum gain is 10.9 dB or more at the cold corners, with 61.8 degrees or more of margin, and the trim carries 45 to 252 uA at minimum gain over the 24 conditions. Mfbp at 0.5 um instead (173 um) also tracked, but its drain capacitance on the fold node cost 14% of the band.

Input-current fold part out of saturation under mismatch at ss_cold
-------------------------------------------------------------------

Cause: the held law raised the load current at maximum gain at ss_cold from 61 to 99 uA, and the cascode carries it with the bleed at vcg near 0 V, so its Vsg, which sets the fold node there, rose about 11 mV. The input-current fold part kept 30 mV nominal at ss_cold but went to -12.6 mV in the worst of the 30 mismatch samples (fold_headroom_input_mismatch in signoff/vga_op.toml). A longer Roff (lower vcg) and a wider fold rppd gave 1 to 2 mV, because vcg already sits near ground at maximum gain and the part's current follows its degeneration. Fix: the input-current fold part is 104 um instead of 71 um and its vfa diode 14.64 um instead of 10 um, the same 7.1 ratio at a lower overdrive. The margin is 50 mV nominal and 5.1 mV in the worst sample, and the band at ss, 1.08 V, 85 C, bcs fell from 277 to 270 MHz with the larger fold-node capacitance.

Noise over 8 nV/rtHz at ss, 1.08 V, 85 C, bcs
---------------------------------------------

Cause: the held law gives that condition a smaller gain at maximum gain (14.8 against 17.0 dB) and more load current, so the loads, the trim, the feed-forward fold parts and the triodes, now 9 um beside 300 um of rsil, are less suppressed behind the input pair, and the halved trim degeneration adds to it. The crossing row read 8.03 nV/rtHz on the extraction. A 10% larger tail brought it to 7.48 nV/rtHz on the schematic but took the input-current fold part to -20.7 mV under mismatch, and a 30 um input pair loaded the first stage's output enough to take the band at ss_hot under 300 MHz. Fix: the input pair is 27 um (7.6 um2), which gives 7.69 nV/rtHz there and 7.36 nV/rtHz at ss_hot on the extraction, at about 6% of band and 0.7 dB more gain everywhere.

Current scale held to iref
--------------------------

The control pair's overdrive taken from a diode fed from iref holds every control current to within about 20% of its typical value and raises the tail at ss, 1.08 V, 85 C, bcs from 478 to 732 uA, but the slope then follows K: the end ratio was 18 to 22 at -40 C and 6.3 to 6.8 at 85 C. Not kept, because no diode size serves both temperature ends (doc/attempts/passband_current_scale_iref.md). The currents therefore still follow K times Vov0 squared, and the band at the hot bcs conditions is still short of the target.

Bench time
==========

Failures met while the CPU time of CI was brought back under the 155 CPU-minutes that the gain-law work was to keep. The runs were made with ``signoff sim signoff/vga.toml`` on the extraction of commit 27713b7, one bench at one corner, and with ngspice alone on copies of their decks.

Every whole-VGA run carried two whole VGAs
------------------------------------------

Cause: the output load, a copy of the VGA's input, was a second vga_top, so its second stage and CMFB (205 of the 1100 extracted MOS fingers of a run, each a PSP instance) were simulated in every bench although, behind the first stage's cascodes, they do not reach its input. One 100 ns compression step at ss_cold took 48.6 s with it and 38.7 s without it, with the same gain to 1e-5 dB. Fix: benches/load.sp holds vga_load, vga_top up to the first stage's outputs and the second coupling; every whole-VGA deck loads its output with it, and a test compares its lines with vga_top's. At tt the gain bench gives the same gain_max, gain_min and fit (17.151 dB, -26.649 dB, 0.397 dB) and the response bench the same rises; the band at ss_hot moved from 320.17 to 320.12 MHz.

Compression steps held to 0.1 ns
--------------------------------

Cause: the compression deck's transients had no maximum step, so ngspice held them to the 0.1 ns print step, 100 points a period of the tone, in the linear steps as well. Fix: a maximum step of 0.25 ns, as in the function bench. With the lighter load the bench took 502 s at ss_cold and 343 s at ss_hot (1287 and 1038 s in the CI run of 27713b7, on a busier machine), and op1db moved from 0.7344 to 0.7326 Vppd at ss_cold and from 0.5134 to 0.5122 Vppd at ss_hot.

A single transient over all the steps, each step 2 periods of settling and 3 kept, cost 490 and 440 s but read 0.848 and 0.583 Vppd. Runs of 3 us at fixed amplitudes near the 1-dB point show why: the gain at maximum gain settles only after about 300 ns (the load damping's coupling nodes, design review B3), and the settled gains give 0.82 Vppd at ss_cold and 0.55 Vppd at ss_hot. The deck's steps from the operating point, 5 periods of settling and 5 kept, read 0.2 to 0.5 dB under the settled gain near the 1-dB point, so its figure is 8 to 11% low; the single transient carries the state of the smaller steps before it and reads 0.1 to 0.14 dB over, 5 to 7% high. The steps from the operating point were kept, because they err on the low side. The slow settling itself is finding B3 of the design review, still open.

Every operating point began with a Newton pass that could not converge
-----------------------------------------------------------------------

Cause: from zero volts the first Newton pass of an operating point of the whole VGA never converges, and it ran out its 100 iterations before gmin stepping took over, in every op, ac, noise and transient operating point of the decks without noopiter. The cmfb bench has 14 of them, the compression bench one a step and the model's stage block 124. Fix: noopiter in every deck of CI (gain and offset had it). The figures are the same to the printed digits, except the model's control fit at ss_cold, whose operating points converge within reltol from another path (vov0_mv 298.15 against 298.16). The cmfb bench at ss_cold took 96 against 59 CPU-s, the compression bench 591 against 522 and the model 199 against 115. The function bench starts from zero supplies, where the first pass converges.

The offset bench held its operating point for 5 us
---------------------------------------------------

Cause: with the inputs at rest the transient only held the operating point it started from. Fix: the offset is read from the operating point. Over the 30 samples at each locked corner the two agree to 1e-4 mV. About 3 s of the 4 s that a sample now takes is ngspice reading the netlist.

A sixth of most runs was the load's bias
----------------------------------------

Cause: vga_load carried its own vga_bias, vga_ctrl and vga_ctlfb, which a copy driven as the VGA is sets to the VGA's own bias voltages. Fix: vga_load_buffered takes the VGA's bias lines through ideal buffers (3272 equations against 3938) in the gain, band, response, noise, offset, op, supply and control_cm benches, whose nominal figures are the same to the printed digits; a gain run took a quarter less. A buffered line is stiffer than a generator against the common mode that reaches it, so the cmfb, function and compression benches keep vga_load: with the buffered load pm_min_deg moved from 65.347 to 65.376 at tt, span_db from 47.949 to 47.961 at ss_cold and op1db_vppd from 0.5122 to 0.5163 at ss_hot. In mismatch samples the gain moves by up to 0.003 dB, because the load's bias carries the VGA's draw.

The function bench's windows are not settled
--------------------------------------------

The function bench could not be shortened. Runs of its two transients to 3 us, with the tone's amplitude taken over 100 ns windows, show that the power-up at maximum gain reads 1.20 dB under its 2.9 to 3 us value in the 0.9 to 1 us window at ss_cold (0.12 dB under at 1.7 to 1.8 us), 0.22 dB over at ss_hot, 0.09 dB under at tt and 0.05 dB over at ff_hot, and that the power-up at minimum gain still rises by 0.14 dB over the last 50 ns of its window at ss_hot. The window after the control step reads within 0.013 dB of its 3 us value. span_db at ss_cold is therefore 1.2 dB under the settled span, which is why span_step_db reads 49.15 dB there against span_db 47.95 dB. The bench's transients step at their 0.25 ns maximum throughout, so their cost follows the simulated time alone. On the circuit of commit ef0c0ff (the damping replica on the triode's nodes, whole vga_load, runs of 2 us from power-up on the extraction) the window at minimum gain reads 0.15, 0.87, 0.59 and 0.04 dB over the 1.9 to 2 us value at tt, ss_cold, ss_hot and ff_hot, and the window at maximum gain 0.16 over, 0.46 under, 0.16 over and 0.09 over, so the span from power-up still errs low by up to 1.3 dB, at ss_cold, and the windows were left where they are. The slow power-up is therefore not the damping's memory of design review B3, which that circuit removes. Power-up takes about a microsecond at the slow corners, which the wake-up of a power-down mode will have to allow for.

Damping through a control step
==============================

Failures met while design review B3 was closed. The first runs were made with ngspice on copies of the whole-VGA decks of ``signoff sim signoff/vga.toml`` on the extraction of commit 27713b7 (vga_bias as a schematic, vga_load as the output load): the control stepped between its ends in 2 ns, then 20 mV differential input steps of alternating sign at 20, 50, 100, 200, 300, 500, 1000 and 1500 ns after it. The overshoot of each step is taken against the output's own drift, a straight line fitted over the 8 ns before the step, and against the step's mean value 3 to 6 ns after it, because the output's offset moves by about a millivolt after a control step, as much as a step at minimum gain. The recovery bench (benches/recovery.sp) measures the same way at 20, 50, 100, 200 and 300 ns. The later runs were made on the stage's extracted netlist edited by hand (named so), and the last on the drawn stage of commit ef0c0ff.

Damping lost for a microsecond after a step to minimum gain
-----------------------------------------------------------

Cause: as the review found, the output common mode rises about 0.17 V from maximum to minimum gain (0.37 to 0.55 V at tt), the two 3 pF caps carry that onto the triode's nodes (0.17 V in stage 2 at 20 ns after the step) and the 54 kohm rhigh returns them in about 400 ns, while the triode's gate stays at its replica's Vgs above ground. At tt the steps at minimum gain overshoot 119% 100 ns after the step, 71% after 300 ns and 40% after 1000 ns, against 36% before any step; at ss_cold 123%, 77% and 37%. The step the other way, to maximum gain, overshoots 3 to 5% at every delay at tt, as before it. Fix: in the entries below.

A shorter rhigh loaded the output
---------------------------------

The rhigh of the triode's nodes at 2 um (about 5.4 kohm, a time constant near 35 ns) restored them in time: at tt the overshoot was 8% at 100 ns against 12% settled. But the 3 pF caps pass the signal, so that resistor stands across the output: the band at ss_hot fell from 320 to 217 MHz and gain_max at ff_hot from 14.52 to 12.02 dB (gain and band decks on the same edited extraction). Not kept. A restore of the triode's nodes that loads the output no more than the 54 kohm does must act on their common mode alone, or the triode's gate must follow the common mode of its own nodes; both need the nodes off ground (an NMOS sink cannot pull a node at 0 V), which is the next step.

Small replica under the triode's nodes over-damped the band
-----------------------------------------------------------

Cause: the replica diode was split into two halves whose sources are the triode's nodes (ap and an), so that the triode's gate follows their DC level. Its current then flows through the rhigh, so the first try ran the replica at 1/200 of the load current (Mrd 0.8 um, halves 0.15/1.25 um, triodes at 1.25 um long) to keep the nodes within 70 mV of ground. At tt the damping was back 100 ns after the control step (39% against 35% settled, edited extraction), but the band at ss_hot was 161 MHz, and a triode of half the width gave 154 MHz with 8.2 dB of rise at minimum gain. The 0.15 um halves read a higher threshold than the wide triode, so the triode was over-driven at maximum gain, where its overdrive is smallest. Fix: halves of 0.6/0.5 um at the full replica current, whose current is taken off ap and an by a mirrored sink (Mrs, Mq, Msp, Msn), in the next entry.

Replica halves loaded the output
--------------------------------

Cause: with the halves at 0.6/0.5 um and sinks of 0.5 and 0.55 um the damping was back by 50 ns at tt (23% against 16% settled), but the band at ss_hot fell from 320 to 284 MHz and gain_max at ff_hot from 14.52 to 13.98 dB (edited extraction). Each half's 1/gm, an estimated 40 kohm at maximum gain, stands beside the 54 kohm rhigh, and through the 3 pF caps both stand on the output. Fix: the rhigh at 40 um (108 kohm), since the sinks now hold the nodes' DC, and triode fingers of 4.2 um instead of 4.5 to give back the damping that the halves took. With the 0.55 um sinks the band at ss_hot was 322 MHz, the largest rise 1.91 dB at tt and gain_max at ff_hot 14.16 dB. With all of it at 1 um long and half the replica current, the band and the rise moved far for a small change of the triode (9 um: 195 MHz; 7 um: 309 MHz with 2.93 dB of rise at minimum gain; 6 um: 353 MHz with 4.54 dB), so that form was not kept.

Replica left no headroom at ss_cold
-----------------------------------

Cause: the sinks copy the replica's current into a 1.2 um diode, and at their own low drain voltage they carry less than their width gives, so with 0.55 um sinks the nodes sat at 0.287 V and vd at 0.946 V at ss_cold and minimum gain, 0.13 V under the 1.08 V supply for the replica's PMOS (edited extraction). Fix: sinks of 0.65 um, which hold the nodes at 0.216 V and vd at 0.881 V there, and the nodes at 0.067 to 0.182 V at tt. With them the band at ss_hot is 320.8 MHz and the largest rise 1.76 dB at tt on the edited extraction, and 320.0 MHz and 1.76 dB on the drawn stage.

Steps to maximum gain recover last
----------------------------------

On the drawn stage (commit ef0c0ff) the recovery bench gives 100 ns at every locked corner. After a step to minimum gain the overshoot at 100 ns is within 1.1 points of the settled one, and within 4 points already at 50 ns at ss_cold and ss_hot. After a step to maximum gain the overshoot at 50 ns is 13 to 29% against 2 to 14% settled, and at 100 ns it is within 0.6 to 4.7 points, least at ss_hot. Two levers were tried on the edited extraction and neither moved the 100 ns figure: a replica of the whole load current (two NMOS on the load gates into a PMOS mirror in place of the vlp copy) gave 4.5 points at tt and 3.4 at ss_hot, and ideal sinks gave 5.4 points at ss_hot. So that part of the settling is not the triode's nodes. It was not traced further.

At the crossing ff_cold_wcs (ff, 1.32 V, -40 C, wcs) the bench of ``make crossings`` gives 310 ns, its printed value for a step still outside at the last delay: after a step to maximum gain the overshoot is 8.4, 11.0 and 10.3% at 100, 200 and 300 ns against 3.3% settled, while the step to minimum gain is back by 100 ns. The triode's gate stands at its settled 0.386 V above its nodes from 80 ns on, and ideal sinks leave the figures as they are (edited extraction), so the damping nodes are not the cause. With the rhigh of both interstage couplings at half length the steps at 200 and 300 ns lie within 1.3 points of the settled overshoot (which rises to 9.6% with that change), so the slow part follows the common mode that the couplings carry from stage 1 to stage 2 after a control step (design review F5). The couplings were not changed here; no row judges the recovery at the crossings, and the record in doc/crossings.rst shows it in bold.

Model missed by 0.56 dB after the replica halves
------------------------------------------------

Cause: model_agreement read 0.56 dB at ss_hot and ff_hot on the drawn stage of commit ef0c0ff, and the model bench stopped at ss_hot because the output impedance near maximum gain gave a zero in the right half-plane. The replica halves and sinks load the triode's nodes, so the damping path's low corner moved from about 0.5 MHz to the tens of MHz, and the impedance at 10 MHz, which the fits took for R, lay 2 to 5% over its value at 50 to 100 MHz. The model's gain was high by that much in each stage, most at mid control. Up to 300 MHz the load at maximum gain now shows no zero at three corners. Fix: R and the fits start at 30 MHz, and a fitted zero in the right half-plane is taken as no zero within the fit (its time constant 0, the two poles fitted again alone). On the same runs the model agrees within 0.15 to 0.25 dB.

Offset sigma fell on the redrawn extraction
-------------------------------------------

The offset row read 3.4 to 3.9 mV over the locked corners on the extraction of the redrawn stage (commit ef0c0ff), against up to 7.0 mV on the extraction before it (CI run of 27713b7) and 6.54 mV at ss_cold on the schematics of the same circuit (`signoff sim benches/schematic.toml offset`, 30 samples).

Cause: the draw set. The new devices are AC-coupled to the output, so the DC point is that of the previous circuit, but the extraction renumbered every device, so the bench's 30 fixed seeds draw other values than before. Run again on the same extraction at ss_cold, the 30 draws give the same offsets draw by draw, and further draws hold larger offsets, so this set of 30 reads low. Fix: none in the circuit. The datasheet gives the extracted figures as the sigma of those 30 draws and the schematic run's 6.54 mV at ss_cold as the estimate to design with. The row holds with either figure.

