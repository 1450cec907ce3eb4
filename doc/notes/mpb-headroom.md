# MPB could not carry its current at 1.71 V

The first combiner used a pfet_01v8 with L = 1 um (W = 40 um) for the RFOUT current source MPB. With the bias replicas driven from ideal currents, the operating point asked for a VBP of -0.17 V, which is a VSG of 1.97 V. The thick threshold of pfet_01v8 at long channel (about 1.0 V at tt, higher at ss and cold) leaves no room for 1.2 mA under a 1.71 V supply.

MPB is now a pfet_01v8_lvt with W = 120 um and L = 0.5 um in 24 fingers. It runs at VSG near 0.8 V and gm/Id near 5 at tt, so its noise share stays near 0.02 of F - 1 and the VBP mirror keeps its headroom at ss_cold.
