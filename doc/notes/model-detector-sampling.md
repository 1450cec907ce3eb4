# Model detectors held their level after the tone

The first model computed its output, its noise sample and both detector filters in a block that ran on every change of rfin. A testbench that holds rfin at 0 V, as in every no-tone reading, produced no events, so the detectors kept the level of the last tone through a change to normal mode and back. The noise source stopped for the same reason. The logic bench found it: 600 ns after a tone, ATEST_A still read 2.1 mV above the quiet level.

The model now samples rfin on its own clock at SAMPLE_RATE_HZ, half a sample after each source update, so it never races the testbench. The detectors settle with their 100 ns time constant whether the input moves or not.
