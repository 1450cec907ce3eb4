# Carrune datasheet

Carrune amplifies 0.1 to 2.0 GHz from a 50-ohm source into the on-chip mixer (2 kohm in parallel with 0.5 pF). The input stage is a current-reuse inverter (MP1, MN1) with a 400-ohm feedback resistor RF, which sets the input resistance. MN2, a common-source stage on the inverter's input (through CX) with the cascode MNC, and the follower MF, driven from the inverter's output Y, add their currents at RFOUT. The signal adds there while part of MN1's and MP1's channel noise cancels. The current source MPB feeds MN2's drain, so that MF carries only part of MN2's current. The bias comes from a beta multiplier with start-up whose replicas track MN2, MNC and MF, and two matched square-law detectors on capacitive taps of the input and output let a tester read the gain at DC.

Unless a figure says otherwise, it comes from `signoff run signoff/carrune.toml` (and `signoff/lna_core.toml` and `signoff/det_pair.toml` for the drawn blocks' own rows) in `bash .ci/run` on a clean clone of commit cc2fc4e, with an empty HOME, on 8 cores. In that run the core is simulated from the capacitance-only extraction of its layout, the detector pair from signoff's RC extraction of its layout, and the bias cell, test mux and mode logic from their schematic netlists with estimated wire, pad and supply-route loads. The run folders are `build/signoff/carrune`, `build/signoff/lna_core` and `build/signoff/det_pair` of that clone. Device-level figures come from the schematic netlist of the same circuit, run by `signoff sim signoff/carrune.toml devices --corner CORNER --schematic`, and are marked as such.

Corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -20 C, high R and C), ss_hot (1.71 V, 85 C, high R and C), ff_cold (1.89 V, -20 C, low R and C) and ff_hot (1.71 V, 85 C, low R and C).

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V, one domain for analog and logic |
| RFIN | input | from the 50-ohm source through an off-chip 100 pF block, DC 0.75 to 0.89 V over the corners |
| RFOUT | output | to the mixer (2 kohm in parallel with 0.5 pF), DC-coupled, 0.66 to 0.72 V |
| TEST_EN, TEST_SEL | input | test-mode pins with on-chip pull-downs (about 95 kohm), so open pins give normal mode |
| PD | input | power-down, with the same pull-down |
| GAIN_LO | input | gain step, with the same pull-down (decoded, no gain-step circuit yet) |
| ATEST_A, ATEST_B | analog output | test outputs, open in normal mode |

## Modes

| PD | TEST_EN | TEST_SEL | Mode | ATEST_A | ATEST_B | Supply current, tt |
|---|---|---|---|---|---|---|
| 0 or open | 0 or open | any | normal | open | open | 8.94 mA |
| 0 or open | 1 | 0 or open | detector | input detector, 0.53 to 0.62 V with no tone | output detector, same level | 8.96 mA |
| 0 or open | 1 | 1 | bias | reference current replica, 23.3 to 43.3 uA into 0.9 V | open | |
| 1 | any | any | power-down | open | open | 7.8 nA from VDD |

The power-down currents in this section count VDD alone. Holding PD high draws a further VDD / 95 kohm through its pull-down.

In power-down the bias cell switches VP and IPB to VDD and VN, SU, INB, VBC and VBF to VSS, so the reference, its start-up, the core, the detectors and the replica all stop, and RFOUT falls to VSS through the mixer's load. After PD falls the part draws its supply current within 0.03% and gives its gain within 0.004 dB of their values at 13 us by 5 us, at every corner (`wakeup` bench). GAIN_LO is decoded into STEP_LO and STEP_LO_B in every mode but power-down, but no gain-step circuit uses them yet. The currents come from the `power` and `powerdown` benches and the levels from the `detector` bench over six samples at the five corners. In power-down the other corners read 0.86 uA (ss_cold), 5.59 uA (ss_hot), 0.005 uA (ff_cold) and 1.65 uA (ff_hot).

## Production test

You measure the gain with a CW tone at 1 GHz and two DC voltmeters, one on each test pin. The figures below hold for voltmeters whose input is 10 Mohm in parallel with 10 pF.

1. Set detector mode (TEST_EN high, TEST_SEL low) and leave the port quiet.
2. Wait at least 10 us after power-up or the mode change, so that the input stage's bias (time constant about 0.3 us, through RBN and CX) and the detectors have settled. Then read ATEST_A and ATEST_B together (Vin,0 and Vout,0), each averaged over 20 ms.
3. Apply a tone of -30 to -22 dBm as the no-tone reading ends, wait 10 us and read both pins again over 20 ms (Vin,tone and Vout,tone). The noise results below assume this timing. The spread of G grows with the gap between the two readings: at ff_hot and -30 dBm its standard deviation is 0.151 dB with the tone reading starting 10 us after the no-tone reading ends, 0.154 dB with a 1 ms gap, 0.178 dB (18% more) with a 10 ms gap and 0.251 dB with a 100 ms gap (the bench's noise spectrum at ff_hot, sample 1, weighted for each gap, on the circuit of commit cc2fc4e).
4. Compute

       G = 20 log10(kin/kout) + 10 log10((Vout,tone - Vout,0) / (Vin,tone - Vin,0)) + Cmatch

   with 20 log10(kin/kout) = 14.813 dB and Cmatch = +0.30 dB.

A 20 ms reading spans one mains period at 50 Hz, so mains pickup averages out. Most of the pins' own noise is 1/f noise, which does not average down with longer readings, so the tone reading should follow the no-tone reading closely.

No trim is needed. Without noise, G is within -0.381 to +0.591 dB of the .ac gain over the five corners and over slow and typical devices at 1.89 V and -20 C, three levels (-30, -26 and -22 dBm) and six mismatch samples each (`detector` bench in the clean-clone CI run of commit cc2fc4e, row detector_gain and the runs of row detector_reading_cold_high_supply). The bench reads the tone 0.9 to 1.0 us after it starts. The input stage's bias still creeps then, and with an earlier detector pair G read there at most 0.015 dB above its value at 2 to 3 us (tt and ss_cold at -30 and -22 dBm). That comparison has not been rerun for the present pair. It runs at reltol 1e-5 and vntol 1 nV, since the shifts it reads are smaller than the default Newton tolerance (`doc/notes/detector-bench-tolerance.md`).

Each reading also carries the chip's own noise, mostly 1/f noise of the two followers and their current sinks. The bench finds it with a noise analysis in detector mode with no tone, on the gain error formed from both pins with the bench's own shifts, weighted by the two 20 ms readings of the procedure. In the same run the magnitude of the error plus three standard deviations is at most 0.875 dB over the seven conditions of the first table below, three levels and six samples each (own rows detector_reading and detector_reading_cold_high_supply). At -30 dBm, where the noise is largest, it is at most 0.676 dB over six samples at each of the six other combinations of slow, typical and fast devices with 1.71 or 1.89 V and -20 or 85 C (second table; `signoff sim signoff/carrune.toml detector --corner CORNER --at pin_dbm=-30 --at vdd=V --at temp=T` on the circuit of commit cc2fc4e). Those six were not run at -26 and -22 dBm. So at the conditions run, and for Gaussian noise, at least 99.7% of single reading pairs give G within ±1.0 dB of the .ac gain.

| Condition, six samples | Shifts at -30 dBm, input and output (mV) | Shifts at -22 dBm, input and output (mV) | Standard deviation of G at -30 and -22 dBm (dB) | G less .ac gain without noise, three levels (dB) | Error plus three standard deviations (dB) |
|---|---|---|---|---|---|
| tt | 0.267 to 0.275, 0.508 to 0.519 | 1.67 to 1.73, 3.13 to 3.20 | 0.113 to 0.118, 0.018 to 0.019 | +0.150 to +0.301 | 0.65 |
| ss_cold | 0.331 to 0.348, 0.779 to 0.805 | 2.07 to 2.18, 4.73 to 4.89 | 0.083 to 0.089, 0.013 to 0.014 | +0.136 to +0.384 | 0.65 |
| ss_hot | 0.282 to 0.292, 0.575 to 0.592 | 1.78 to 1.84, 3.53 to 3.63 | 0.122 to 0.128, 0.019 to 0.020 | -0.266 to -0.058 | 0.52 |
| ff_cold | 0.264 to 0.273, 0.371 to 0.377 | 1.66 to 1.71, 2.30 to 2.34 | 0.099 to 0.104, 0.016 to 0.017 | +0.114 to +0.206 | 0.52 |
| ff_hot | 0.230 to 0.236, 0.272 to 0.275 | 1.45 to 1.48, 1.69 to 1.71 | 0.148 to 0.153, 0.024 | -0.381 to -0.275 | 0.76 |
| ss, 1.89 V, -20 C, high R and C | 0.315 to 0.331, 0.811 to 0.835 | 1.97 to 2.07, 4.93 to 5.08 | 0.089 to 0.095, 0.014 to 0.015 | +0.352 to +0.591 | 0.88 |
| tt, 1.89 V, -20 C | 0.283 to 0.294, 0.590 to 0.603 | 1.77 to 1.84, 3.62 to 3.70 | 0.096 to 0.101, 0.015 to 0.016 | +0.409 to +0.565 | 0.87 |

| Condition, -30 dBm only, six samples | Shifts, input and output (mV) | Standard deviation of G (dB) | G less .ac gain without noise (dB) | Error plus three standard deviations (dB) |
|---|---|---|---|---|
| tt, 1.71 V, -20 C | 0.296 to 0.307, 0.572 to 0.585 | 0.091 to 0.096 | +0.313 to +0.390 | 0.68 |
| tt, 1.71 V, 85 C | 0.251 to 0.258, 0.424 to 0.433 | 0.134 to 0.139 | -0.097 to -0.032 | 0.50 |
| tt, 1.89 V, 85 C | 0.241 to 0.248, 0.439 to 0.448 | 0.141 to 0.146 | +0.066 to +0.125 | 0.56 |
| ss, 1.89 V, 85 C, high R and C | 0.270 to 0.279, 0.599 to 0.615 | 0.129 to 0.136 | +0.028 to +0.116 | 0.52 |
| ff, 1.71 V, -20 C, low R and C | 0.274 to 0.284, 0.362 to 0.368 | 0.096 to 0.101 | +0.019 to +0.062 | 0.36 |
| ff, 1.89 V, 85 C, low R and C | 0.222 to 0.228, 0.281 to 0.285 | 0.151 to 0.156 | -0.179 to -0.135 | 0.64 |

Your voltmeters' own error adds to these figures. A reading error δ on a shift S moves G by about 4.34 δ/S dB, so with the smallest shift, 0.222 mV (input detector at ff, 1.89 V, 85 C, -30 dBm), 1 uV of error in a difference of two readings moves G by 0.020 dB.

At the twelve crossing corners, with 20 mismatch samples at each of the three levels, an earlier detector pair (two output series units, followers at 35 uA, a poly RO, Cmatch +0.28 dB, no noise) gave -0.572 to +0.660 dB (`make crossings` on commit 50e91b2, own row detector_gain_crossing, `doc/crossings.md`). With the present pair, two crossing corners were run at -30 dBm over six samples on the circuit of commit cc2fc4e (`signoff sim benches/crossings.toml detector --corner C --at pin_dbm=-30`, with 1.89 V at the first): at ss with low R and C, 1.89 V, -20 C the error plus three standard deviations reads 1.060 to 1.174 dB (noiseless +0.671 to +0.764 dB), outside ±1.0 dB, and at ff with high R and C, 1.71 V, 85 C it reads 0.842 to 0.881 dB. The other crossing corners and levels have not been run with this pair. The miss stands in `signoff/pending` (detector_reading_crossing).

### Detector design

The two detectors are matched nfet_01v8_lvt source followers near weak inversion at about 9 uA (tt), each with a 2 pF filter, drawn as mirror images in `det_pair`. The bias cell feeds the pair 0.083 of its reference current (IDET), which MT and MD turn into the followers' gate bias and the sinks copy 3.5 times. The input tap has 15 series and 1 shunt unit capacitor. The output tap has 3 series and 13 shunt units, and RO shunts it as well. RO is an n+ diffusion resistor 0.42 um wide and 12 um long, about 3.3 kohm at tt in the schematic. Its sheet follows the resistor corner and rises 0.14%/K, and at this width it follows the active-area width of the device corner too, so the tap ratio moves with the devices, the temperature and the resistor and capacitor corners in the same sense as the match term 20 log10 abs(1 + Γ), which is taken at the source's side of the 100 pF block. The two cancel over the corners, and no trim is needed. The tap ratio sits below the gain at every corner, so the output detector shifts at least as much as the input one, and the noise that both detectors share (MT, MD and the bias cell's reference) cancels in G. The constant 20 log10(kin/kout) = 14.813 dB is the drawn pair's ratio at tt on signoff's RC extraction (`det_taps` bench of `signoff/det_pair.toml`, row tap_ratio). The schematic gives 15.153 dB, because it leaves out the resistance of RO's two single n+ contacts and their wiring, which lowers the ratio by 0.24 dB against a capacitance-only extraction of the same layout (the `det_taps` deck run in plain ngspice at tt without mismatch on both extractions). The chip-level benches therefore simulate the detector pair from signoff's RC extraction. The constant Cmatch = +0.30 dB was set to centre the error plus three standard deviations between ff_hot and ss at 1.89 V and -20 C in two-sample runs at -30 dBm; in the run named at the top of this page the two read at most 0.764 and 0.875 dB. Compression at the detector levels is held by the own row detector_compression. The design history is in `doc/notes/detector-reading-noise.md` and `doc/notes/detector-reading-supply-temperature.md`.

In bias mode ATEST_A carries a 1:1 copy of the reference current, with 0.9 V forced on the pin (`testmode` bench, own rows testmode_replica and testmode_open).

## Operating point at tt

Figures from the `devices` bench at tt (1.8 V, 27 C) on the schematic netlist (`signoff sim signoff/carrune.toml devices --corner tt --schematic` at commit 634ce45). The margin is |VDS| less VDSAT.

| Device | Type and size (um) | Current (mA) | Margin (V) |
|---|---|---|---|
| MP1 | pfet_01v8_lvt, 28 fingers of 4/0.35 | 3.35 | 0.43 |
| MN1 | nfet_01v8_lvt, 56 fingers of 2.5/0.15 | 3.35 | 0.71 |
| MN2 | nfet_01v8_lvt, 132 fingers of 2.5/0.15 | 4.63 | 0.17 |
| MNC | nfet_01v8_lvt, 300 fingers of 2.5/0.15 | 2.93 | 0.31 |
| MF | nfet_01v8_lvt, 30 fingers of 2.8/0.25, own p-well | 3.28 | 0.90 |
| MPB | pfet_01v8_lvt, 30 fingers of 5/0.5, into N2 | 1.70 | 1.13 |

Every core device is in saturation at tt, ss_hot and ff_hot, where the same bench was run. The least margin is MNC's 0.18 V at ff_hot. From the `ac` bench on the extracted circuit at tt, RFIN sits at 0.87 V and RFOUT at 0.70 V, VBF is 1.53 V, MF's VGS 0.83 V, and the VBF replica's feed keeps 0.27 V (0.18 V at ss_cold, 0.19 V at ss_hot). The output impedance of the chip alone is 48 ohm at 1 GHz and 46 ohm at 2 GHz at tt, and 39 to 57 ohm at 1 GHz over the corners and samples.

Over six mismatch samples at each of the five corners (`ac` bench, extracted core), RFOUT stays within 0.655 to 0.719 V, MN2 keeps at least 0.134 V and MNC at least 0.162 V above VDSAT. These margins are read from the nets N2 and RFOUT less the VDSAT of a meter device in the bench at MN2's gate voltage and current density and of the bias replica M17 at MNC's. On the schematic at tt they agree with the device probes within 5 mV (0.172 against 0.168 V for MN2, 0.306 against 0.309 V for MNC).

## Noise

The noise figure is referred to a 50-ohm source at 290 K at every corner, with the circuit at the corner temperature. On the extracted core (`noise` bench) it is 2.92 dB at tt and 3.77 dB at ss_hot, the worst corner. The share of F - 1 from each device comes from the `devices` bench on the schematic netlist (the runs named under the operating point, at tt, ss_hot and ff_hot):

| Device | tt | ss_hot | ff_hot |
|---|---|---|---|
| MN1 | 0.29 | 0.54 | 0.29 |
| MN2 | 0.24 | 0.29 | 0.42 |
| RF | 0.21 | 0.26 | 0.27 |
| MF | 0.09 | 0.11 | 0.14 |
| MP1 | 0.04 | 0.07 | 0.03 |
| MPB, MNC, RBN, RBF, load, bias and test blocks | 0.04 | 0.05 | 0.07 |
| Noise figure, schematic (dB) | 2.84 | 3.66 | 3.46 |

MN1's share is what the partial cancellation leaves (see `doc/notes/cancellation-vs-compression.md`). At ss_hot the inverter runs at 2.5 mA against 3.4 mA at tt, which is why MN1 dominates there.

## Curves

The curves are drawn by `scripts/plot_datasheet.py` from the run named at the top of this page (`make plots PLOT_RUN=build/signoff/carrune` in that clone), with the core and the detector pair extracted, and the dashed lines are the limits that signoff printed for the rows.

Gain and S11 over the band, taken at the source's side of the 100 pF block, `ac` bench:

![Gain and S11](plots/gain_s11.png)

Gain at 1 GHz against available input power, `p1db` bench. The P1dB proc in `tcl/p1db.tcl` takes the gain at -30 dBm as the small-signal reference.

![Compression](plots/compression.png)

Noise figure across the band against a 290 K source, `noise` bench. The row holds it at 1 GHz, where ss_hot reads 3.77 dB.

![Noise figure](plots/noise_figure.png)

Tester's gain less the .ac gain at each input level, corner and mismatch sample, `detector` bench:

![Detector error](plots/detector_error.png)

At -20 dBm MF never cuts off. Its least current over the tone is 1.69 mA of a 3.33 mA mean at tt, 1.51 mA of 3.14 mA at ss_hot and 2.95 mA of 4.46 mA at ff_hot (`devices` bench, schematic, the runs named under the operating point).

## Results

The table gives every row of the specification at each of its corners, as the least and greatest value over the mismatch samples and input levels that the row runs. An empty cell is a corner that the row does not run. The table is written into this page by `scripts/results_table.py` from the run's `values.csv`, and each row's limit text and status from the run's `report.json` (`make datasheet` after a `signoff run`), so its figures and verdicts are signoff's own. Rows marked extracted core run the whole circuit with the core and the detector pair from their extracted layouts and the other blocks from their schematics. The core's own rows (bench `core`) run the core alone on signoff's RC extraction, and the detector pair's (bench `det_taps`) the pair alone on its RC extraction.

<!-- results table, written by scripts/results_table.py -->

Run: bash .ci/run on a clean clone of commit cc2fc4e (build/signoff of that clone). Verdicts: carrune: OPEN; lna_core: PASS; det_pair: PASS.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status | Bench | Figures from |
|---|---|---|---|---|---|---|---|---|---|---|
| chain_typical | at least 10 | dB | 17.64 |  |  |  |  | pass | tone | extracted core and detector pair |
| chain | at least 10 | dB | 17.64 | 18.48 | 18.30 | 16.38 | 16.11 | pass | tone | extracted core and detector pair |
| gain | at least 10 | dB | 15.98 | 16.65 | 16.06 | 15.05 | 14.51 | pass | ac | extracted core and detector pair |
| s11 | at most -8 | dB | -12.04 | -13.10 | -11.31 | -10.31 | -10.03 | pass | ac | extracted core and detector pair |
| noise_figure | at most 4 | dB | 2.92 | 2.60 | 3.77 | 2.35 | 3.56 | pass | noise | extracted core and detector pair |
| noise_figure_typical | at most 3 | dB | 2.92 |  |  |  |  | met (stretch) | noise | extracted core and detector pair |
| p1db | at least -20 | dBm | -10.92 | -11.78 | -12.67 | -9.11 | -10.75 | pass | p1db | extracted core and detector pair |
| iip3 | at least -10 | dBm | 2.27 | 1.27 | -0.649 | 4.40 | 0.480 | pass | model | model, fitted on the extracted core and detector pair |
| iip3_stretch | at least -5 | dBm | 2.27 | 1.27 | -0.649 | 4.40 | 0.480 | met (stretch) | model | model, fitted on the extracted core and detector pair |
| model_gain | at least -0.5, at most 0.5 | dB | -4.0e-04 | -5.0e-04 | 4.0e-04 | -4.0e-04 | 1.0e-04 | pass | model | model, fitted on the extracted core and detector pair |
| detector_gain | at least -1, at most 1 | dB | 0.150 to 0.301 | 0.136 to 0.384 | -0.266 to -0.058 | 0.114 to 0.206 | -0.381 to -0.275 | pass | detector | extracted core and detector pair |
| power | at most 18 | mW | 16.13 |  |  |  |  | pass | power | extracted core and detector pair |
| stability | at least 1 |  | 2.89 | 2.98 | 3.02 | 2.84 | 2.97 | pass | stability | extracted core and detector pair |
| stability_delta | at most 1 |  | 0.904 | 0.914 | 0.921 | 0.873 | 0.889 | pass | stability | extracted core and detector pair |
| startup | at most 10 | us | 0 | 0 | 0 | 0 | 0 | pass | startup | extracted core and detector pair |
| startup_current | at least 5 | uA | 31.76 | 23.31 | 29.51 | 35.53 | 43.47 | pass | startup | extracted core and detector pair |
| logic_bench | at most 0 |  | 0 |  |  |  |  | pass | logic | RTL and mapped netlist |
| logic_reset | at most 0 |  | 0 |  |  |  |  | pass | logic | RTL and mapped netlist |
| flow_setup | at least 0 | ns | 4.25 |  |  |  |  | pass | flow | routed layout |
| flow_hold | at least 0 | ns | 0.085 |  |  |  |  | pass | flow | routed layout |
| flow_route | at most 0 |  | 0 |  |  |  |  | pass | flow | routed layout |
| tone_iref | at least 20, at most 50 | uA | 31.76 | 23.31 | 29.50 to 29.51 | 35.53 | 43.46 to 43.47 | pass | tone | extracted core and detector pair |
| tone_idd | at least 4.5, at most 10 | mA | 8.94 | 6.50 | 7.70 to 7.71 |  |  | pass | tone | extracted core and detector pair |
| tone_idd_fast | at least 4.5, at most 15 | mA |  |  |  | 11.41 | 11.85 | pass | tone | extracted core and detector pair |
| tone_settled | at most 2 | mV | 7.5e-03 | 1.3e-03 | 0.022 | 2.6e-03 | 0.030 | pass | tone | extracted core and detector pair |
| ac_iref | at least 20, at most 50 | uA | 31.76 | 23.31 | 29.51 | 35.53 | 43.47 | pass | ac | extracted core and detector pair |
| ac_idd | at least 4.5, at most 10 | mA | 8.94 | 6.50 | 7.70 to 7.71 |  |  | pass | ac | extracted core and detector pair |
| ac_idd_fast | at least 4.5, at most 15 | mA |  |  |  | 11.41 | 11.85 | pass | ac | extracted core and detector pair |
| ac_rfout | at least 0.55, at most 0.75 | V | 0.676 to 0.711 | 0.669 to 0.701 | 0.650 to 0.679 | 0.690 to 0.726 | 0.644 to 0.672 | pass | ac | extracted core and detector pair |
| ac_mn2_margin | at least 0.1 | V | 0.163 to 0.182 | 0.134 to 0.151 | 0.157 to 0.175 | 0.167 to 0.186 | 0.184 to 0.202 | pass | ac | extracted core and detector pair |
| ac_mnc_margin | at least 0.1 | V | 0.296 to 0.316 | 0.370 to 0.387 | 0.235 to 0.251 | 0.333 to 0.354 | 0.166 to 0.182 | pass | ac | extracted core and detector pair |
| noise_iref | at least 20, at most 50 | uA | 31.76 | 23.31 | 29.51 | 35.53 | 43.47 | pass | noise | extracted core and detector pair |
| noise_idd | at least 4.5, at most 10 | mA | 8.94 | 6.50 | 7.70 to 7.71 |  |  | pass | noise | extracted core and detector pair |
| noise_idd_fast | at least 4.5, at most 15 | mA |  |  |  | 11.41 | 11.85 | pass | noise | extracted core and detector pair |
| noise_figure_mismatch | at most 4 | dB | 2.86 to 2.97 | 2.53 to 2.66 | 3.69 to 3.84 | 2.32 to 2.38 | 3.51 to 3.60 | pass | noise | extracted core and detector pair |
| p1db_iref | at least 20, at most 50 | uA | 31.76 | 23.31 | 29.51 | 35.53 | 43.47 | pass | p1db | extracted core and detector pair |
| p1db_idd | at least 4.5, at most 10 | mA | 8.94 | 6.50 | 7.70 to 7.71 |  |  | pass | p1db | extracted core and detector pair |
| p1db_idd_fast | at least 4.5, at most 15 | mA |  |  |  | 11.41 | 11.85 | pass | p1db | extracted core and detector pair |
| detector_iref | at least 20, at most 50 | uA | 30.06 to 32.64 | 21.89 to 24.03 | 28.03 to 30.28 | 33.55 to 36.53 | 41.41 to 44.55 | pass | detector | extracted core and detector pair |
| detector_idd | at least 4.5, at most 10 | mA | 8.62 to 9.34 | 6.23 to 6.88 | 7.43 to 8.05 |  |  | pass | detector | extracted core and detector pair |
| detector_idd_fast | at least 4.5, at most 15 | mA |  |  |  | 11.04 to 11.86 | 11.49 to 12.24 | pass | detector | extracted core and detector pair |
| detector_compression | at least -0.15, at most 0.15 | dB | -0.029 to -1.1e-03 | -0.036 to -5.2e-04 | -0.062 to -0.012 | -0.013 to 0.022 | -0.033 to -0.019 | pass | detector | extracted core and detector pair |
| detector_reading | at most 1 | dB | 0.204 to 0.654 | 0.177 to 0.650 | 0.239 to 0.521 | 0.162 to 0.518 | 0.412 to 0.764 | pass | detector | extracted core and detector pair |
| detector_reading_cold_high_supply | at most 1 | dB | 0.455 to 0.868 | 0.395 to 0.875 |  |  |  | pass | detector | extracted core and detector pair |
| stability_iref | at least 20, at most 50 | uA | 31.76 | 23.31 | 29.51 | 35.53 | 43.47 | pass | stability | extracted core and detector pair |
| stability_idd | at least 4.5, at most 10 | mA | 8.94 | 6.50 | 7.71 |  |  | pass | stability | extracted core and detector pair |
| stability_idd_fast | at least 4.5, at most 15 | mA |  |  |  | 11.41 | 11.85 | pass | stability | extracted core and detector pair |
| stability_rfout | at least 0.55, at most 0.75 | V | 0.699 | 0.690 | 0.668 | 0.714 | 0.661 | pass | stability | extracted core and detector pair |
| startup_iref | at least 20, at most 50 | uA | 31.76 | 23.31 | 29.51 | 35.53 | 43.47 | pass | startup | extracted core and detector pair |
| startup_idd | at least 4.5, at most 10 | mA | 8.94 | 6.50 | 7.71 |  |  | pass | startup | extracted core and detector pair |
| startup_idd_fast | at least 4.5, at most 15 | mA |  |  |  | 11.41 | 11.85 | pass | startup | extracted core and detector pair |
| startup_leg | at most 1 | % | 3.6e-07 | 5.2e-09 | 5.8e-06 | 1.7e-08 | 1.2e-05 | pass | startup | extracted core and detector pair |
| startup_fast | at most 10 | us | 2.02 | 1.61 | 2.45 | 1.67 | 2.51 | pass | startup | extracted core and detector pair |
| power_iref | at least 20, at most 50 | uA | 31.76 | 23.31 | 29.51 | 35.53 | 43.47 | pass | power | extracted core and detector pair |
| power_idd | at least 4.5, at most 10 | mA | 8.94 to 8.96 | 6.50 to 6.52 | 7.70 to 7.72 |  |  | pass | power | extracted core and detector pair |
| power_idd_fast | at least 4.5, at most 15 | mA |  |  |  | 11.41 to 11.43 | 11.85 to 11.88 | pass | power | extracted core and detector pair |
| routes_iref | at least 20, at most 50 | uA | 31.76 | 23.31 | 29.50 | 35.53 | 43.46 | pass | routes | extracted core and detector pair |
| routes_core_shift | at least -5, at most 5 | % | -0.084 | -9.4e-04 | -6.2e-03 | -0.375 | -0.356 | pass | routes | extracted core and detector pair |
| testmode_iref | at least 20, at most 50 | uA | 31.76 | 23.31 | 29.51 | 35.53 | 43.47 | pass | testmode | extracted core and detector pair |
| testmode_open | at least 1 |  | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | pass | testmode | extracted core and detector pair |
| testmode_leak | at most 0.1 | uA | 2.7e-06 | 5.4e-05 | 2.1e-06 | 2.5e-06 | 1.8e-05 | pass | testmode | extracted core and detector pair |
| testmode_replica | at least -5, at most 5 | % | -0.143 | -0.227 | -0.210 | -0.071 | -0.359 | pass | testmode | extracted core and detector pair |
| pd_current | at most 1 | uA | 7.8e-03 | 0.864 |  | 4.6e-03 |  | pass | powerdown | extracted core and detector pair |
| pd_current_hot | at most 3 | uA |  |  | 5.59 |  | 1.65 | fail | powerdown | extracted core and detector pair |
| pd_rfout | at most 0.05 | V | 6.0e-06 | 1.1e-07 | 2.8e-05 | 2.0e-06 | 1.4e-03 | pass | powerdown | extracted core and detector pair |
| pd_test_pins | at most 0.05 | V | 5.9e-05 | 4.4e-05 | 8.0e-05 | 8.6e-05 | 2.4e-04 | pass | powerdown | extracted core and detector pair |
| wakeup_idd | at least 4.5, at most 10 | mA | 8.95 | 6.51 | 7.71 |  |  | pass | wakeup | extracted core and detector pair |
| wakeup_idd_fast | at least 4.5, at most 15 | mA |  |  |  | 11.42 | 11.86 | pass | wakeup | extracted core and detector pair |
| wakeup_current | at least -2, at most 2 | % | -2.2e-03 | -3.0e-03 | -0.023 | 3.5e-04 | -0.013 | pass | wakeup | extracted core and detector pair |
| wakeup_gain | at least -0.1, at most 0.1 | dB | -2.0e-03 | -1.9e-03 | -2.7e-03 | -3.9e-03 | -2.0e-03 | pass | wakeup | extracted core and detector pair |
| shutdown_current | at most 10 | uA | 7.33 | 7.72 | 13.88 | 6.24 | 8.38 | fail | wakeup | extracted core and detector pair |
| logic_mapped | at most 0 |  | 0 |  |  |  |  | pass | logic | RTL and mapped netlist |
| logic_mapped_unknowns | at most 0 |  | 0 |  |  |  |  | pass | logic | RTL and mapped netlist |
| flow_pin_delay | at least 0 | ns | 4.25 |  |  |  |  | pass | flow | routed layout |
| flow_overlaps | at most 0 |  | 0 |  |  |  |  | pass | flow | routed layout |
| flow_conflicts | at most 0 |  | 0 |  |  |  |  | pass | flow | routed layout |
| flow_routed_failures | at most 0 |  | 0 |  |  |  |  | pass | flow | routed layout |
| flow_equivalence | at most 0 |  | 0 |  |  |  |  | pass | flow | routed layout |
| noise_calibration | at least -0.02, at most 0.02 | dB | -1.1e-06 | -1.1e-06 | -1.2e-06 | -1.1e-06 | -1.2e-06 | pass | noise_pad | extracted core and detector pair |
| core_gain | at least 10 | dB | 17.56 | 18.37 | 18.18 | 16.34 | 16.05 | pass | core | extracted core, RC |
| core_idd | at least 4.5, at most 10 | mA | 8.37 | 6.10 | 7.22 |  |  | pass | core | extracted core, RC |
| core_idd_fast | at least 4.5, at most 15 | mA |  |  |  | 10.60 | 11.07 | pass | core | extracted core, RC |
| core_rfout | at least 0.55, at most 0.75 | V | 0.691 | 0.683 | 0.660 | 0.705 | 0.651 | pass | core | extracted core, RC |
| tap_ratio | at least 14.713, at most 14.913 | dB | 14.81 |  |  |  |  | pass | det_taps | extracted detector pair, RC |
| tap_ratio_corners | at least 14.483, at most 15.212 | dB |  | 14.67 | 14.58 | 15.11 | 14.97 | pass | det_taps | extracted detector pair, RC |

<!-- end of results table -->

Every row of the specification is met, the stretch rows included. Of the project's own rows, pd_current_hot and shutdown_current miss at ss_hot and stand in `signoff/pending`, because the mode decoder's delay cells leak there in power-down. The others (supply and reference currents of every bench, output level and cascode margins over mismatch, settling, test-pin leakage, the noise-figure calibration, the detector's compression and its reading with noise, power-down, wake-up, the logic and the flow) are met and are listed in the run's `spec/table.md`.

## Margins

The pad and ESD structure of RFIN are not designed yet. The `ac` bench finds the largest extra capacitance from RFIN to ground that keeps S11 at -8 dB or better over the band, in 10 fF steps on top of the 130 fF already estimated (`rfin_margin_ff`). Over six mismatch samples it is 300 to 310 fF at ff_hot (300 fF without mismatch), the worst corner, 360 fF at ff_cold, 440 to 470 fF at ss_hot, 530 to 550 fF at tt and 610 to 640 fF at ss_cold. A pad and ESD device of up to 300 fF keeps the match at every corner and sample.

These figures sit near the edge of their targets in the same run:

| Figure | Target | Value | Run |
|---|---|---|---|
| Worst S11 from 0.1 to 2.0 GHz at the source's plane, ff_hot | -10 dB or better on the drawn core | -10.03 dB | `ac` bench, row s11 |
| RFIN capacitance margin at ff_hot, nominal and six samples | at least 300 fF | 300 fF, 300 to 310 fF over the samples | `ac` bench, figure rfin_margin_ff |
| Noise figure at tt | stretch row noise_figure_typical | 2.92 dB, 2.86 to 2.97 dB over six samples | `noise` bench, rows noise_figure and noise_figure_mismatch |

Each of these margins could be restored only at a cost elsewhere: the input's capacitance is set by MP1 and MN1, whose size sets the noise figure, and the noise figure would need more current against the 18 mW row.

The core's own rows run on signoff's RC extraction, and every row of the whole circuit on the core's capacitance-only extraction. The core bench gives, on the same layout (the RC figures from `signoff run signoff/lna_core.toml` in the run above, the C-only ones from `signoff sim` of a copy of `signoff/lna_core.toml` without `parasitics = "rc"`, at commit 47cbf9f (the layout of every later commit)):

| Corner | Gain, C-only (dB) | Gain, RC (dB) | Current, C-only (mA) | Current, RC (mA) | RFOUT, C-only (V) | RFOUT, RC (V) |
|---|---|---|---|---|---|---|
| tt | 17.838 | 17.563 | 8.433 | 8.371 | 0.699 | 0.691 |
| ss_cold | 18.669 | 18.368 | 6.123 | 6.103 | 0.690 | 0.683 |
| ff_hot | 16.332 | 16.047 | 11.186 | 11.070 | 0.662 | 0.651 |

The RC extraction takes 0.28 to 0.30 dB of gain, 0.3 to 1.0% of the supply current and 7 to 11 mV of RFOUT off the C-only figures. The whole circuit's rows, which use the core's C-only extraction, are therefore about 0.3 dB optimistic in gain, which every gain row holds with several dB to spare.

## Real-number model

`model/carrune.sv` models the whole channel for chip-level simulation. It contains the same `carrune_ctrl` RTL as the chip, a memoryless amplifier y = a1 x + a3 x^3 on the available input voltage, white input noise up to half the sample rate, two square-law detectors on the taps with a 100 ns output time constant, and the test mux. Its ports are rfin (available source voltage, V, sampled at 16 GHz), rfout, test_en and test_sel (with the pull-downs of the chip), atest_a_volts and atest_b_volts (detector mode), atest_a_amps (bias mode, into 0.9 V), and atest_a_driven and atest_b_driven (low where a pin is open).

The `model` bench (`model/fit_model.tcl`) runs at every corner. It simulates the chain and the detectors through the sign-off netlists (extracted core and detector pair), fits a1 and a3 to the fundamental of a single-tone sweep from -40 dBm up to at most -20 dBm (the most levels whose residuals stay within 0.02 dB), takes the input noise from .noise at 1 GHz and fits each detector's square law over -30 and -22 dBm. A fit that fails or a parameter outside its physical range stops the bench. It then runs the model in Icarus (`benches/model_tb.sv`) and reads the 1 GHz gain, the noise figure, the tester's formula and a two-tone intercept from its output.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| a1 (V/V) | 7.625 | 8.403 | 8.234 | 6.597 | 6.399 |
| a3 (V/V^3) | -60.3 | -83.7 | -127.5 | -32.0 | -76.4 |
| Input noise (nV/rtHz, available-voltage plane) | 0.438 | 0.405 | 0.526 | 0.379 | 0.504 |
| Detector slopes, input and output (V/V^2) | 2.99, 2.48 | 3.69, 3.10 | 2.80, 2.41 | 3.08, 2.43 | 2.35, 1.90 |
| Largest residual, cubic and detectors (dB) | 0.0004, 0.071 | 0.0007, 0.128 | 0.0031, 0.075 | 0.0002, 0.061 | 0.0020, 0.029 |
| Model 1 GHz gain (dB) | 17.644 | 18.487 | 18.311 | 16.387 | 16.121 |
| Model less transistor .ac gain (dB) | -0.0004 | -0.0005 | +0.0004 | -0.0004 | +0.0001 |
| Model IIP3 (dBm) | 2.27 | 1.27 | -0.65 | 4.40 | 0.48 |
| Model less transistor noise figure (dB) | -0.005 | -0.005 | -0.006 | -0.004 | -0.006 |
| Tester's formula on the model, less model gain (dB) | +0.23 | +0.25 | -0.14 | +0.17 | -0.30 |

The gain agreement is that of the cubic's intercept, fitted on transient readings, with the .ac gain of the same corner. The model's IIP3 in this run is 0.8 to 1.9 dB above the transistors' two-tone figure at the three corners where that was run (`make iip3`, `doc/iip3.md`, which names its own run and explains the difference). The tester's formula gives on the model what it gives on the transistors (compare the detector error plot), because the model's detectors keep the slopes and tap ratios of the transistor pair.

You can fit and run the model at tt with `make model`.

## Mode logic

`carrune_ctrl` decodes the four pins into break-before-make select pairs. Each pair is the AND and the NOR of its enable and a copy of it delayed by a kit delay cell (sky130_fd_sc_hd__dlygate4sd3_1), so a select rises one delay after its enable and its complement one delay after the enable falls, and the two are never both high. The two gates onto ATEST_A are interlocked through twice-delayed requests, so one is fully off before the other turns on. `doc/notes/decoder-select-overlap.md` gives the delays and the timing checks.

The logic is checked by two Icarus testbenches around the model (`make logic`, bench `logic`):

- `benches/logic_tb.sv` drives the four pins low, high, open and X. It walks every pair of successive single-pin changes from each of the 256 pin states (36865 changes), then every ordered pair of the 81 states without X changed at once, and the detector levels under a 1 GHz tone. After each change it checks the ten selects, the model's flags, the replica current and the detector levels against the mode table, and it watches all the time for two selects onto ATEST_A at once and for a select overlapping its complement in the direction that would short a switch. An X pin must give X wherever the pin's levels would give different selects. It runs whole on the RTL and on the mapped sky130_fd_sc_hd netlist with the tt Liberty delays.
- `benches/reset_tb.sv` powers up the RTL, the model and the mapped netlist with every pin open, so only the pull-downs act, and counts unknown outputs.

The same RTL goes through the stock OpenROAD flow on sky130hd (`flow/run_flow.tcl`, `make flow`, bench `flow`). The constraints bound the delay from every pin to every select to 10 ns, and time each pair's break-before-make order and the interlock as minimum delays from the kept delay cells. Each corner is timed alone with a 5% derate. The routed netlist is proven equal to the mapped one that the transistor benches simulate (Yosys, every select), and the logic bench runs on it again with the delays of the routed layout at the slow and fast corners.

The figures of both benches are in the results table (rows logic_bench, logic_reset, logic_mapped, logic_mapped_unknowns, flow_setup, flow_hold, flow_pin_delay, flow_route, flow_equivalence, flow_overlaps, flow_conflicts and flow_routed_failures).

## Layout

Two blocks are drawn, each by one Magic script from the kit's device generators, and each passes Magic's full DRC and the kit's KLayout deck with no error and matches its schematic in LVS.

The core (`layout/lna_core.tcl`, 155 x 129 um) lies between a VSS rail under the NMOS row and a VDD rail over the upper row, each 6 um of metal2 with the port on it. The NMOS row is one common centroid: a dummy pair at each end, MN1 in two halves, MN2 in two halves and the VBN reference MNR in the middle. MNC is folded in three rows over MN2, CX is a row of six 23 um MIM units under the VSS rail with CF as a seventh unit above MP1, and MF sits in its own p-well in a deep n-well 4.5 um from the n-wells of MP1 and MPB. Every source bus reaches its rail on metal3 straps of its own with via2 arrays, and each guard ring is tied at one point, so no device current flows in a ring. XN runs on ten 0.7 um straps from the gate rows to the CX plates, and X's risers stay 2.5 um or more from any Y strap, to keep capacitance off the input (`doc/notes/input-capacitance-layout.md`).

![Layout of lna_core](plots/layout.png)

The detector pair (`layout/det_pair.tcl`, 87 x 95 um) is drawn as mirror-image halves about a shared bias spine, with the input and output tap arrays of 4 x 4 unit capacitors each in a ring of dummies, and the follower fingers of both detectors interleaved.

![Layout of det_pair](plots/det_pair_layout.png)

### Current density

Two sources give current-density limits for the kit's aluminium layers. The PDK's technology LEF (sky130_fd_sc_hd, nominal corner, `DCCURRENTDENSITY AVERAGE`, Tj = 90 C) gives 2.8 mA/um on metal1 and metal2, 6.8 mA/um on metal3 and metal4, and per cut 0.36 mA (mcon), 0.29 mA (via1), 0.48 mA (via2 and via3) and 2.49 mA (via4). The PDK maintainers' SKY130 sheet of layer resistances and capacitances, table "electromigration rules (estimated)", gives 0.65 mA/um for metal1 and metal2, 1.5 for metal3 and metal4 and 2.3 for metal5, derived from other processes because the foundry released none, and no figures for vias.

The core's worst supply current is 11.07 mA, the largest `core.idd_ma` of its own bench (ff_hot, row core_idd_fast, RC extraction) in the CI run named at the top of this page. It is shared among the straps in proportion to the device currents of the schematic operating point at ff_hot (MP1 4.38 mA, MF 4.42 mA, MPB 2.24 mA, MPR 0.07 mA), evenly among the straps of one device. Where a metal3 or metal4 bar runs over a metal2 rail, the current divides by sheet resistance (0.125 ohm/sq on metal2, 0.047 ohm/sq on metal3 and metal4, from the same LEF). The detector pair's bench prints no supply current, so its figure (0.070 mA into VDD and 0.080 mA out of VSS, ff_cold) comes from the decks of `signoff run signoff/det_pair.toml` rerun with the supply current printed.

| Cell | Element | Net | Layer | Worst current (mA) | Width (um) or cuts | Density | Of LEF limit | Of estimate |
|---|---|---|---|---|---|---|---|---|
| lna_core | Rail beside the end of the Y link | VDD | metal2 | 7.45 | 6.0 | 1.24 mA/um | 0.44 | 1.91 |
| lna_core | Bar above the Y link, same stretch | VDD | metal3 | 3.63 | 1.1 | 3.30 mA/um | 0.49 | 2.20 |
| lna_core | Rail between the MF and MP1 straps | VDD | metal2 | 4.50 | 6.0 | 0.75 mA/um | 0.27 | 1.15 |
| lna_core | Bars above and below the Y link, same stretch, each | VDD | metal3 | 2.19 | 1.1 | 1.99 mA/um | 0.29 | 1.33 |
| lna_core | Rail past the Y link, at the port | VDD | metal2 | 1.80 | 6.0 | 0.30 mA/um | 0.11 | 0.46 |
| lna_core | Stack past the Y link, each of metal3 and metal4 | VDD | metal3, metal4 | 4.63 | 5.8 | 0.80 mA/um | 0.12 | 0.53 |
| lna_core | Rail under the last XN strap, metal2 alone | VSS | metal2 | 10.15 | 6.0 | 1.69 mA/um | 0.60 | 2.60 |
| lna_core | Rail from the last XN strap to the port | VSS | metal2 | 3.75 | 6.0 | 0.63 mA/um | 0.22 | 0.96 |
| lna_core | Bar from the last XN strap to the port | VSS | metal3 | 7.32 | 4.4 | 1.66 mA/um | 0.24 | 1.11 |
| lna_core | MF drain straps (3) | VDD | metal3 | 1.47 | 1.1 | 1.34 mA/um | 0.20 | 0.89 |
| lna_core | MP1 source straps (4) | VDD | metal3 | 1.09 | 0.8 | 1.36 mA/um | 0.20 | 0.91 |
| lna_core | MPB source straps (5) | VDD | metal3 | 0.45 | 0.8 | 0.56 mA/um | 0.08 | 0.37 |
| lna_core | MPR source strap | VDD | metal3 | 0.07 | 0.6 | 0.11 mA/um | 0.02 | 0.07 |
| lna_core | NMOS row source straps (24) | VSS | metal3 | 0.46 | 1.0 | 0.46 mA/um | 0.07 | 0.31 |
| lna_core | MF strap onto MF's drain bus, each | VDD | via2 | 1.47 | 4 cuts | 0.37 mA/cut | 0.77 | none given |
| lna_core | MP1 strap onto its source bus, each | VDD | via2 | 1.09 | 6 cuts | 0.18 mA/cut | 0.38 | none given |
| lna_core | MPB strap onto its source bus, each | VDD | via2 | 0.45 | 10 cuts | 0.045 mA/cut | 0.09 | none given |
| lna_core | Row source strap onto the source bus, each | VSS | via2 | 0.46 | 2 cuts | 0.23 mA/cut | 0.48 | none given |
| lna_core | MF strap onto the rail and bars, each | VDD | via2 | 1.47 | 32 cuts | 0.046 mA/cut | 0.10 | none given |
| lna_core | Row source strap onto the rail | VSS | via2 | 0.46 | 28 cuts | 0.016 mA/cut | 0.03 | none given |
| lna_core | Metal4 onto metal3, stack past the Y link | VDD | via3 | 4.63 | 350 cuts | 0.013 mA/cut | 0.03 | none given |
| det_pair | Rail on the right edge | VDD | metal3 | 0.019 | 1.0 | 0.019 mA/um | 0.003 | 0.014 |
| det_pair | Track to each drain switch MP | VDD | metal2 | 0.019 | 0.32 | 0.061 mA/um | 0.022 | 0.094 |
| det_pair | Stack from the track to the rail, each side | VDD | via2 | 0.019 | 1 cut | 0.019 mA/cut | 0.04 | none given |
| det_pair | MP source onto the track, each side | VDD | via1 | 0.019 | 1 cut | 0.019 mA/cut | 0.067 | none given |
| det_pair | Spine bus from the sinks to the port | VSS | metal2 | 0.022 | 1.8 | 0.012 mA/um | 0.004 | 0.019 |
| det_pair | Sink sources onto the spine bus | VSS | via1 | 0.022 | 7 stripes of 5 cuts | 0.00063 mA/cut | 0.002 | none given |

Every rail, strap and via array is inside the technology LEF's limits. The largest fractions are 0.77 (the via2 cuts under MF's drain straps) and 0.60 (the VSS rail under the last XN strap). The maintainers' estimate is exceeded on the core's VSS metal2 under the XN straps (2.60 times), on the thin VDD metal3 bars beside the Y link (up to 2.20 times) and on the VDD metal2 between the MF and MP1 straps (1.15 times). Before the metal3 bars were added, the 6 um metal2 rails carried the whole 11.07 mA at the ports, 0.66 of the LEF's figure and 2.84 times the estimate.

The rails could not be doubled over their whole length, for these reasons:

- On VDD, the Y link runs on metal4 across the middle of the rail, and four Y straps, the IPB, VBP and YF straps and CF's Y strap cross it on metal3. Metal3 is therefore limited to 1.1 um bars above and below the link, 1.3 um clear of every Y shape, and metal4 to the stretch past the link's end.
- On VSS, ten XN straps cross the rail on metal3, so metal2 carries the whole current under each one. Metal4 over the VSS rail was tried and dropped, because it added 0.7 fF to X and 0.9 fF to XN in extraction and moved S11 at ff_hot from -10.011 to -10.004 dB.
- MF's drain bus has room for two rows of via2, so its current is spread over three 1.1 um straps placed midway between the RFOUT straps.
- The detector pair was left as drawn. Its currents follow IDET, now 0.083 of the reference current, and its densities are at most 0.094 of the estimate.

The per-strap currents assume an even split among the straps of one device, and the densities of the stretches with bars assume that the layers are tied together along their length, as the via2 arrays under the bars do. The via1 rows inside the core's transistors are not covered by the table.

The table's densities follow from the drawn widths and cut counts and from the operating point, and no tool checks them. The bars and straps did not grow the cell's bounding box. Against the drawing before the bars (`signoff run signoff/lna_core.toml` and `signoff sim signoff/carrune.toml ac --corner ff_hot`), the bars and the MF straps moved S11 at ff_hot from -10.011 to -10.020 dB and the core's current at ff_hot from 11.063 to 11.070 mA, and left the RFIN margin at ff_hot at 300 fF (290 to 310 fF over six samples).

## Limits of these figures

The core and the detector pair are drawn. The bias cell, test mux and mode logic are simulated from their schematics with estimated wire and pad loads (30 fF on RFIN, 100 fF for each pad) and supply-route resistances (0.4 ohm for each of the core's routes, 2.4 ohm for the others), and their layout is not part of this design. The whole circuit's rows use the core's capacitance-only extraction and signoff's RC extraction of the detector pair, whose RO contacts move its tap ratio by 0.24 dB. The RC extraction of both blocks together gave no figure within about 30 minutes a run with ngspice's default solver and has not been tried with KLU, so the core's RC extraction is judged on the core alone (see Margins). The noise figure is from .noise, as ngspice's devices are silent in transient.
