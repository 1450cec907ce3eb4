# Carrune datasheet

Carrune amplifies 0.1 to 2.0 GHz from a 50-ohm source into the on-chip mixer (2 kohm in parallel with 0.5 pF). The input stage is a current-reuse inverter (MP1, MN1) with a 400-ohm feedback resistor RF, which sets the input resistance. MN2, a common-source stage on the inverter's input (through CX) with the cascode MNC, and the follower MF, driven from the inverter's output Y, add their currents at RFOUT. The signal adds there while part of MN1's and MP1's channel noise cancels. The current source MPB feeds MN2's drain, so that MF carries only part of MN2's current. The bias comes from a beta multiplier with start-up whose replicas track MN2, MNC and MF, and two matched square-law detectors on capacitive taps of the input and output let a tester read the gain at DC.

Unless a figure says otherwise, it comes from `signoff run signoff/carrune.toml` (and `signoff/lna_core.toml` for the core's own rows) in the CI run of a clean clone of commit 83b2c16, with an empty HOME, on 8 cores. In that run the core is simulated from its extracted layout and the bias, detectors, test mux and mode logic from their schematic netlists with estimated wire and pad loads. The run folders are `build/signoff/carrune` and `build/signoff/lna_core` of that clone. Device-level figures cannot be read from the extracted core, whose devices are renumbered, so they come from the schematic netlist of the same circuit, run by `signoff sim signoff/carrune.toml devices --corner CORNER --schematic`, and are marked as such.

Corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -20 C, high R and C), ss_hot (1.71 V, 85 C, high R and C), ff_cold (1.89 V, -20 C, low R and C) and ff_hot (1.71 V, 85 C, low R and C).

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V, one domain for analog and logic |
| RFIN | input | from the 50-ohm source through an off-chip 100 pF block, DC 0.76 to 0.89 V over the corners |
| RFOUT | output | to the mixer (2 kohm in parallel with 0.5 pF), DC-coupled, 0.64 to 0.72 V |
| TEST_EN, TEST_SEL | input | mode pins with on-chip pull-downs (about 95 kohm), so open pins give normal mode |
| ATEST_A, ATEST_B | analog output | test outputs, open in normal mode |

## Modes

| TEST_EN | TEST_SEL | Mode | ATEST_A | ATEST_B | Supply current, tt |
|---|---|---|---|---|---|
| 0 or open | any | normal | open | open | 9.09 mA |
| 1 | 0 or open | detector | input detector, 0.61 to 0.66 V with no tone | output detector, same level | 9.16 mA |
| 1 | 1 | bias | reference current replica, 23 to 43 uA into 0.9 V | open | |

The mode logic `carrune_ctrl` decodes the pins into complementary selects for the test mux's transmission gates and the detectors' enable. It is combinational, so a mode change takes effect as soon as the pins settle.

## Production test

You measure the gain with a CW tone at 1 GHz and two DC voltmeters:

1. Set detector mode (TEST_EN high, TEST_SEL low) and leave the port quiet.
2. Read ATEST_A and ATEST_B (Vin,0 and Vout,0) once the detectors have settled, at least 400 ns after the mode change.
3. Apply a tone of -30 to -22 dBm and read both pins again (Vin,tone and Vout,tone) after 400 ns.
4. Compute

       G = 20 log10(kin/kout) + 10 log10((Vout,tone - Vout,0) / (Vin,tone - Vin,0)) + Cmatch

   with 20 log10(kin/kout) = 17.50 dB and Cmatch = +0.08 dB.

No trim is needed. Over five corners, three levels (-30, -26 and -22 dBm) and six mismatch samples each, G is within -0.36 to +0.35 dB of the .ac gain (`detector` bench, row detector_gain, limit ±1.0 dB).

The detector shifts that your voltmeters must resolve are small at the low end of the range. From the same run (`detector` bench, six samples at each corner):

| Corner | Input detector, -30 dBm (mV) | Output detector, -30 dBm (mV) | Input detector, -22 dBm (mV) | Output detector, -22 dBm (mV) |
|---|---|---|---|---|
| tt | 0.233 to 0.241 | 0.256 to 0.263 | 1.47 to 1.52 | 1.61 to 1.65 |
| ss_cold | 0.286 to 0.300 | 0.384 to 0.400 | 1.79 to 1.88 | 2.41 to 2.50 |
| ss_hot | 0.243 to 0.253 | 0.281 to 0.291 | 1.56 to 1.61 | 1.77 to 1.83 |
| ff_cold | 0.229 to 0.236 | 0.192 to 0.197 | 1.44 to 1.49 | 1.21 to 1.24 |
| ff_hot | 0.200 to 0.204 | 0.138 to 0.141 | 1.27 to 1.29 | 0.86 to 0.88 |

A reading error δ on a shift S moves G by about 4.34 δ/S dB. The smallest shift is 0.138 mV (output detector at ff_hot, -30 dBm), so for 0.1 dB of reading error each difference of two readings must hold to about 3 uV. At -22 dBm the same budget allows about 20 uV.

### Detector design

The input tap has 15 series and 1 shunt unit capacitor, the output tap 2 series and 14 shunt, so kin/kout is exactly 7.5 (17.50 dB) and does not move with the detectors' input capacitance. Each detector is a moderate-inversion nfet_01v8_lvt source follower at 35 uA with a 2 pF filter. The match term 20 log10 abs(1 + Γ), taken at the source's side of the 100 pF block, spans -0.08 to +0.58 dB over the corners and mismatch samples. The detector pair adds +0.1 to +0.3 dB of its own at the cold corners, where the gain is highest and the two detectors see the most different amplitudes. The constant Cmatch = +0.08 dB centres the whole error. Compression at the detector levels stays within 0.06 dB. At the crossing corners (`doc/crossings.md`) the error at -22 dBm stays within ±1 dB too.

In bias mode ATEST_A carries a 1:1 copy of the reference current (23.3 to 43.3 uA over the corners), within 0.36% of it with 0.9 V forced on the pin (`testmode` bench). Detector mode adds 0.07 mA to the supply current at tt.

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

Noise figure across the band against a 290 K source, `noise` bench, extracted core. The row holds it at 1 GHz, where ss_hot reads 3.70 dB.

![Noise figure](plots/noise_figure.png)

Tester's gain less the .ac gain at each input level, corner and mismatch sample, `detector` bench, extracted core with the detectors from their schematic:

![Detector error](plots/detector_error.png)

At -20 dBm MF never cuts off. Its least current over the tone is 1.68 mA of a 3.33 mA mean at tt and 0.90 mA of 2.60 mA at ss_cold (`devices` bench, schematic).

## Results

The table gives every row of the specification at each of its corners, as the least and greatest value over the mismatch samples and input levels that the row runs. An empty cell is a corner that the row does not run. The table is written into this page by `scripts/results_table.tcl` from the run's `values.csv` (`make datasheet` after a `signoff run`), so its figures are the run's own. Rows marked extracted core run the whole circuit with the core from its extracted layout and the other blocks from their schematics.

<!-- results table, written by scripts/results_table.py -->

Run: the CI run of a clean clone of commit 83b2c16 (build/signoff/carrune and build/signoff/lna_core).

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench | Figures from |
|---|---|---|---|---|---|---|---|---|---|
| chain_typical | at least 10 | dB | 17.72 |  |  |  |  | tone | extracted core |
| chain | at least 10 | dB | 17.72 | 18.55 | 18.39 | 16.47 | 16.20 | tone | extracted core |
| gain | at least 10 | dB | 16.02 | 16.69 | 16.13 | 15.09 | 14.57 | ac | extracted core |
| s11 | at most -8 | dB | -11.12 | -12.51 | -11.40 | -9.48 | -9.40 | ac | extracted core |
| noise_figure | at most 4.0 | dB | 2.86 | 2.54 | 3.70 | 2.30 | 3.49 | noise | extracted core |
| noise_figure_typical | at most 3.0 (stretch) | dB | 2.86 |  |  |  |  | noise | extracted core |
| p1db | at least -20 | dBm | -10.91 | -11.68 | -12.69 | -9.09 | -10.89 | p1db | extracted core |
| iip3 | at least -10 | dBm | 2.30 | 1.42 | -0.565 | 4.39 | 0.323 | model | model, fitted on the extracted core |
| iip3_stretch | at least -5 (stretch) | dBm | 2.30 | 1.42 | -0.565 | 4.39 | 0.323 | model | model, fitted on the extracted core |
| model_gain | at least -0.5, at most 0.5 | dB | -3.0e-04 | -3.0e-04 | 3.0e-04 | -3.0e-04 | 2.0e-04 | model | model, fitted on the extracted core |
| detector_gain | at least -1.0, at most 1.0 | dB | 0.185 to 0.284 | 0.221 to 0.346 | -0.304 to -0.146 | 0.283 to 0.353 | -0.363 to -0.218 | detector | extracted core |
| power | at most 18 | mW | 16.49 |  |  |  |  | power | extracted core |
| stability | at least 1 |  | 2.67 | 2.68 | 2.65 | 2.78 | 2.79 | stability | extracted core |
| stability_delta | at most 1 |  | 0.913 | 0.926 | 0.935 | 0.875 | 0.895 | stability | extracted core |
| startup | at most 10 | us | 0 | 0 | 0 | 0 | 0 | startup | extracted core |
| startup_current | at least 5 | uA | 31.77 | 23.32 | 29.52 | 35.54 | 43.50 | startup | extracted core |
| logic_bench | at most 0 |  | 0 |  |  |  |  | logic | RTL and mapped netlist |
| logic_reset | at most 0 |  | 0 |  |  |  |  | logic | RTL and mapped netlist |
| flow_setup | at least 0 | ns | 398.9 |  |  |  |  | flow | routed layout |
| flow_hold | at least 0 | ns | 0.232 |  |  |  |  | flow | routed layout |
| flow_route | at most 0 |  | 0 |  |  |  |  | flow | routed layout |
| core_gain | at least 10 | dB | 17.80 | 18.63 | 18.47 | 16.54 | 16.29 | core | extracted core |

<!-- end of results table -->

Every row is met, the stretch rows included. The project's own rows (supply and reference currents of every bench, output level and cascode margins over mismatch, settling, test-pin leakage, the noise-figure calibration and the detector's compression) are met as well and are listed in the run's `spec/table.md`.

## Input capacitance margin

The pad and ESD structure of RFIN are not designed yet. The `ac` bench finds the largest extra capacitance from RFIN to ground that keeps S11 at -8 dB or better over the band, in 10 fF steps on top of the 130 fF already estimated. Over six mismatch samples it is 210 fF at ff_hot, the worst corner, 240 fF at ff_cold, 440 fF at tt and ss_hot and 580 fF at ss_cold. A pad and ESD device of up to 200 fF therefore keeps the match at every corner.

## Real-number model

`model/carrune.sv` models the whole channel for chip-level simulation. It contains the same `carrune_ctrl` RTL as the chip, a memoryless amplifier y = a1 x + a3 x^3 on the available input voltage, white input noise up to half the sample rate, two square-law detectors on the taps with a 100 ns output time constant, and the test mux. Its ports are rfin (available source voltage, V, sampled at 16 GHz), rfout, test_en and test_sel (with the pull-downs of the chip), atest_a_volts and atest_b_volts (detector mode), atest_a_amps (bias mode, into 0.9 V), and atest_a_driven and atest_b_driven (low where a pin is open).

The `model` bench (`model/fit_model.tcl`) runs at every corner. It simulates the chain and the detectors through the sign-off netlists (extracted core), fits a1 and a3 to the fundamental of a single-tone sweep from -40 dBm up to at most -20 dBm (the most levels whose residuals stay within 0.02 dB), takes the input noise from .noise at 1 GHz and fits each detector's square law over -30 and -22 dBm. A fit that fails or a parameter outside its physical range stops the bench. It then runs the model in Icarus (`benches/model_tb.sv`) and reads the 1 GHz gain, the noise figure, the tester's formula and a two-tone intercept from its output.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| a1 (V/V) | 7.692 | 8.466 | 8.302 | 6.663 | 6.466 |
| a3 (V/V^3) | -60.4 | -81.4 | -126.1 | -32.3 | -80.0 |
| Input noise (nV/rtHz, available-voltage plane) | 0.432 | 0.399 | 0.519 | 0.374 | 0.496 |
| Detector slopes, input and output (V/V^2) | 2.72, 2.80 | 3.33, 3.48 | 2.58, 2.66 | 2.74, 2.79 | 2.10, 2.13 |
| Largest residual, cubic and detectors (dB) | 0.0004, 0.033 | 0.0007, 0.038 | 0.0026, 0.045 | 0.0002, 0.020 | 0.0022, 0.020 |
| Model 1 GHz gain (dB) | 17.720 | 18.553 | 18.383 | 16.473 | 16.212 |
| Model less transistor .ac gain (dB) | -0.0003 | -0.0003 | +0.0003 | -0.0003 | +0.0002 |
| Model IIP3 (dBm) | 2.30 | 1.42 | -0.56 | 4.39 | 0.32 |
| Model less transistor noise figure (dB) | -0.005 | -0.005 | -0.006 | -0.004 | -0.006 |
| Tester's formula on the model, less model gain (dB) | +0.25 | +0.29 | -0.24 | +0.32 | -0.28 |

The gain agreement is that of the cubic's intercept, fitted on transient readings, with the .ac gain of the same corner. The model's IIP3 is 0.5 to 1.8 dB above the transistors' two-tone figure at the three corners where that was run (`doc/iip3.md`, which explains the difference). The tester's formula gives on the model what it gives on the transistors (compare the detector error plot), because the model's detectors keep the slopes and tap ratios of the transistor pair.

You can fit and run the model at tt with `make model`.

## Test-mode logic

`carrune_ctrl` is checked by two Icarus testbenches around the model (`make logic`, bench `logic`):

- `benches/logic_tb.sv` drives TEST_EN and TEST_SEL low, high and open through all 72 changes between the nine pin states. After each change it checks the six selects and what reaches ATEST_A and ATEST_B: both pins open in normal mode, the quiet detector levels in detector mode, the replica on ATEST_A with ATEST_B open in bias mode, and, with a 1 GHz tone, detector levels that follow the square law through the tap ratios within 2% of the shift. The run made 740 checks with no failure.
- `benches/reset_tb.sv` powers up the model and the mapped sky130_fd_sc_hd netlist of carrune_ctrl with both pins open, so only the pull-downs act, and counts unknown outputs. It found none.

The same RTL goes through the stock OpenROAD flow on sky130hd (`flow/run_flow.tcl`, `make flow`, bench `flow`). The SDC times the decoder against a virtual tester strobe of 1 us, with the pins arriving up to 100 ns after it and 500 ns kept for the test mux and the voltmeters' 10 pF to settle. Each corner is timed alone with a 5% derate.

| Figure | Value |
|---|---|
| Cells (fill and tap cells not counted) | 12 |
| Cell area | 62.6 um^2 |
| Core area (die 50 x 50 um, set by the power grid's least height) | 1489 um^2 |
| Worst setup slack, ss_100C_1v60 and ff_n40C_1v95 | 398.9 ns |
| Worst hold slack, same corners | 0.23 ns |
| Violations after detailed routing | 0 |

## Layout

The core is drawn by `layout/lna_core.tcl` in Magic from the kit's device generators and is 155 x 78 um. MN1 and MN2 share one finger unit and orientation and sit side by side, MNC is folded in three rows over MN2, CX is a row of six equal 23 um MIM units under them with CF as a seventh unit above MP1, and MF sits in its own p-well in a deep n-well 4.5 um from the n-wells of MP1 and MPB. Every device has its own guard ring. The layout passes Magic's full DRC and the kit's KLayout deck with no error and matches `spice/lna_core.spice` in LVS (`signoff run signoff/lna_core.toml`). Its extraction adds 1.08 pF of wiring capacitance, most of it between X and XN (0.32 pF, in parallel with CX), between RFOUT and N2 (0.17 pF) and from XN to VSS (0.15 pF).

![Layout of lna_core](plots/layout.png)

## Limits of these figures

Only the core is drawn. The bias, detectors, test mux and mode logic are simulated from their schematics with estimated wire and pad loads (30 fF on RFIN, 100 fF for each pad), and their layout is not part of this design. The noise figure is from .noise, as ngspice's devices are silent in transient.
