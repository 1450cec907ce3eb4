# VBF replica starved at the hot corners

RFOUT is set by the replica M14 of one MF finger, fed by the PMOS current source M13 from VDD. At 1.71 V and 85 C the replica's gate sits within 0.18 to 0.2 V of the supply, and M13 (L = 2 um in moderate inversion) then delivered only 82% of its current at ff_hot and 86% at ss_hot. The replica ran below MF's current density and RFOUT fell 30 to 40 mV below its reference FL, which took the cascode's margin at ff_hot down to 0.14 V.

MF now runs at a lower current and VGS, because MPB carries about a third of MN2's current into N2, and M13 was rescaled to MF's new finger current. The feed keeps at least 0.18 V at every corner and RFOUT stays within 0.64 to 0.72 V over the corners and six mismatch samples. A replica fed from a lower rail, or a feedback loop on VBF, would remove the limit, and neither is built.
