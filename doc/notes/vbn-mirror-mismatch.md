# Supply current spread under mismatch

MN1 and MN2 copy the VBN replica of bias_beta. In the first circuit the replica was a two-finger diode feeding 180 core fingers, and six mismatch samples spread the supply current by about ±12% around each corner's value. The supply-current rows of the project were first written with a 6 mA floor and missed at ss_cold and in one sample. Their floor is 4.5 mA, which still fails a dead or partly started bias by a wide margin.

The replica is now eight MN2 fingers at MN2's current density, and the PMOS mirror units of the bias cell are 20/4 instead of 10/2 for half their threshold mismatch. The remaining spread is about ±5% (sigma 0.4 mA at tt), and most of it is the threshold mismatch of the eight replica fingers times MN2's gm/Id of 14. At tt the highest of six samples in detector mode is 9.93 mA against the 10 mA ceiling, so the core currents were not raised further for noise figure. A replica of 16 fingers would halve the spread again at 0.3 mA more bias current.
