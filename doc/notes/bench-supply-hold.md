# Level runs started with the supply at zero

The compression and detector benches ramp the supply with a PWL source, then run further transients from the operating point. ngspice starts each new transient from the PWL value at time zero, so every power level ran with the supply ramping from 0 V, and the first sweep showed a gain of -12 dB.

Each bench now rewrites the supply (and the mode pin drive) as a constant at its final value before the later analyses. The idle figures still come from the ramped transient.
