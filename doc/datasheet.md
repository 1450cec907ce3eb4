# Carrune datasheet

Carrune amplifies 0.1 to 2.0 GHz from a 50-ohm source into the on-chip mixer (2 kohm in parallel with 0.5 pF). The input stage is a current-reuse inverter (MP1, MN1) with a 400-ohm feedback resistor RF, which sets the input resistance. MN2, a common-source stage on the inverter's input (through CX) with the cascode MNC, and the follower MF, driven from the inverter's output Y, add their currents at RFOUT. The signal adds there while part of MN1's and MP1's channel noise cancels. The current source MPB feeds MN2's drain, so that MF carries only part of MN2's current. The bias comes from a beta multiplier with start-up whose replicas track MN2, MNC and MF, and two matched square-law detectors on capacitive taps of the input and output let a tester read the gain at DC.

The corner figures are those of `signoff run signoff/carrune.toml`, in which the core is simulated from its extracted layout and the other blocks from their schematics, and the README has the summary table. Device-level figures cannot be read from the extracted core, whose devices are renumbered, so they come from the schematic netlist of the same circuit, run by `signoff sim signoff/carrune.toml devices --corner CORNER --schematic`, and are marked as such.

## Operating point at tt

Figures from the `devices` bench at tt (1.8 V, 27 C), schematic netlist. The margin is |VDS| less VDSAT.

| Device | Type and size (um) | Current (mA) | Margin (V) |
|---|---|---|---|
| MP1 | pfet_01v8_lvt, 28 fingers of 4/0.35 | 3.36 | 0.43 |
| MN1 | nfet_01v8_lvt, 56 fingers of 2.5/0.15 | 3.36 | 0.71 |
| MN2 | nfet_01v8_lvt, 132 fingers of 2.5/0.15 | 4.63 | 0.17 |
| MNC | nfet_01v8_lvt, 300 fingers of 2.5/0.15 | 2.93 | 0.31 |
| MF | nfet_01v8_lvt, 30 fingers of 2.8/0.25, own p-well | 3.28 | 0.90 |
| MPB | pfet_01v8_lvt, 30 fingers of 5/0.5, into N2 | 1.70 | 1.13 |

Every core device is in saturation at every corner. The least margin is MNC's 0.18 V at ff_hot. From the `ac` bench on the extracted core, RFIN sits at 0.87 V and RFOUT at 0.70 V at tt, VBF is 1.53 V, MF's VGS 0.83 V, and the VBF replica's feed keeps 0.27 V (0.18 V at ss_cold, 0.19 V at ss_hot). The output impedance of the chip alone is 47 ohm at 1 GHz and 45 ohm at 2 GHz.

Over six mismatch samples at each of the five corners (`ac` bench, extracted core), RFOUT stays within 0.64 to 0.72 V, MN2 keeps at least 0.14 V and MNC at least 0.15 V above VDSAT. These margins are read from the nets N2 and RFOUT less the VDSAT of the bias replicas M10 and M17, which run at MN2's and MNC's gate voltage and current density. On the schematic they agree with the device probes within 5 mV.

## Noise

The noise figure is referred to a 50-ohm source at 290 K at every corner, with the circuit at the corner temperature. On the extracted core (`noise` bench) it is 2.86 dB at tt and 3.70 dB at ss_hot, the worst corner. The share of F - 1 from each device comes from the `devices` bench on the schematic netlist, which reads 0.07 to 0.1 dB lower than the extracted core:

| Device | tt | ss_hot | ff_hot |
|---|---|---|---|
| MN1 | 0.28 | 0.53 | 0.27 |
| MN2 | 0.25 | 0.30 | 0.43 |
| RF | 0.21 | 0.25 | 0.26 |
| MF | 0.09 | 0.11 | 0.14 |
| MP1 | 0.03 | 0.06 | 0.03 |
| MPB, MNC, bias resistors, load | 0.03 | 0.04 | 0.05 |
| Noise figure, schematic (dB) | 2.78 | 3.60 | 3.40 |

MN1's share is what the partial cancellation leaves (see `doc/notes/cancellation-vs-compression.md`). At ss_hot the inverter runs at 2.5 mA against 3.4 mA at tt, which is why MN1 dominates there.

## Curves

Gain and S11 over the band, taken at the source's side of the 100 pF block, `ac` bench of `signoff run`, extracted core:

![Gain and S11](plots/gain_s11.png)

Gain at 1 GHz against available input power, `p1db` bench of `signoff run`, extracted core. The P1dB proc in `tcl/p1db.tcl` takes the gain at -30 dBm as the small-signal reference.

![Compression](plots/compression.png)

At -20 dBm MF never cuts off. Its least current over the tone is 1.68 mA of a 3.33 mA mean at tt and 0.90 mA of 2.60 mA at ss_cold (`devices` bench, schematic).

## Production test

The input tap has 15 series and 1 shunt unit capacitor, the output tap 2 series and 14 shunt, so kin/kout is exactly 7.5 (17.50 dB) and does not move with the detectors' input capacitance. Each detector is a moderate-inversion nfet_01v8_lvt source follower at 35 uA with a 2 pF filter. The match term 20 log10 abs(1 + Γ), taken at the source's side of the 100 pF block, spans -0.06 dB (ff_cold) to +0.50 dB (ss_hot). The detector pair adds +0.1 to +0.3 dB of its own at the cold corners, where the gain is highest and the two detectors see the most different amplitudes. The constant Cmatch = +0.08 dB centres the whole error, and with a no-tone reading subtracted the detector-derived gain is within -0.36 to +0.35 dB of the .ac gain over five corners, three levels (-30, -26 and -22 dBm) and six mismatch samples (`detector` bench). Compression at the detector levels stays within 0.06 dB. At the crossing corners (`doc/crossings.md`) the error at -22 dBm stays within ±1 dB too.

In bias mode ATEST_A carries a 1:1 copy of the reference current (23.3 to 43.3 uA over the corners), within 0.4% of it with 0.9 V forced on the pin (`testmode` bench). Detector mode adds 0.07 mA to the supply current at tt.

## Layout

The core is drawn by `layout/lna_core.tcl` in Magic from the kit's device generators and is 155 x 78 um. MN1 and MN2 share one finger unit and orientation and sit side by side, MNC is folded in three rows over MN2, CX is a row of six equal 23 um MIM units under them with CF as a seventh unit above MP1, and MF sits in its own p-well in a deep n-well 4.5 um from the n-wells of MP1 and MPB. Every device has its own guard ring. The layout passes Magic's full DRC and the kit's KLayout deck with no error and matches `spice/lna_core.spice` in LVS (`signoff run signoff/lna_core.toml`). Its extraction adds 1.08 pF of wiring capacitance, most of it between X and XN (0.32 pF, in parallel with CX), between RFOUT and N2 (0.17 pF) and from XN to VSS (0.15 pF).

![Layout of lna_core](plots/layout.png)

## Not yet covered

The real-number model, its IIP3 and gain agreement, the logic bench and the logic flow are not built. `signoff/pending` lists these with their reasons. Only the core is drawn. The bias, detectors and test mux are simulated from their schematics with estimated wire and pad loads.
