# Carrune

Carrune is an inductorless wideband receive LNA for a software-defined radio on SKY130. It takes one 50-ohm input from 0.1 to 2.0 GHz and drives the on-chip mixer (2 kohm in parallel with 0.5 pF) with about 18 dB of gain. The matching stage is a current-reuse inverter with shunt feedback, and a noise-cancelling feed-forward path (an auxiliary common-source stage and a source follower) removes part of the inverter's channel noise at the output. A production test mode lets a tester read the gain with a CW tone and two DC voltmeters.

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

Every figure below comes from `signoff run signoff/carrune.toml` on schematic netlists (no block is drawn yet), with the bench and corner named. Corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -20 C, high R and C), ss_hot (1.71 V, 85 C, high R and C) and ff_cold (1.89 V, -20 C, low R and C).

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| 1 GHz tone gain, whole circuit (dB) | at least 10 | 18.04 | 18.81 | 18.76 | 16.61 | tone |
| Least gain, 0.1 to 2.0 GHz (dB) | at least 10 | 16.43 | 17.13 | 16.84 | 15.12 | ac |
| Worst S11, 0.1 to 2.0 GHz (dB) | at most -8 | -11.20 | -12.53 | -11.64 | -9.94 | ac |
| Rin at 1 GHz (ohm) | | 45.7 | 47.0 | 49.8 | 44.4 | ac |
| Noise figure at 1 GHz, 290 K source (dB) | at most 4.0 (3.0 stretch, tt) | 3.09 | 2.71 | 3.67 | 2.84 | noise |
| Input 1 dB compression at 1 GHz (dBm) | at least -20 | -12.0 | -12.2 | -15.1 | -9.2 | p1db |
| Detector gain less .ac gain, -30 to -22 dBm, 6 samples (dB) | within ±1.0 | 0.03 to 0.19 | -0.05 to 0.18 | -0.41 to -0.21 | 0.15 to 0.24 | detector |
| Compression at the detector levels, 6 samples (dB) | within ±0.15 (own row) | met | met | -0.24 worst, missed | met | detector |
| Supply power, larger of normal and detector mode (mW) | at most 18 (tt) | 14.85 | 10.09 | 13.87 | 16.41 | power |
| Least Rollett K, 10 MHz to 20 GHz | at least 1 | 4.48 | 4.59 | 4.29 | 4.82 | stability |
| Bias settling after a 1 ms ramp (us) | at most 10 | 0 | 0 | 0 | 0 | startup |
| Reference current (uA) | 20 to 50 (own row) | 31.8 | 22.7 | 29.4 | 35.6 | every bench |
| IIP3 (dBm), model gain agreement (dB) | at least -10, within ±0.5 | not built | | | | model |

The noise figure misses the 3.0 dB stretch row at tt by 0.09 dB, which gates nothing. The model, the logic bench and the logic flow are not built yet. The compression row at the detector levels is the project's own and is missed at ss_hot only.

The rows that are not met or not built yet, with their reasons, are in `signoff/pending`, which `make test` prints at the end. The design notes in `doc/notes/` record each circuit that missed and how it was fixed, and `doc/design_review.rst` holds the review table. `doc/datasheet.md` has the operating point, the noise budget and the plots.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V, one domain for analog and logic |
| RFIN | input | from the 50-ohm source through an off-chip 100 pF block, DC about 0.8 V |
| RFOUT | output | to the mixer, DC-coupled, 0.57 to 0.72 V over the corners |
| TEST_EN, TEST_SEL | input | mode pins with on-chip pull-downs (about 95 kohm), so open pins give normal mode |
| ATEST_A, ATEST_B | analog output | test outputs, open in normal mode |

| TEST_EN | TEST_SEL | Mode | ATEST_A | ATEST_B |
|---|---|---|---|---|
| 0 | x | normal | open | open |
| 1 | 0 | detector | input detector | output detector |
| 1 | 1 | bias | reference current replica (force 0.9 V) | open |

In detector mode you read both pins once with no tone and once with a 1 GHz tone of -30 to -22 dBm, and the gain is

    G = 20 log10(kin/kout) + 10 log10((Vout,tone - Vout,0) / (Vin,tone - Vin,0)) + Cmatch

with 20 log10(kin/kout) = 17.50 dB (taps of 15/16 and 2/16 unit capacitors) and Cmatch = +0.01 dB.

## Tools

The project needs these tools on the PATH: `signoff` (the sign-off command of this workplace), ngspice, xschem, Yosys with read_slang, tclsh with tcllib, make, and the SKY130 kit under `PDK_ROOT` (default `/opt/pdk`). `signoff` judges what the project builds, and its last line is the verdict. Only SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the best verdict is SIGNOFF OPEN.

On a fresh machine these two commands do all the set-up and run everything:

    make sim     # netlists the cells, maps the logic and runs the whole circuit at tt, printing the 1 GHz gain
    make test    # the unit tests, then signoff run on every configuration in signoff/, then signoff/pending

`bash .ci/run` installs Tcl and tcllib where they are missing, checks the other tools and the kit, and calls `make test`. A whole `signoff run` takes about 25 minutes on 8 cores.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells with their symbols: `lna_inv`, `lna_comb`, `bias_beta`, `det_pair`, `test_mux`. All but `test_mux` are typed out by the scripts in `xschem/generate/`, so edit the script and rerun it |
| `spice/` | `lna_core` and the top level `carrune`, with wire and pad estimates |
| `rtl/`, `scripts/` | mode logic `carrune_ctrl`, its Yosys mapping to sky130_fd_sc_hd and the SPICE generator |
| `benches/` | ngspice decks: `tone`, `ac`, `noise`, `p1db`, `detector`, `stability`, `startup`, `power`, `testmode`, `noise_pad` |
| `tcl/` | the P1dB measurement used by the `p1db` bench |
| `tests/` | tcltest of the P1dB measurement (`tests/p1db.test`), its cases, and the planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |

`scripts/plot_datasheet.py` draws the plots of `doc/plots/` from the runs in `build/signoff/` and needs matplotlib. It is not part of CI.
