Design notes
============

Failures met while the first cut was sized, each with its cause and fix. All were found in ngspice runs of the whole VGA, at the corner named, before the schematics were drawn.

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
