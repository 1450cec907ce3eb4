# Output headroom at the hot corners

At ss_hot the first circuit put RFOUT at 0.566 V (0.64 V at tt, 0.72 V at ff_cold), MN2's drain N2 at 0.283 V, and the cascode MNC only 0.12 V above VDSAT. With 18.8 dB of gain the output swings about 0.22 V at -22 dBm, so MNC reached the triode region on the negative peaks. The gain at -22 dBm was up to 0.24 dB below the .ac gain and the input 1 dB point fell to -15.1 dBm. Six mismatch samples at ss_hot put RFOUT at 0.555 to 0.603 V.

The cause was the follower current. MF carries MN2's current less MPB's, and MN2 copied a two-finger VBN diode at VDS = VGS while itself running at VDS = 0.28 V, where the short lvt device loses a third of its current to the lower drain voltage. MF's current therefore moved from 2.4 mA (ff_cold) to 3.6 mA (ss_hot) while its replica's current moved the other way.

The bias now tracks the core:

- The VBN replica M10 (eight MN2 fingers) has its drain held at the N2 level by a cascode replica M21 of MNC, so MN2 copies it at its own drain voltage (MN2 over the reference current stays within 149 to 161 over the corners).
- MPB feeds N2 instead of RFOUT, so MNC carries only what MN2 draws beyond MPB and runs at a lower VDSAT, and MNC is 2.3 times as wide as MN2.
- The VBF replica M14 is one MF finger at MF's current density, and the level FL under it has a 0.8 kohm resistor whose rising I R offsets the falling VGS of its diode.

RFOUT now sits at 0.64 to 0.72 V over the five corners and six mismatch samples on the extracted core, and the own rows hold RFOUT, the MN2 margin and the MNC margin with six mismatch samples at every corner. The remaining compression at the detector levels came from the cascode gate line (see `vbc-pumping.md`).
