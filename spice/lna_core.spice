* Carrune LNA core

.subckt lna_core VDD VSS X RFOUT VBN VBC VBP VBF
xinv VDD VSS X XN Y VBN lna_inv
xcomb VDD VSS XN Y RFOUT VBC VBP VBF N2 YF lna_comb
.ends lna_core
