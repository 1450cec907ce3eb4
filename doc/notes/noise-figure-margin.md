# Noise figure margin at the hot corners

The first circuit read 3.84 dB at ff_hot (ff, 1.71 V, 85 C, low resistors) on the schematic, 0.16 dB from the 4.0 dB row before extraction. The gain at ff_hot is 1.6 dB lower than at tt, because RF follows the low resistor sheet while the transconductances do not rise with it in the heat, so every output-side source (MN2 above all, 0.66 of F - 1) weighs more.

The circuit gained margin in four steps, each checked on the noise and ac benches at tt, ss_hot and ff_hot:

| Change | Effect |
|---|---|
| MP1 at L = 0.35 um (was 0.5), 112 um wide | 0.35 pF less on X, S11 at ff_hot from -9.1 to -10.0 dB |
| MN2 132 fingers (was 120), MPB into N2 | more of MN1's noise cancelled, MF at a lower VGS |
| CX six 23 um units (was four) | XN follows X more closely, NF 0.15 dB lower at ss_hot |
| MNC 300 fingers, VBN tracking (see `ss-hot-output-headroom.md`) | MN2 runs at its planned current at every corner |

On the extracted core the worst corner is now ss_hot at 3.70 dB, with 3.49 dB at ff_hot and 2.86 dB at tt. The current of MN1 and MN2 is held down by the supply-current ceiling of the project (see `vbn-mirror-mismatch.md`), which is what keeps more of MN1's noise from being cancelled.
