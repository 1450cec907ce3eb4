# Model fit: the detector deck's Newton tolerance read as a departure from the square law

**Failure.** Once the detector followers ran near weak inversion, the model bench stopped at ss_cold with "the in detector departs from the square law by 0.205 dB, more than 0.20 dB" (clean-clone CI run of commit 6edbf33). The input detector's residual was +0.205 dB at -30 dBm and -0.005 dB at -22 dBm, while the output detector, which takes the larger amplitude, read only +0.14 dB.

**Cause.** `benches/model_detectors.sp` ran at ngspice's default tolerances. Its no-tone operating point at ss_cold stopped 5.1 uV from the tight-tolerance solution (0.6129438 V against 0.6129489 V), and the input shift at -30 dBm read 0.366 mV against 0.349 mV, which is 0.2 dB of apparent compression. The detector bench had the same fault and runs at reltol 1e-5 and vntol 1 nV for that reason (`doc/notes/detector-bench-tolerance.md`).

**Fix.** The model's detector deck runs at the same tolerances. `signoff sim signoff/carrune.toml model --corner ss_cold` then gives residuals of 0.056 dB (input) and 0.142 dB (output), and `--corner tt` 0.040 and 0.077 dB. The output detector's residual at ss_cold is its real compression at -22 dBm, where its gate swings about 36 mV at -20 C.
