* Carrune LNA core

.subckt lna_core VDD VSS X RFOUT INB IPB VBC VBF
xinv VDD VSS X XN Y INB lna_inv
xcomb VDD VSS XN Y RFOUT VBC VBP VBF N2 YF lna_comb
xref VDD VSS INB IPB VBC VBP lna_ref
.ends lna_core
