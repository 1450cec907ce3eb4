# CX lost a fifth of the input on XN

With a 1.8 pF CX (30 um square), XN carried only 0.70 of the input voltage at 1 GHz, because MN1, MN2, MN1's Miller capacitance and CX's own bottom plate add about 1 pF on XN. Both gm1 and gm2 lost 30%, and the noise figure rose by about 0.4 dB.

CX is now four 23 um units (4.2 pF) with the bottom plate on XN, which brings the ratio to about 0.8. A larger CX adds less than it saves, because its bottom plate loads XN and its area grows with the square of the side.
