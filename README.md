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
  [ bias_beta ] --> VBN VBC VBP VBF (core), IDET (detectors), IREP (bias replica to ATEST_A)
```

## Results

Every figure below comes from `signoff run signoff/carrune.toml` in the CI run of a clean clone of commit 83b2c16, with the bench and corner named. The core (`lna_core`) is simulated from the netlist extracted from its layout, and the bias, detectors, test mux and mode logic from their schematic netlists with wire and pad estimates. The model's figures come from the real-number model, fitted at each corner on that same circuit. Corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -20 C, high R and C), ss_hot (1.71 V, 85 C, high R and C), ff_cold (1.89 V, -20 C, low R and C) and ff_hot (1.71 V, 85 C, low R and C).

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|---|
| 1 GHz tone gain, whole circuit (dB) | at least 10 | 17.72 | 18.55 | 18.39 | 16.47 | 16.20 | tone |
| Least gain, 0.1 to 2.0 GHz (dB) | at least 10 | 16.02 | 16.69 | 16.13 | 15.09 | 14.57 | ac |
| Worst S11, 0.1 to 2.0 GHz, at the source (dB) | at most -8 | -11.12 | -12.51 | -11.40 | -9.48 | -9.40 | ac |
| Rin at 1 GHz (ohm) | | 46.0 | 47.2 | 52.2 | 43.7 | 48.8 | ac |
| Noise figure at 1 GHz, 290 K source (dB) | at most 4.0 (3.0 stretch, tt) | 2.86 | 2.54 | 3.70 | 2.30 | 3.49 | noise |
| Input 1 dB compression at 1 GHz (dBm) | at least -20 | -10.9 | -11.7 | -12.7 | -9.1 | -10.9 | p1db |
| Detector gain less .ac gain, -30 to -22 dBm, 6 samples (dB) | within ±1.0 | 0.19 to 0.28 | 0.22 to 0.35 | -0.30 to -0.15 | 0.28 to 0.35 | -0.36 to -0.22 | detector |
| Compression at the detector levels, 6 samples (dB) | within ±0.15 (own row) | -0.01 | +0.01 | -0.02 | -0.01 | -0.06 | detector |
| RFOUT DC level, 6 samples (V) | 0.55 to 0.75 (own row) | 0.69 to 0.71 | 0.68 to 0.70 | 0.65 to 0.67 | 0.70 to 0.72 | 0.64 to 0.67 | ac |
| Least margin over VDSAT, MN2 and MNC, 6 samples (V) | at least 0.1 (own rows) | 0.17, 0.29 | 0.14, 0.37 | 0.16, 0.23 | 0.17, 0.33 | 0.19, 0.15 | ac |
| Supply power, larger of normal and detector mode (mW) | at most 18 (tt) | 16.49 | | | | | power |
| Least Rollett K, 10 MHz to 20 GHz | at least 1 | 2.67 | 2.68 | 2.65 | 2.78 | 2.79 | stability |
| Bias settling after a 1 us ramp (us) | at most 10 (own row) | 3.65 | 3.43 | 4.37 | 2.51 | 2.56 | startup |
| Reference current (uA) | 20 to 50 (own row) | 31.8 | 23.3 | 29.5 | 35.5 | 43.5 | every bench |
| IIP3, model (dBm) | at least -10 (-5 stretch) | 2.30 | 1.42 | -0.56 | 4.39 | 0.32 | model |
| Model 1 GHz gain less transistor .ac gain (dB) | within ±0.5 | -0.0003 | -0.0003 | +0.0003 | -0.0003 | +0.0002 | model |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | | logic |
| Setup and hold slack, slow and fast Liberty with 5% derate (ns); route violations | at least 0; 0 | 398.9, 0.23; 0 | | | | | flow |

Both configurations end in SIGNOFF PASS, and `signoff/pending` lists nothing. Both stretch rows are met: the noise figure at tt is 2.86 dB on the extracted core, and the model's IIP3 is at least -0.56 dBm at every corner. The noise figure's worst corner is ss_hot, 0.30 dB inside the limit. The supply current at tt reaches 9.93 mA in the worst of six mismatch samples in detector mode, against the project's own 10 mA ceiling. The fast corners draw 11.0 to 12.9 mA and are held by rows of their own (see `doc/design_review.rst`, F3). The transistors' own two-tone IIP3 (`make iip3`) is 0.5 to 1.8 dB below the model's (`doc/iip3.md`).

Four planted faults are caught: a start-up slip in the bias schematic (`startup_pullup_gate`, by chain_typical), a bias mirror width entered per finger (`mpb_leg_width`, by iip3 through the model, -12.5 dBm at ss_cold), a decode slip in carrune_ctrl (`ctrl_decode_slip`, by logic_bench, 93 failed checks) and MF's p-well left untied in the layout (`mf_pwell_untied`, by LVS in the core's configuration).

The core's own configuration, `signoff/lna_core.toml`, checks the layout with Magic's and KLayout's DRC, LVS against `spice/lna_core.spice` and the extracted core's 1 GHz gain (16.3 dB at ff_hot to 18.6 dB at ss_cold), and plants a layout fault (MF's p-well left untied), which LVS catches. `make crossings` runs each row's shortest bench at the corners that the five locked ones leave out (`doc/crossings.md`), and `make iip3` the transistor two-tone test of the extracted core (`doc/iip3.md`). Neither runs in CI.

Rows that are not met would stand in `signoff/pending`, which `make test` prints at the end, and it is empty. The design notes in `doc/notes/` record each circuit that missed and how it was fixed, and `doc/design_review.rst` holds the review table. `doc/datasheet.md` has the ports, the tester's procedure, every row at every corner, the operating point, the noise budget, the model's parameters, the logic's results and the plots.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V, one domain for analog and logic |
| RFIN | input | from the 50-ohm source through an off-chip 100 pF block, DC about 0.84 V |
| RFOUT | output | to the mixer, DC-coupled, 0.64 to 0.72 V over the corners and mismatch |
| TEST_EN, TEST_SEL | input | mode pins with on-chip pull-downs (about 95 kohm), so open pins give normal mode |
| ATEST_A, ATEST_B | analog output | test outputs, open in normal mode |

| TEST_EN | TEST_SEL | Mode | ATEST_A | ATEST_B |
|---|---|---|---|---|
| 0 | x | normal | open | open |
| 1 | 0 | detector | input detector | output detector |
| 1 | 1 | bias | reference current replica (force 0.9 V) | open |

In detector mode you read both pins once with no tone and once with a 1 GHz tone of -30 to -22 dBm, and the gain is

    G = 20 log10(kin/kout) + 10 log10((Vout,tone - Vout,0) / (Vin,tone - Vin,0)) + Cmatch

with 20 log10(kin/kout) = 17.50 dB (taps of 15/16 and 2/16 unit capacitors) and Cmatch = +0.08 dB.

## Tools

The project needs these tools on the PATH: `signoff` (the sign-off command of this workplace), ngspice, xschem, Magic, netgen, KLayout, Yosys with read_slang, Icarus Verilog (iverilog and vvp), OpenROAD, tclsh with tcllib, make, the SKY130 kit under `PDK_ROOT` (default `/opt/pdk`) and OpenROAD-flow-scripts under `FLOW_HOME` (default `/opt/orfs/flow`). `signoff` judges what the project builds, and its last line is the verdict. Only SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the best verdict is SIGNOFF OPEN.

On a fresh machine these two commands do all the set-up and run everything:

    make sim     # netlists the cells, maps the logic, draws and extracts the core, and runs the whole circuit at tt
    make test    # the unit tests, then signoff run on every configuration in signoff/, then signoff/pending

`bash .ci/run` installs Tcl and tcllib where they are missing, checks the other tools, the kit and the flow, and calls `make test`. On a clean clone with an empty HOME it took 6 minutes 7 seconds of wall time on 8 cores, most of it the rows of `signoff/carrune.toml` (223 s, the model bench and the OpenROAD flow included) and its three planted faults (125 s).

These targets are not part of CI:

    make model       # fits the real-number model at tt and runs it in Icarus
    make logic       # the logic bench and the reset test of carrune_ctrl
    make flow        # the stock OpenROAD flow on carrune_ctrl, with slack and route violations
    make datasheet   # writes the results table of doc/datasheet.md from the last signoff runs
    make layout      # draws the core in Magic (build/layout/lna_core.gds) and extracts it with parallel fingers merged
    make crossings   # each row's shortest bench at the crossing corners, written to doc/crossings.md
    make iip3        # two-tone IIP3 of the extracted core at tt, ss_hot and ff_hot, written to doc/iip3.md
    make plots       # the plots of doc/plots/ from the last signoff run (needs matplotlib and KLayout's Python module)

`make plots PLOT_RUN=FOLDER` and `make datasheet PLOT_RUN=FOLDER` read a run folder other than `build/signoff/carrune`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells with their symbols, drawn in xschem: `lna_inv`, `lna_comb`, `bias_beta`, `det_pair`, `test_mux` |
| `spice/` | `lna_core` (the drawn cells only, as LVS compares them) and the top level `carrune`, with the top level's wire and pad estimates |
| `layout/` | `lna_core.tcl`, the Magic script that draws the core, and `lna_core_extract.tcl`, its merged extraction |
| `rtl/`, `scripts/` | mode logic `carrune_ctrl`, its Yosys mapping to sky130_fd_sc_hd, the SPICE generator, the logic bench's runner and the datasheet's table and plot scripts |
| `model/` | the real-number SystemVerilog model `carrune` and its per-corner fit `fit_model.tcl` |
| `flow/` | the OpenROAD flow of carrune_ctrl: design settings, SDC, the run script and the per-corner timing |
| `benches/` | ngspice decks: `tone`, `ac`, `noise`, `p1db`, `detector`, `stability`, `startup`, `power`, `testmode`, `noise_pad`, the core's `core`, `devices` (core devices by name, run with `--schematic`), `twotone` and the model fit's `model_chain` and `model_detectors`; Icarus testbenches `model_tb`, `logic_tb` and `reset_tb` |
| `tcl/` | the sweep reader, the P1dB measurement of the `p1db` bench, the IIP3 measurement of the `twotone` bench (`make iip3`) and of the model, and the model's fits |
| `tests/` | tcltest of the measurement procs and the model testbench, their cases, and the planted faults (`startup_pullup_gate` and `mpb_leg_width` in the bias schematic, `ctrl_decode_slip` in the mode logic, `mf_pwell_untied` in the layout script) |
| `signoff/` | the configurations of the whole circuit (kind models) and of the drawn core (kind analog), their locked limits and the pending list |

`scripts/plot_datasheet.py` and `scripts/plot_layout.py` draw the plots of `doc/plots/` (`make plots`). They need matplotlib and KLayout's Python module and are not part of CI.
