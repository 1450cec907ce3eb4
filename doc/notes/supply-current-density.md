# Supply straps above their current density

The core's rails were sized at the technology LEF's average-current figures (2.8 mA/um on metal2), so the 6 um metal2 rails carried the whole 11.07 mA of ff_hot at 1.85 mA/um. That is 0.66 of the LEF's figure but 2.84 times the more conservative estimate that the PDK maintainers publish for the same layer (0.65 mA/um). The two metal3 straps that took MF's drain up to the VDD rail each landed on MF's drain bus through four via2 cuts, which is 0.55 mA a cut at ff_hot against the LEF's 0.48 mA. The drain bus has room for two rows of cuts only, and the straps were placed on a 3 um grid that let only two of them fit between the RFOUT straps.

Metal3 bars now run over both rails wherever no signal strap crosses them, with a metal3 and metal4 stack on VDD past the end of the Y link. MF's drain lands on three 1.1 um straps placed midway between the RFOUT straps, 0.37 mA a cut. Every rail, strap and via array is now inside the LEF's limits, and the datasheet's layout section lists each one against both sources. The maintainers' estimate is still exceeded where signal straps cross the rails on metal3 (up to 2.60 times on the VSS metal2 under the XN straps). Metal4 over the VSS rail was tried and dropped, because it added 0.7 fF to X and 0.9 fF to XN and cost S11 at ff_hot.
