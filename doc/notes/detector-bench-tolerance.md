# Detector bench: Newton tolerance, not the time step, sets its error

**Failure.** The detector bench reads shifts of 0.2 to 1.5 mV on the ATEST nodes, which sit near 0.64 V. Its figure moved with the time step in a way that a time-step error does not explain: at tt and -30 dBm, with a 1.5 us dwell and ngspice's default tolerances, the detector-derived gain read 17.820 dB at 40 ps, 17.891 dB at 20 ps, 17.985 dB at 10 ps and 18.054 dB at 2.5 ps, and the input detector's shift went 0.2314, 0.2323, 0.2282 and 0.2241 mV, not monotonic in the step. At ss_cold the 20 ps figure read 0.09 dB below the 2.5 ps one, and at tt and -22 dBm 0.05 dB below.

**Cause.** The default reltol of 1e-3 lets each Newton solution stop up to about 0.6 mV from the solution on a 0.64 V node, which is more than the shift being read. Over a tone the stopping errors do not average out, and they depend on the sequence of steps. With reltol at 1e-5 and vntol at 1 nV (single runs of the detector deck with the options changed, tt, -30 dBm):

| Step | Dwell | Input shift (mV) | Output shift (mV) | Detector-derived gain (dB) | Tone gain less .ac gain (dB) |
|---|---|---|---|---|---|
| 20 ps | 1.5 us | 0.2225 | 0.1852 | 18.078 | -0.006 |
| 40 ps | 1.5 us | 0.2225 | 0.1852 | 18.078 | -0.015 |
| 10 ps | 1.0 us | 0.2230 | 0.1853 | 18.071 | -0.004 |
| 40 ps | 1.0 us | 0.2225 | 0.1852 | 18.078 | -0.015 |
| 50 ps | 1.0 us | 0.2228 | 0.1853 | 18.075 | -0.015 |
| 60 ps | 1.0 us | 0.2231 | 0.1851 | 18.064 | -0.034 |

The detector figure is then within 0.01 dB from 10 to 50 ps, and reltol at 1e-4 gives 18.068 dB at 40 ps. A Newton step costs about three iterations instead of two, and the 40 ps tone took 39 s where the default deck's 20 ps tone took 52 s (1.5 us dwell, one ngspice thread, the same machine). At -22 dBm the tight-tolerance figure at 1.0 us is 18.040 dB at 20 ps and 18.035 dB at 40 ps, against 17.970 dB for the default deck at 20 ps and 1.5 us.

**Five corners with the tight deck.** The detector bench with reltol at 1e-5, vntol at 1 nV, a 40 ps step and the 1.0 us dwell, run by `signoff sim signoff/carrune.toml detector --corner C -j 8` at each of the five corners (six samples at each of the three levels, a copy of commit 99072ef with only those two lines changed), gives the error below, beside the default deck's in the CI run of commit b4b0cb8 (Cmatch +0.38 dB in both):

| Corner | Default deck (dB) | Tight deck (dB) | Mean shift at -30, -26, -22 dBm (dB) |
|---|---|---|---|
| tt | +0.186 to +0.388 | +0.321 to +0.489 | +0.180, +0.106, +0.063 |
| ss_cold | +0.429 to +0.607 | +0.475 to +0.685 | +0.110, +0.067, +0.024 |
| ss_hot | -0.068 to +0.097 | +0.014 to +0.216 | +0.157, +0.107, +0.039 |
| ff_cold | -0.057 to +0.114 | +0.069 to +0.219 | +0.149, +0.114, +0.079 |
| ff_hot | -0.571 to -0.436 | -0.493 to -0.332 | +0.137, +0.088, +0.056 |

The tight deck spans -0.493 to +0.685 dB, centred on +0.096 dB, so Cmatch would be restated to about +0.28 dB. The error then depends less on the level than it did, and the compression row reads -0.060 to +0.020 dB.

**Fix.** The detector bench now runs at reltol 1e-5 and vntol 1 nV with a 40 ps step and the 1.0 us dwell, and Cmatch is restated to +0.28 dB. Run by `signoff sim signoff/carrune.toml detector --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 6` on the commit that made the change (six samples at each of the three levels, extracted core and detector pair), the detector-derived gain less the .ac gain spans -0.565 dB (ff_hot) to +0.579 dB (ss_cold), and the compression row -0.059 to +0.022 dB. The crossing page (`doc/crossings.md`) was made with the default deck and Cmatch +0.38 dB, and has not been rerun with the tight deck.
