* Carrune LNA core

* Matching stage and combiner with their estimated parasitics. Every C here is a
* layout estimate and leaves once the core is drawn and extracted.
.subckt lna_core VDD VSS X RFOUT VBN VBC VBP VBF
xinv VDD VSS X XN Y VBN lna_inv
xcomb VDD VSS XN Y RFOUT VBC VBP VBF lna_comb

* Wire loads
cwx X VSS 30f
cwxn XN VSS 40f
cwy Y VSS 25f
cwout RFOUT VSS 30f

* MIM bottom plates, 0.04 fF/um2 of metal 3 over field
cbcx XN VSS 85f
cbcf Y VSS 16f

* MF deep n-well: its p-well (RFOUT) against the n-well (VDD), 170 um2 and 56 um
xdnw RFOUT VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=170 perim=56
.ends lna_core
