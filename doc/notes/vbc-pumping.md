# VBC pumped up by a large tone

At ff_hot the gain at -22 dBm fell 0.2 to 0.6 dB below the .ac gain in some mismatch samples, while the cascode MNC still had 0.15 to 0.2 V above VDSAT at the operating point. A transient of the worst sample showed VBC, the cascode gate line, climbing from 0.94 V to 1.06 V over the 450 ns of the tone. MN2's drain N2 followed it up by 0.09 V, and MNC reached the triode region on the negative output peaks, which compressed the gain further. The VBC line was fed through 21 kohm, so the charge that MNC's nonlinear gate capacitance moves under a large output swing shifted its level over hundreds of nanoseconds.

The VBC feed resistor is now 2 kohm. C4 (2.6 pF) still holds the gate at RF, and the level moves by less than 10 mV under the tone. The compression at -22 dBm is within -0.09 dB at every corner and sample.
