# Detector readings: the pins' own 1/f noise swamped the shifts at -30 dBm

**Failure.** The detector bench was a transient, in which the devices make no noise, so it met its row while a real reading would not. A noise analysis in detector mode with no tone, on a noiseless output that forms the gain error from both pins with the bench's own shifts, weighted by the two reading windows that the datasheet then gave (a 1 us no-tone reading, then 100 ns read 0.9 us after the tone), gave 2.11 dB rms on the gain at ff_hot and -30 dBm, where the input and output detectors shift by 0.20 and 0.10 mV. The noiseless error plus three standard deviations read 6.84 dB against 1.0 dB (`signoff sim signoff/carrune.toml detector --corner ff_hot --samples 2 --at pin_dbm=-30`, extracted core and detector pair), and 6.72 dB at ff, 1.89 V, 85 C.

**Cause.** At 20 Hz the gain error's noise power at ff_hot came from the output follower MFO (42%), the bias diode MT (25%), the bias cell's reference diode M1 (12%), the input follower MFI (10%) and the output sink MSO (8%), nearly all of it 1/f noise. Noise that both pins share cancels in the formula only when the two shifts are equal, and the output shift was half the input shift at ff_hot, because the tap ratio (18.5 dB) sat above the gain at every corner. Short readings also take in white noise up to about 10 MHz, and 1/f noise does not average down with longer readings.

**What was tried.** Single runs of the detector deck with the noise step, schematic, ff_hot, -30 dBm, sample 1, standard deviation over 20 ms readings 10 us apart:

| Change | Input, output shift (mV) | Standard deviation (dB) |
|---|---|---|
| none | 0.204, 0.101 | 0.40 |
| followers three times wider | 0.157, 0.083 | 0.37 |
| followers at a third of their current | 0.279, 0.137 | 0.30 |
| detector current from the bias cell at 0.28 of its value | 0.273, 0.131 | 0.28 |
| three output series units | 0.198, 0.225 | 0.19 |
| three output series units, detector current at 0.28 | 0.265, 0.292 | 0.13 |

Wider followers load the taps and lose more shift than they gain in noise. Less current takes the followers toward weak inversion, which raises the shift for the same tone. The third series unit brings the output shift up to the input shift or above at every corner, so the shared noise of MT and the reference cancels, and what is left is the followers and their sinks, which do not share noise.

**Fix.** The output tap has 3 series and 13 shunt units (tap ratio 14.896 dB in the schematic at tt), and the bias cell's M20 feeds the detector pair 0.083 of the reference current instead of 0.3, so each follower runs at about 9 uA at tt in weak inversion. The tester reads each pin over 20 ms, one mains period at 50 Hz, and starts the tone reading 10 us after the tone is applied. Cmatch is restated to +0.39 dB, which centres the noise-inclusive figure between ss_cold and ff_hot. The own row detector_reading holds the magnitude of the noiseless error plus three standard deviations within 1.0 dB at every corner, level and sample.

**Result.** In the clean-clone CI run of commit 80cd58c (extracted core and detector pair, five corners, three levels, six samples), detector_reading reads at most 0.932 dB (ff_hot and ss_cold at -30 dBm, standard deviations 0.150 and 0.085 dB), and the noiseless error spans -0.552 to +0.673 dB. At ff, 1.89 V, 85 C and -30 dBm the row reads 0.78 dB over two samples (`signoff sim signoff/carrune.toml detector --corner ff_hot --at vdd=1.89 --at pin_dbm=-30 --samples 2`, commit 6edbf33). The crossing corners have not been rerun with this pair.
