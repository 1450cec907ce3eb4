# Core supply current through its guard rings

The first drawing of the core took its VDD and VSS ports on 0.23 um pieces of guard-ring metal1, so the core's 8 to 9 mA reached the ports through the rings and through three via1 cuts for each source bus. Simulated on signoff's RC extraction of that layout at tt, VSS inside the core rose by 40 mV and VDD fell to 1.740 V. The bias voltages came from the bias cell, referred to its own ground, so the drop came off the gate voltage of MN1 and MN2: the core's current fell from 9.08 to 5.79 mA, the gain from 17.80 to 15.33 dB, and RFOUT rose to 0.790 V. The capacitance-only extraction that every row used could not show it.

The core is now drawn between a VSS rail under the NMOS row and a VDD rail over the upper row, each 6 um of metal2 (16.8 mA at the kit's 2.8 mA/um), with the ports on the rails. Every source bus reaches its rail through metal3 straps of its own (6.8 mA/um) with via2 arrays, and each guard ring is tied to its bus or rail at one point only, so no device current flows in a ring. The core's own configuration judges signoff's RC extraction, where the current is 8.37 mA and RFOUT 0.691 V at tt.
