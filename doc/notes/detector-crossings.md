# Production test at the crossings of devices and passives

With one constant for the match term, the detector-derived gain error reached +1.064 dB at ss, 1.71 V, -20 C with low R and C, and -1.007 dB at ff, 1.71 V, 85 C with high R and C (20 mismatch samples at -22 dBm). The match term 20 log10 abs(1 + Γ) follows the input resistance, which the res_high_po feedback resistor sets, and it spans -0.73 to +1.18 dB between those two corners. The tap ratio of the detector pair was a pure capacitor ratio and did not move at all. The tone was also read 400 ns after it started, 0.05 to 0.19 dB away from a settled reading, and the no-tone reading came from the operating point.

The output tap is now shunted by RO, a res_high_po resistor of about 3.1 kohm, twice the reactance of the shunt units at 1 GHz. The tap ratio then follows the poly sheet and the MIM corners in the same sense as the match term, and the two cancel with no trim. The tap ratio at tt moved to 18.495 dB and Cmatch to +0.38 dB. The detector bench reads the no-tone level at the end of a 12 us supply ramp and the tone after a dwell, both averaged, and the datasheet's procedure follows it. The dwell was 1.5 us at first and is now 1.0 us, where the figure reads at most 0.015 dB above its settled value (tt and ss_cold at -30 and -22 dBm, against 2 to 3 us), to keep CI within its time. The crossings run the detector bench with 20 samples at -30, -26 and -22 dBm against an own row of ±0.8 dB (`doc/crossings.md`).
