# Input capacitance added by the core's layout

On the first drawn core, S11 at the source's plane reached -9.40 dB at ff_hot against -10 dB wanted, and the room for pad and ESD capacitance at RFIN was 210 fF against 300 fF. The layout added about 240 fF at the input: XN's full-width metal3 plate and the CX bottom plates to VSS, X straps on metal4 running between the Y straps, and XN's metal2 gate rows 0.18 um from the drain buses along the whole NMOS row. Capacitance from X or XN to Y counts several times over, because Y swings about seven times X in the opposite sense.

Two changes were run on the extracted core, at tt and ff_hot (`ac` bench, nominal sample):

| Attempt | Change | S11 at ff_hot (dB) | RFIN margin at ff_hot (fF) | X to Y, XN to Y, XN to N2 (fF) |
|---|---|---|---|---|
| drawn core before | | -9.40 | 210 | 13 |
| 1 | XN on ten 0.7 um straps from the gate rows to the plates, X risers outside the NMOS row, 2.5 um or more from any Y strap | -9.71 | 260 | 7.7, 8.0, 18.7 |
| 2 | as 1, with XN and MP1's gates in metal1 along the rows (metal2 only at the joins and straps) and the drain and source buses 0.3 um further from the gate rows | -10.10 | 310 | 5.5, 4.9, 11.3 |

The bottom plates of CX remain the largest term (145 fF from XN to VSS), since they are inherent in a 6.3 pF cap_mim_m3_1 and the inverter's bias needs that capacitor.
