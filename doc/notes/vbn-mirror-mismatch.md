# Supply current spread under mismatch

In the detector bench's mismatch samples the supply current ranges from 5.2 to 9.0 mA, about ±12% around each corner's nominal value. MN1 (60 fingers) and MN2 (120 fingers) copy the VBN diode of bias_beta, which has only two fingers, so the diode's threshold mismatch reaches the core multiplied by the mirror gain. The gain spread it causes is ±0.12 dB and the detector row is unaffected, because the detector pair and the .ac reference see the same sample.

The supply-current rows of the project were first written with a 6 mA floor, taken from the tt figure, and missed at ss_cold (5.9 mA nominal) and in one mismatch sample (5.2 mA). Their floor is 4.5 mA, which still fails a dead or partly started bias by a wide margin. A larger VBN diode (eight fingers at a quarter of the current density) would cut the spread by half at 0.3 mA more bias current.
