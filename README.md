# Carrune

Carrune is an inductorless wideband receive LNA for a software-defined radio on SKY130. It takes one 50-ohm input from 0.1 to 2.0 GHz and drives the on-chip mixer (2 kohm in parallel with 0.5 pF) with 16 to 19 dB of gain. The matching stage is a current-reuse inverter with shunt feedback, and a noise-cancelling feed-forward path (an auxiliary common-source stage and a source follower) removes part of the inverter's channel noise at the output. A production test mode lets a tester read the gain with a CW tone and two DC voltmeters.

```
                      +--------------- lna_core ----------------+
  RFIN --+------------+-X-[ lna_inv ]--Y--CF--[ MF follower ]--+-+----+-- RFOUT
         |            |      |XN (CX)                           |      |
         |            |      +----------[ MN2 + MNC cascode ]---+      |
         |            +-----------------------------------------+      |
         |                                                             |
         +--[ det_pair input tap ]          [ det_pair output tap ]----+
                     | DETIN                   | DETOUT
                     +-------[ test_mux ]------+----- ATEST_A, ATEST_B
  TEST_EN, TEST_SEL --[ pull-downs ]--[ carrune_ctrl ]--> detector enable, mux selects
  [ bias_beta ] --> INB IPB (currents into the core's own references), VBC VBF (core),
                    IDET (detectors), IREP (bias replica to ATEST_A)
```

## Results

Every figure below comes from `bash .ci/run` on a clean clone of commit cc2fc4e with an empty HOME, on 8 cores, with the bench named. In that run `signoff run signoff/carrune.toml` simulates the core (`lna_core`) from the netlist extracted from its layout (capacitance only, parallel fingers merged), the detector pair (`det_pair`) from signoff's RC extraction of its layout, and the bias, test mux and mode logic from their schematic netlists with wire, pad and supply-route estimates. `signoff/lna_core.toml` judges the core on signoff's own RC extraction, and `signoff/det_pair.toml` the detector pair's tap ratio on its RC extraction. The model's figures come from the real-number model, fitted at each corner on the same circuit. Corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -20 C, high R and C), ss_hot (1.71 V, 85 C, high R and C), ff_cold (1.89 V, -20 C, low R and C) and ff_hot (1.71 V, 85 C, low R and C). Where a row runs more than one sample or level, the cell gives the least and greatest value. The mismatch samples are drawn in the order of the netlist's devices, so they are not the same draws as in runs before the detector pair took its RC extraction. The limits and verdicts of every row stand in the results table of `doc/datasheet.md`, which `make datasheet` writes from the run's own report.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| 1 GHz tone gain, whole circuit (dB) | 17.64 | 18.48 | 18.30 | 16.38 | 16.11 | tone |
| Least gain, 0.1 to 2.0 GHz (dB) | 15.98 | 16.65 | 16.06 | 15.05 | 14.51 | ac |
| Worst S11, 0.1 to 2.0 GHz, at the source (dB) | -12.04 | -13.10 | -11.31 | -10.31 | -10.03 | ac |
| Noise figure at 1 GHz, 290 K source (dB) | 2.92 | 2.60 | 3.77 | 2.35 | 3.56 | noise |
| Noise figure, six mismatch samples (dB) | 2.86 to 2.97 | 2.53 to 2.66 | 3.69 to 3.84 | 2.32 to 2.38 | 3.51 to 3.60 | noise |
| Input 1 dB compression at 1 GHz (dBm) | -10.92 | -11.78 | -12.67 | -9.11 | -10.75 | p1db |
| Detector gain less .ac gain, -30 to -22 dBm, six samples (dB) | 0.15 to 0.30 | 0.14 to 0.38 | -0.27 to -0.06 | 0.11 to 0.21 | -0.38 to -0.27 | detector |
| The same in magnitude, plus three standard deviations of the pins' own noise over two 20 ms readings (dB) | 0.20 to 0.65 | 0.18 to 0.65 | 0.24 to 0.52 | 0.16 to 0.52 | 0.41 to 0.76 | detector |
| The same at 1.89 V and -20 C (dB) | 0.46 to 0.87 | 0.40 to 0.87 | | | | detector |
| Compression at the detector levels, six samples (dB) | -0.029 to -0.001 | -0.036 to -0.001 | -0.062 to -0.012 | -0.013 to 0.022 | -0.033 to -0.019 | detector |
| RFOUT DC level, six samples (V) | 0.676 to 0.711 | 0.669 to 0.701 | 0.650 to 0.679 | 0.690 to 0.726 | 0.644 to 0.672 | ac |
| Least margin over VDSAT, MN2 and MNC, six samples (V) | 0.163, 0.296 | 0.134, 0.370 | 0.157, 0.235 | 0.167, 0.333 | 0.184, 0.166 | ac |
| Supply power, larger of normal and detector mode (mW) | 16.13 | | | | | power |
| Least Rollett K, 10 MHz to 20 GHz | 2.89 | 2.98 | 3.02 | 2.84 | 2.97 | stability |
| Bias settling after a 1 us supply ramp (us) | 2.02 | 1.61 | 2.45 | 1.67 | 2.51 | startup |
| Reference current (uA) | 31.8 | 23.3 | 29.5 | 35.5 | 43.5 | every bench |
| Core current shift with ten times its ground route (%) | -0.08 | -0.001 | -0.006 | -0.38 | -0.36 | routes |
| IIP3, model (dBm) | 2.27 | 1.27 | -0.65 | 4.40 | 0.48 | model |
| Model 1 GHz gain less transistor .ac gain (dB) | -0.0004 | -0.0005 | +0.0004 | -0.0004 | +0.0001 | model |
| Logic bench failures, unknown outputs after reset | 0, 0 | | | | | logic |
| Setup and hold slack, slow and fast Liberty with 5% derate (ns); route violations | 4.25, 0.085; 0 | | | | | flow |
| Core gain, RC extraction (dB) | 17.56 | 18.37 | 18.18 | 16.34 | 16.05 | core (`lna_core`) |
| Core supply current, RC extraction (mA) | 8.37 | 6.10 | 7.22 | 10.60 | 11.07 | core (`lna_core`) |
| Tap ratio of the drawn detector pair, RC extraction (dB) | 14.81 | 14.67 | 14.58 | 15.11 | 14.97 | det_taps (`det_pair`) |

## Power-down, modes and production test

The figures in this section come from the same run (bench named, same corners and extraction as above).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Supply current in power-down, from VDD (uA) | 0.008 | 0.86 | 5.59 | 0.005 | 1.65 | powerdown |
| RFOUT in power-down (mV) | 0.006 | 0.0001 | 0.028 | 0.002 | 1.4 | powerdown |
| Gain 5 us after PD falls, less its value at 13 us (dB) | -0.0020 | -0.0019 | -0.0027 | -0.0039 | -0.0020 | wakeup |
| Supply current 5 us after PD falls, less its value at 13 us (%) | -0.002 | -0.003 | -0.023 | +0.0004 | -0.013 | wakeup |
| Supply current 1 us after PD rises (uA) | 7.3 | 7.7 | 13.9 | 6.3 | 8.4 | wakeup |

The power-down current at ss_hot and the current 1 us after PD rises at ss_hot miss their rows (3 uA and 10 uA) and stand in `signoff/pending`. Most of both is the mode decoder's nine delay cells, which each draw about 0.62 uA at ss_hot in power-down. The logic bench counts no failure, unknown, conflict or overlap on the RTL and on the mapped cells, and the flow meets its pin-to-select bound (slack 4.25 ns), its break-before-make and interlock bounds (slack 0.085 ns), routes with no violation, proves the routed netlist equal to the mapped one, and counts no hazard in the routed netlist at the slow and fast corners. At the twelve crossing corners the detector pair before its output tap and current were changed gave -0.57 to +0.66 dB over 20 samples at each level, without noise (`doc/crossings.md`, commit 50e91b2). The crossings have not been rerun with the present pair. The gain step is not built, and its parts stand in `signoff/pending`.

Five planted faults are caught: a start-up slip in the bias schematic (`startup_pullup_gate`, the start-up pull-up's gate on VDD, by tone_iref, the reference current read from the tone bench's supply ramp), the power-down pull-up of the mirror gate labelled VN instead of VP (`pd_pullup_label`, by pd_current), a bias mirror width entered per finger (`mpb_leg_width`, by iip3 through the model), a decode slip in carrune_ctrl (`ctrl_decode_slip`, by logic_bench) and MF's p-well left untied in the core's layout (`mf_pwell_untied`, by LVS in `signoff/lna_core.toml`).

`make crossings` runs the benches at the twelve corners that the five locked ones leave out, the detector bench with 20 mismatch samples at each of three levels (`doc/crossings.md`), and `make iip3` the transistors' two-tone test of the extracted core (`doc/iip3.md`). Neither runs in CI.

Rows that are not met would stand in `signoff/pending`, which `make test` prints at the end. The design notes in `doc/notes/` record each circuit that missed and how it was fixed, and `doc/design_review.rst` holds the review table. `doc/datasheet.md` has the ports, the tester's procedure, every row at every corner, the operating point, the noise budget, the margins, the model's parameters, the logic's results, the layout with its current densities, and the plots.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V, one domain for analog and logic |
| RFIN | input | from the 50-ohm source through an off-chip 100 pF block, DC about 0.84 V |
| RFOUT | output | to the mixer, DC-coupled, 0.64 to 0.72 V over the corners and mismatch |
| TEST_EN, TEST_SEL | input | test-mode pins with on-chip pull-downs (about 95 kohm), so open pins give normal mode |
| PD | input | power-down, with the same pull-down |
| GAIN_LO | input | gain step, with the same pull-down (decoded, no gain-step circuit yet) |
| ATEST_A, ATEST_B | analog output | test outputs, open in normal mode |

| PD | TEST_EN | TEST_SEL | GAIN_LO | Mode | ATEST_A | ATEST_B |
|---|---|---|---|---|---|---|
| 0 | 0 | x | x | normal | open | open |
| 0 | 1 | 0 | x | detector | input detector | output detector |
| 0 | 1 | 1 | x | bias | reference current replica (force 0.9 V) | open |
| 1 | x | x | x | power-down | open | open |

An open pin reads 0. In power-down every bias node is switched to a rail, so every current that the IP draws from VDD stops, the start-up included. Holding PD high draws a further VDD / 95 kohm through its pull-down. RFOUT then sits at VSS through the mixer's load and both test pins are open. PD overrides the test pins. GAIN_LO asserts the gain-step selects STEP_LO and STEP_LO_B in every mode but power-down, but no circuit uses them yet, so the gain does not change (see `signoff/pending`).

In detector mode you read both pins once with no tone and once with a 1 GHz tone of -30 to -22 dBm, and the gain is

    G = 20 log10(kin/kout) + 10 log10((Vout,tone - Vout,0) / (Vin,tone - Vin,0)) + Cmatch

with 20 log10(kin/kout) = 14.813 dB (taps of 15/16 and 3/16 unit capacitors, the output tap shunted by an n+ diffusion resistor of about 3.3 kohm; the drawn pair's ratio at tt on signoff's RC extraction) and Cmatch = +0.30 dB. Each pin is read over 20 ms, the tone reading 10 us after the tone is applied (see the datasheet's production test).

## Tools

The project needs these tools on the PATH: `signoff` (the sign-off command of this workplace), ngspice, xschem, Magic, netgen, KLayout, Yosys with read_slang, Icarus Verilog (iverilog and vvp), OpenROAD, tclsh with tcllib, make, python3 (3.11 or later, for `make crossings` and `make datasheet`), the SKY130 kit under `PDK_ROOT` (default `/opt/pdk`) and OpenROAD-flow-scripts under `FLOW_HOME` (default `/opt/orfs/flow`). `signoff` judges what the project builds, and its last line is the verdict. Only SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the best verdict is SIGNOFF OPEN.

On a fresh machine these two commands do all the set-up and run everything:

    make sim     # netlists the cells, maps the logic, draws and extracts the core, and runs the whole circuit at tt
    make test    # the unit tests, then signoff run on every configuration in signoff/, then signoff/pending

`bash .ci/run` installs Tcl and tcllib where they are missing, checks the other tools, the kit and the flow, and calls `make test`. On a clean clone of commit cc2fc4e with an empty HOME, `signoff run signoff/carrune.toml` alone took 4052 s for its rows and 754 s for its four planted faults, and the whole run 81 min 9 s of wall time on 8 cores with no other job on the machine. That is far over the 20 minutes that the project aims at, and the item stands in `signoff/pending`. The detector bench's 126 runs take most of the rows' time. With the detector pair from signoff's RC extraction, which the chip-level benches now use, a detector run takes about twice as long as with the capacitance-only pair, and the compression bench at tt 327 s against 119 s (single runs of `signoff sim` while other runs shared the machine). The model bench starts three simulators at each corner, and the flow two logic simulations, so those benches take more cores than signoff's eight job slots count.

These targets are not part of CI:

    make model       # fits the real-number model at tt and runs it in Icarus
    make logic       # the logic bench and the reset test of carrune_ctrl, on the RTL and the mapped cells
    make flow        # the stock OpenROAD flow on carrune_ctrl, its timing, equivalence proof and routed logic bench
    make datasheet   # writes the results table of doc/datasheet.md from the last signoff runs' report.json and values.csv
    make layout      # draws the core and the detector pair in Magic and extracts them with parallel fingers merged
    make crossings   # the benches at the crossing corners, written to doc/crossings.md from signoff's row lines
    make iip3        # two-tone IIP3 of the extracted core at tt, ss_hot and ff_hot, written to doc/iip3.md
    make plots       # the plots of doc/plots/ from the last signoff run (needs matplotlib and KLayout's Python module)

`make plots PLOT_RUN=FOLDER` and `make datasheet PLOT_RUN=FOLDER` read a run folder other than `build/signoff/carrune`. `make crossings` took 1 hour 55 minutes on 8 cores at commit 6b89551, with the twelve corners' detector runs side by side, most of it those runs (60 at each crossing).

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells with their symbols, drawn in xschem: `lna_inv`, `lna_comb`, `lna_ref`, `bias_beta`, `det_pair`, `test_mux` |
| `spice/` | `lna_core` (the drawn cells only, as LVS compares them) and the top level `carrune`, with the top level's wire and pad estimates |
| `layout/` | `lna_core.tcl` and `det_pair.tcl`, the Magic scripts that draw the core and the detector pair, and the core's merged extraction `lna_core_extract.tcl` |
| `rtl/`, `scripts/` | mode logic `carrune_ctrl`, its Yosys mapping to sky130_fd_sc_hd, the SPICE generator, the logic bench's runner, the crossing page and results table writers (which format signoff's own verdicts) and the plot scripts |
| `model/` | the real-number SystemVerilog model `carrune` and its per-corner fit `fit_model.tcl` |
| `flow/` | the OpenROAD flow of carrune_ctrl: design settings, SDC, the run script, the per-corner timing, the delay cells kept through the flow and the equivalence proof against the mapped netlist |
| `benches/` | ngspice decks: `tone`, `ac`, `noise`, `p1db`, `detector`, `stability`, `startup`, `power`, `testmode`, `powerdown` (the current in power-down), `wakeup` (wake-up and shut-down), `noise_pad`, `routes` (the core's current with ten times its ground route), the core's `core`, the detector pair's `det_taps`, `devices` (core devices by name, run with `--schematic`), `twotone` and the model fit's `model_chain`, `model_sweep` and `model_detectors`; Icarus testbenches `model_tb`, `logic_tb` and `reset_tb`; `crossings.toml`, the crossing corners with their own detector row |
| `tcl/` | the sweep reader, the P1dB measurement of the `p1db` bench, the IIP3 measurement of the `twotone` bench (`make iip3`) and of the model, and the model's fits |
| `tests/` | tcltest of the measurement procs and the model testbench, their cases, and the planted faults (`startup_pullup_gate`, `pd_pullup_label` and `mpb_leg_width` in the bias schematic, `ctrl_decode_slip` in the mode logic, `mf_pwell_untied` in the layout script) |
| `signoff/` | the configurations of the whole circuit (kind models) and of the drawn core and detector pair (kind analog), their locked limits and the pending list |

`scripts/plot_datasheet.py` and `scripts/plot_layout.py` draw the plots of `doc/plots/` (`make plots`). They need matplotlib and KLayout's Python module and are not part of CI.
