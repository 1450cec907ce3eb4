# Output headroom at ss_hot

At ss_hot (ss, 1.71 V, 85 C, high resistors) the output sits at 0.566 V, against 0.64 V at tt and 0.72 V at ff_cold. MN2's drain (N2) is at 0.283 V, so MNC has only 0.12 V above its saturation voltage at the operating point. With 18.8 dB of gain the output swings about 0.22 V at -22 dBm, and MNC enters triode on the negative peaks. The gain at -22 dBm is 0.13 to 0.24 dB below the .ac gain over six mismatch samples, against 0.05 dB at the other corners, and the input 1 dB point falls to -15.1 dBm (-12.0 dBm at tt). The detector row still holds (-0.41 dB worst), but the compression row of the project (±0.15 dB) is missed.

The cause is the follower current, which tracks poorly across corners. MF carries MN2's current less MPB's, and MN2's current depends strongly on its drain voltage because of the short-channel lvt device's drain-induced barrier lowering. At ss_hot MF runs at 3.6 mA against a replica density set for 3.1 mA, so its VGS rises and the output falls.

Two changes in the bias block would remove it: set N2 from a replica of MN2 at its real drain voltage, so that MN2 and MPB track, and derive the VBF replica current from that replica rather than from the reference. Neither is built yet, and the row stays in the pending list.
