# Two-tone IIP3

The third-order intercept of Carrune is simulated on the whole circuit with the extracted `lna_core`, in the testbench `benches/twotone.sp`. The testbench places the chip, the 100 pF block and the mixer load as every other bench does (`benches/harness.spice`). It ramps the supply with the port quiet, holds the supply at its final value, and then drives two equal tones at 1000 and 1002 MHz from the 50-ohm port. Every input level is a transient of its own from the held operating point.

## Running the testbench

You run it with `make iip3`, which builds the netlists and the core layout, runs

    signoff sim signoff/carrune.toml twotone --corner tt,ss_hot,ff_hot -j 3 --out build/iip3/sim

and writes this page from the sweeps. No row reads the bench, so `signoff run` leaves it out. A corner takes about 4.5 minutes of CPU, and the three corners run side by side.

## Measurement

The input level is per tone and is the power available from the 50-ohm source. An output amplitude V at RFOUT is written as 20 log10(V) + 10, so the fundamental less the input level is the gain in the project's convention (RFOUT over the available source voltage). The sweep file `twotone_sweep.txt` in each run folder holds a line per level with the input level, the fundamentals at 1000 and 1002 MHz and the IM3 products at 998 and 1004 MHz.

Each level settles for 100 ns and is then read over 1 us, which is two beat periods, with the weight 1 - 0.75 cos(2 pi t / 1 us). Every product of the tones lies on an even 1 MHz bin, where this weight leaks nothing, and the weight also cancels what a linear drift of the tones leaks into the IM3 bins. The drift is the bias of XN and VBN settling, with a time constant near 1.2 us, to the DC shift that the tones cause.

`tcl/iip3_post.tcl` takes the lowest run of at least 3 neighbouring levels in which every step has both IM3 slopes within 0.2 of 3 and a fundamental slope within 0.05 of 1. The run ends where compression or higher-order terms bend either line. Lines of slope 1 and 3 are fitted over the run, and the IIP3 is their crossing, which is the mean of Pin + (Pfund - Pim3) / 2 over the run. The two products are taken apart, and the lower of their two intercepts is the result. The slopes in the table are least-squares fits over the run.

## Results

| Corner | IIP3 (dBm) | Lower, upper product (dBm) | Single levels (dBm) | IM3 slope | Fundamental slope | Gain (dB) | Levels used (dBm) | Core | Run folder |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.42 | 0.42, 0.46 | 0.15 to 0.65 | 3.07 | 0.998 | 17.63 | -39.0 to -27.0 (5) | extracted | `build/iip3/sim/spec/twotone/tt` |
| ss_hot | -1.69 | -1.69, -1.65 | -1.95 to -1.44 | 3.11 | 0.997 | 18.29 | -39.0 to -30.0 (4) | extracted | `build/iip3/sim/spec/twotone/ss_hot` |
| ff_hot | -0.32 | -0.32, -0.27 | -0.60 to -0.14 | 3.03 | 0.997 | 16.10 | -39.0 to -27.0 (5) | extracted | `build/iip3/sim/spec/twotone/ff_hot` |

Single levels gives the range of Pin + (Pfund - Pim3) / 2 over the levels used, for the product that sets the IIP3. It falls as the level rises wherever the IM3 slope is above 3.

The lowest IIP3 is -1.69 dBm, at ss_hot. The specification's rows iip3 (at least -10 dBm) and iip3_stretch (at least -5 dBm) read model.iip3_dbm from the real-number model, so this page gates nothing.

The run folders hold the deck, the ngspice log and the sweep of each corner. They are under `build/`, which is not kept in git, so the tables on this page are the record.

## Model against transistors

The real-number model (`model/carrune.sv`) holds y = a1 x + a3 x^3 on the available input voltage. Its `model` bench fits a1 and a3 at each corner from a single-tone sweep of the same circuit (extracted core, other blocks from their schematics), runs the model's own two-tone test in Icarus and extracts the intercept with the same proc. `make iip3` runs it at the same corners with

    signoff sim signoff/carrune.toml model --corner tt,ss_hot,ff_hot -j 3 --out build/iip3/model

| Corner | Transistors, two-tone (dBm) | Model (dBm) | Model less transistors (dB) | Cubic fitted over (dBm) |
|---|---|---|---|---|
| tt | 0.42 | 2.29 | +1.86 | -40 to -20 |
| ss_hot | -1.69 | -0.64 | +1.06 | -40 to -20 |
| ff_hot | -0.32 | 0.48 | +0.80 | -40 to -20 |

The model reads +0.8 to +1.9 dB against the transistors. The model's a3 comes from the compression of one 1 GHz tone, read 35 to 40 ns after each level starts from the operating point, so the fit sees only the part of the nonlinearity that acts within a few RF periods. In the two-tone test the envelope beats at 2 MHz, and the bias of XN and VBN, which settles with a time constant near 1.2 us, partly follows the rectified envelope. That moves the gain at the beat rate and adds to the IM3 products, which a memoryless cubic cannot hold. This cause was not isolated by a run of its own. The iip3 row judges the model at all five corners in `signoff run`, and the datasheet lists them.

## Numerical settings

The tone levels run at a 20 ps step with vntol at 1 nV and reltol at 1e-5. With the default tolerances, the IM3 products at -30 dBm per tone (about 70 uV) moved by up to 2 dB between steps of 5, 10 and 20 ps. With the tighter ones, the three steps agree within 0.02 dB at tt. Below -39 dBm per tone the products fall under -100 dBm, and at -42 dBm they moved by 0.7 dB between reltol 1e-3 and 1e-5, so the sweep starts at -39 dBm. These checks were run once at tt and are not part of `make iip3`.
