# Full noise cancellation cost the compression point

The cancelling condition gm2 = gmF (1 + RF/Rs) makes MN2 six to eight times stronger than the follower MF. MF then carries the whole of MN2's signal current (gm2 times vX) on a quiescent current of only gmF divided by its gm/Id, and gm/Id cannot fall below about 7 without pushing VBF above what a 1.71 V supply leaves for its source. For gm/Id of 7 and RF/Rs of 8, MF cuts off near -27 dBm, well short of the -20 dBm compression row.

The core therefore cancels only part of MN1's noise. MN2 (300 um) runs near 55 mS against 16 mS for MF at 3 mA, and the current source MPB supplies the difference in DC current. In the core search (core with ideal bias, tt) this gave a noise figure near 3.1 dB, an input 1 dB point near -12 dBm and MF's least current at -20 dBm above 60% of its mean.
