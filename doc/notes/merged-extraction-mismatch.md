# Merged extraction with the mismatch of one finger

To keep the extracted runs short, the core is simulated from Magic's extraction with parallel fingers merged (`ext2spice merge aggressive`). Magic writes a merged device as one finger with `M=140`. The kit's wrapper takes the mismatch area from its own `mult` parameter, which `M=` does not set, so every merged device drew the threshold mismatch of a single 2.5 um finger. Six samples at ff_hot put RFOUT at 0.60 to 0.68 V and the supply current at 12.2 to 13.8 mA, against 0.63 to 0.65 V and 12.4 to 13.7 mA once corrected.

The Makefile rewrites each `M=N` of the merged netlist as `mult=N m=N`, the form that the kit's own symbols write, so the mismatch follows the merged area. Parallel fingers then share one mismatch draw, which for matched fingers gives the same spread of their sum as separate draws.
