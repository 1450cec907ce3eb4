# Core bias referred to the wrong ground

VBN and VBP were voltages made in the bias cell, across the bias cell's own diodes. Any drop between the bias cell's ground and the core's subtracted from the gate voltage of MN1 and MN2 (and added to MPB's on the VDD side), and the core's current followed the drop at about 8% per 10 mV. The top level had no supply-route resistance, so no run could show it.

The references that set the core's currents now sit on the core's rails: MNR (eight MN2 fingers, in the NMOS row between MN2's halves) with its cascode MNRC makes VBN, and MPR (one MPB finger) makes VBP, both in the leaf cell `lna_ref`. The bias cell sends them currents (8.7 Iref from M9, 1.5 Iref into M12), which do not depend on either ground. VBN's filter moved with it: RBN and CX filter the line at XN, where a separate 21 kohm and 2 pF stage had added nothing at 1 GHz (the noise figure at tt and ss_hot was the same to 0.001 dB with and without it). VBC and VBF still come as voltages, since they set headroom and not current. The top level now carries the supply routes as resistors (0.4 ohm for each of the core's, 2.4 ohm for the rest), and the `routes` bench raises the core's ground route to 4 ohm: the core's current moves by -0.37 to +0.12% over the five corners, where the old arrangement lost a third of it at 40 mV.
