# Carrune datasheet

Carrune amplifies 0.1 to 2.0 GHz from a 50-ohm source into the on-chip mixer (2 kohm in parallel with 0.5 pF). The input stage is a current-reuse inverter (MP1, MN1) with a 400-ohm feedback resistor RF, which sets the input resistance. MN2, a common-source stage on the inverter's input (through CX) with the cascode MNC, and the follower MF, driven from the inverter's output Y, add their currents at RFOUT. The signal adds there while part of MN1's and MP1's channel noise cancels. The bias comes from a beta multiplier with start-up, and two matched square-law detectors on capacitive taps of the input and output let a tester read the gain at DC.

All figures on this page come from schematic netlists with estimated wire, pad, bottom-plate and deep n-well loads. The corner figures are those of `signoff run signoff/carrune.toml`, and the README has the summary table.

## Operating point at tt

Figures from the operating point of the `ac` bench at tt (1.8 V, 27 C). The margin is |VDS| less VDSAT.

| Device | Type and size (um) | Current (mA) | Margin (V) |
|---|---|---|---|
| MP1 | pfet_01v8_lvt, 160/0.5, 40 fingers | 3.41 | 0.49 |
| MN1 | nfet_01v8_lvt, 150/0.15, 60 fingers | 3.41 | 0.64 |
| MN2 | nfet_01v8_lvt, 300/0.15, 120 fingers | 4.12 | 0.14 |
| MNC | nfet_01v8_lvt, 300/0.15, 120 fingers | 4.12 | 0.24 |
| MF | nfet_01v8_lvt, 56/0.25, 20 fingers, own p-well | 3.16 | 0.92 |
| MPB | pfet_01v8_lvt, 120/0.5, 24 fingers | 1.28 | 0.79 |

Every core device is in saturation. RFIN sits at 0.79 V and RFOUT at 0.64 V. VBF is 1.54 V, MF's VGS 0.90 V, and the VBF replica's feed keeps 0.26 V (0.17 V at the slow corners). The output impedance of the chip alone is 63 ohm at 1 GHz and 60 ohm at 2 GHz.

## Noise

The noise figure is referred to a 50-ohm source at 290 K at every corner, with the circuit at the corner temperature. The share of F - 1 from each device, from the `noise` bench:

| Device | tt | ss_hot |
|---|---|---|
| MN2 | 0.38 | 0.43 |
| MN1 | 0.27 | 0.46 |
| RF | 0.20 | 0.23 |
| MF | 0.10 | 0.11 |
| MP1 | 0.04 | 0.06 |
| MPB | 0.02 | 0.02 |
| everything else | 0.02 | 0.02 |
| Noise figure (dB) | 3.09 | 3.67 |

MN1's share is what the partial cancellation leaves (see `doc/notes/cancellation-vs-compression.md`).

## Curves

Gain and S11 over the band, `ac` bench run by `signoff sim` at each corner:

![Gain and S11](plots/gain_s11.png)

Gain at 1 GHz against available input power, `p1db` bench of `signoff run`. The P1dB proc in `tcl/p1db.tcl` takes the gain at -30 dBm as the small-signal reference.

![Compression](plots/compression.png)

## Production test

The input tap has 15 series and 1 shunt unit capacitor, the output tap 2 series and 14 shunt, so kin/kout is exactly 7.5 (17.50 dB) and does not move with the detectors' input capacitance. Each detector is a moderate-inversion nfet_01v8_lvt source follower at 35 uA with a 2 pF filter. With a no-tone reading subtracted, the error of the detector-derived gain against the .ac gain is within -0.41 to +0.24 dB over four corners, three levels and six mismatch samples. The match term (20 log10 abs(1 + Γ)) spans -0.17 to +0.20 dB, the pair's own error stays within 0.03 dB, and compression adds up to -0.24 dB at ss_hot and -22 dBm.

In bias mode ATEST_A carries a 1:1 copy of the reference current (22.7 to 35.6 uA over the corners), within 0.4% of it with 0.9 V forced on the pin. Detector mode adds 0.07 mA to the supply current at tt.

## Not yet covered

No block is drawn, so no figure comes from an extracted layout. The real-number model, its IIP3 and gain agreement, the logic bench and the logic flow are not built. `signoff/pending` lists these with their reasons.
