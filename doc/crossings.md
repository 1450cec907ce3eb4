# Carrune crossing corners

This page was written by `scripts/crossings.tcl` from the 96 runs of `make crossings` in `build/crossings/`, one folder `BENCH_CORNER/` for each bench and corner, with the output of `signoff sim` beside it in `BENCH_CORNER.log`.

The five sign-off corners leave out the split-process corners and the corners where the passives sit at the other extreme from the devices. `make crossings` runs the shortest bench of each row once at each of these crossings with `signoff sim benches/crossings.toml`, outside CI, so the figures are not a sign-off. The core is simulated from its extracted netlist and the other cells from their schematics. The limits are those of `signoff/carrune.toml` and `signoff/carrune.limits.toml`.

Each table gives the worst value of every row on the bench at each corner, and a value outside its row's limit is marked (miss). The rows that name their corners do not name the crossings, so every row is judged at every crossing and both supply-current windows are shown. The rows held at tt alone (chain_typical and noise_figure_typical) are left out. You rerun the benches and this page with `make crossings`.

## Corners

| Corner | Process | VDD (V) | Temperature (C) | R and C |
|---|---|---|---|---|
| sf_cold_1v71 | sf | 1.71 | -20 | typical |
| sf_cold_1v89 | sf | 1.89 | -20 | typical |
| sf_hot_1v71 | sf | 1.71 | 85 | typical |
| sf_hot_1v89 | sf | 1.89 | 85 | typical |
| fs_cold_1v71 | fs | 1.71 | -20 | typical |
| fs_cold_1v89 | fs | 1.89 | -20 | typical |
| fs_hot_1v71 | fs | 1.71 | 85 | typical |
| fs_hot_1v89 | fs | 1.89 | 85 | typical |
| ss_cold_low_rc | ss | 1.71 | -20 | low R, low C |
| ss_hot_low_rc | ss | 1.71 | 85 | low R, low C |
| ff_cold_high_rc | ff | 1.71 | -20 | high R, high C |
| ff_hot_high_rc | ff | 1.71 | 85 | high R, high C |

## tone

| Corner | tone_iref (uA) | tone_idd (mA) | tone_idd_fast (mA) | tone_settled (mV) | chain (dB) |
|---|---|---|---|---|---|
| Limit | at least 20, at most 50 | at least 4.5, at most 10 | at least 4.5, at most 15 | at most 2 | at least 10 |
| sf_cold_1v71 | 26.79 | 7.701 | 7.701 | 0.1172 | 17.62 |
| sf_cold_1v89 | 27.95 | 8.404 | 8.404 | 0.2887 | 17.79 |
| sf_hot_1v71 | 34.16 | 9.124 | 9.124 | 0.178 | 17.52 |
| sf_hot_1v89 | 35.16 | 9.745 | 9.745 | 0.3905 | 17.69 |
| fs_cold_1v71 | 28.69 | 8.541 | 8.541 | 0.1649 | 17.68 |
| fs_cold_1v89 | 29.65 | 9.297 | 9.297 | 0.3439 | 17.83 |
| fs_hot_1v71 | 36.02 | 9.862 | 9.862 | 0.4738 | 17.44 |
| fs_hot_1v89 | 36.92 | 10.56 (miss) | 10.56 | 0.742 | 17.62 |
| ss_cold_low_rc | 33.75 | 9.051 | 9.051 | 0.008144 | 17.24 |
| ss_hot_low_rc | 43.63 | 10.96 (miss) | 10.96 | 0.1116 | 17.18 |
| ff_cold_high_rc | 23.77 | 8.207 | 8.207 | 0.4075 | 17.48 |
| ff_hot_high_rc | 29.58 | 9.125 | 9.125 | 0.8343 | 17.23 |

## ac

The ac_rfout, ac_mn2_margin and ac_mnc_margin rows take the worst of 6 mismatch samples.

| Corner | ac_iref (uA) | ac_idd (mA) | ac_idd_fast (mA) | ac_rfout (V) | ac_mn2_margin (V) | ac_mnc_margin (V) | gain (dB) | s11 (dB) |
|---|---|---|---|---|---|---|---|---|
| Limit | at least 20, at most 50 | at least 4.5, at most 10 | at least 4.5, at most 15 | at least 0.55, at most 0.75 | at least 0.1 | at least 0.1 | at least 10 | at most -8 |
| sf_cold_1v71 | 26.79 | 7.682 | 7.678 | 0.6678 | 0.1443 | 0.3234 | 16.13 | -11.08 |
| sf_cold_1v89 | 27.95 | 8.357 | 8.345 | 0.6842 | 0.1546 | 0.3275 | 16.31 | -11 |
| sf_hot_1v71 | 34.16 | 9.1 | 9.094 | 0.6604 | 0.1689 | 0.1905 | 15.73 | -10.81 |
| sf_hot_1v89 | 35.16 | 9.69 | 9.675 | 0.6846 | 0.179 | 0.2035 | 15.94 | -10.94 |
| fs_cold_1v71 | 28.69 | 8.515 | 8.508 | 0.7005 | 0.1576 | 0.3431 | 16 | -11.07 |
| fs_cold_1v89 | 29.65 | 9.24 | 9.226 | 0.748 | 0.1685 | 0.3813 | 16.18 | -10.96 |
| fs_hot_1v71 | 36.05 | 9.804 | 9.804 | 0.6668 | 0.1852 | 0.1842 | 15.42 | -10.51 |
| fs_hot_1v89 | 36.94 | 10.47 (miss) | 10.47 | 0.7375 | 0.1977 | 0.2452 | 15.65 | -10.61 |
| ss_cold_low_rc | 33.75 | 9.052 | 9.052 | 0.6968 | 0.1476 | 0.3301 | 15.83 | -12.92 |
| ss_hot_low_rc | 43.64 | 10.98 (miss) | 10.98 | 0.6205 | 0.1751 | 0.1487 | 15.44 | -12.99 |
| ff_cold_high_rc | 23.77 | 8.13 | 8.101 | 0.6713 | 0.1546 | 0.3281 | 15.69 | -8.566 |
| ff_hot_high_rc | 29.59 | 8.996 | 8.944 | 0.6595 | 0.1786 | 0.1983 | 15.17 | -8.234 |

## noise

| Corner | noise_iref (uA) | noise_idd (mA) | noise_idd_fast (mA) | noise_figure (dB) |
|---|---|---|---|---|
| Limit | at least 20, at most 50 | at least 4.5, at most 10 | at least 4.5, at most 15 | at most 4.0 |
| sf_cold_1v71 | 26.79 | 7.682 | 7.678 | 2.491 |
| sf_cold_1v89 | 27.95 | 8.357 | 8.345 | 2.385 |
| sf_hot_1v71 | 34.16 | 9.1 | 9.094 | 3.628 |
| sf_hot_1v89 | 35.16 | 9.69 | 9.675 | 3.513 |
| fs_cold_1v71 | 28.69 | 8.515 | 8.508 | 2.34 |
| fs_cold_1v89 | 29.65 | 9.24 | 9.226 | 2.251 |
| fs_hot_1v71 | 36.05 | 9.804 | 9.804 | 3.45 |
| fs_hot_1v89 | 36.94 | 10.47 (miss) | 10.47 | 3.346 |
| ss_cold_low_rc | 33.75 | 9.052 | 9.052 | 2.504 |
| ss_hot_low_rc | 43.64 | 10.98 (miss) | 10.98 | 3.552 |
| ff_cold_high_rc | 23.77 | 8.13 | 8.101 | 2.316 |
| ff_hot_high_rc | 29.59 | 8.996 | 8.944 | 3.522 |

## p1db

| Corner | p1db_iref (uA) | p1db_idd (mA) | p1db_idd_fast (mA) | p1db (dBm) |
|---|---|---|---|---|
| Limit | at least 20, at most 50 | at least 4.5, at most 10 | at least 4.5, at most 15 | at least -20 |
| sf_cold_1v71 | 26.79 | 7.682 | 7.678 | -10.76 |
| sf_cold_1v89 | 27.95 | 8.357 | 8.345 | -10.43 |
| sf_hot_1v71 | 34.16 | 9.1 | 9.094 | -11.78 |
| sf_hot_1v89 | 35.16 | 9.69 | 9.675 | -11.43 |
| fs_cold_1v71 | 28.69 | 8.515 | 8.508 | -11.09 |
| fs_cold_1v89 | 29.65 | 9.24 | 9.226 | -10.72 |
| fs_hot_1v71 | 36.05 | 9.804 | 9.804 | -12.28 |
| fs_hot_1v89 | 36.94 | 10.47 (miss) | 10.47 | -11.46 |
| ss_cold_low_rc | 33.75 | 9.052 | 9.052 | -9.988 |
| ss_hot_low_rc | 43.64 | 10.98 (miss) | 10.98 | -11.98 |
| ff_cold_high_rc | 23.77 | 8.13 | 8.101 | -10.98 |
| ff_hot_high_rc | 29.59 | 8.996 | 8.944 | -11.86 |

## detector

The bench was run at pin_dbm = -22.0. Only the nominal sample was run, so detector_iref, detector_idd, detector_idd_fast, detector_compression and detector_gain are judged on it alone.

| Corner | detector_iref (uA) | detector_idd (mA) | detector_idd_fast (mA) | detector_compression (dB) | detector_gain (dB) |
|---|---|---|---|---|---|
| Limit | at least 20, at most 50 | at least 4.5, at most 10 | at least 4.5, at most 15 | at least -0.15, at most 0.15 | at least -1.0, at most 1.0 |
| sf_cold_1v71 | 26.79 | 7.777 | 7.734 | 0.005278 | 0.325 |
| sf_cold_1v89 | 27.95 | 8.49 | 8.403 | 0.005082 | 0.4714 |
| sf_hot_1v71 | 34.16 | 9.202 | 9.165 | -0.01335 | -0.1931 |
| sf_hot_1v89 | 35.16 | 9.834 | 9.834 | -0.00981 | -0.04469 |
| fs_cold_1v71 | 28.69 | 8.617 | 8.566 | -0.004749 | 0.4045 |
| fs_cold_1v89 | 29.65 | 9.379 | 9.288 | -0.005636 | 0.5219 |
| fs_hot_1v71 | 36.05 | 9.953 | 9.953 | -0.03488 | -0.2643 |
| fs_hot_1v89 | 36.94 | 10.67 (miss) | 10.67 | -0.02567 | -0.1009 |
| ss_cold_low_rc | 33.75 | 9.122 | 9.122 | -0.005682 | 0.9799 |
| ss_hot_low_rc | 43.64 | 11.07 (miss) | 11.07 | -0.0576 | 0.391 |
| ff_cold_high_rc | 23.77 | 8.294 | 8.151 | 0.006144 | -0.4074 |
| ff_hot_high_rc | 29.58 | 9.225 | 9.006 | -0.008402 | -0.9214 |

## stability

| Corner | stability_iref (uA) | stability_idd (mA) | stability_idd_fast (mA) | stability_rfout (V) | stability | stability_delta |
|---|---|---|---|---|---|---|
| Limit | at least 20, at most 50 | at least 4.5, at most 10 | at least 4.5, at most 15 | at least 0.55, at most 0.75 | at least 1 | at most 1 |
| sf_cold_1v71 | 26.79 | 7.678 | 7.678 | 0.6601 | 2.538 | 0.9033 |
| sf_cold_1v89 | 27.95 | 8.345 | 8.345 | 0.6762 | 2.531 | 0.9002 |
| sf_hot_1v71 | 34.16 | 9.094 | 9.094 | 0.6523 | 2.529 | 0.9147 |
| sf_hot_1v89 | 35.16 | 9.675 | 9.675 | 0.6756 | 2.515 | 0.9125 |
| fs_cold_1v71 | 28.69 | 8.508 | 8.508 | 0.6933 | 2.842 | 0.9137 |
| fs_cold_1v89 | 29.65 | 9.226 | 9.226 | 0.7394 | 2.828 | 0.9107 |
| fs_hot_1v71 | 36.05 | 9.788 | 9.788 | 0.6572 | 2.847 | 0.924 |
| fs_hot_1v89 | 36.94 | 10.44 (miss) | 10.44 | 0.7288 | 2.802 | 0.9218 |
| ss_cold_low_rc | 33.75 | 9.052 | 9.052 | 0.6878 | 2.645 | 0.9113 |
| ss_hot_low_rc | 43.64 | 10.98 (miss) | 10.98 | 0.6398 | 2.649 | 0.9211 |
| ff_cold_high_rc | 23.77 | 8.101 | 8.101 | 0.664 | 2.813 | 0.9004 |
| ff_hot_high_rc | 29.6 | 8.944 | 8.944 | 0.6518 | 2.813 | 0.9135 |

## startup

| Corner | startup_iref (uA) | startup_idd (mA) | startup_idd_fast (mA) | startup_leg (%) | startup_fast (us) | startup (us) | startup_current (uA) |
|---|---|---|---|---|---|---|---|
| Limit | at least 20, at most 50 | at least 4.5, at most 10 | at least 4.5, at most 15 | at most 1 | at most 10 | at most 10 | at least 5 |
| sf_cold_1v71 | 26.79 | 7.678 | 7.678 | 3.243e-08 | 2.917 | 0 | 26.79 |
| sf_cold_1v89 | 27.95 | 8.345 | 8.345 | 3.361e-08 | 3.825 | 0 | 27.95 |
| sf_hot_1v71 | 34.16 | 9.094 | 9.094 | 2.043e-05 | 2.893 | 0 | 34.16 |
| sf_hot_1v89 | 35.16 | 9.675 | 9.675 | 2.095e-05 | 3.787 | 0 | 35.16 |
| fs_cold_1v71 | 28.69 | 8.508 | 8.508 | 2.743e-09 | 3.105 | 0 | 28.69 |
| fs_cold_1v89 | 29.65 | 9.226 | 9.226 | 2.878e-09 | 3.893 | 0 | 29.65 |
| fs_hot_1v71 | 36.05 | 9.788 | 9.788 | 3.558e-06 | 3.845 | 0 | 36.05 |
| fs_hot_1v89 | 36.94 | 10.44 (miss) | 10.44 | 3.671e-06 | 4.347 | 0 | 36.94 |
| ss_cold_low_rc | 33.75 | 9.052 | 9.052 | 3.495e-09 | 1.541 | 0 | 33.75 |
| ss_hot_low_rc | 43.64 | 10.98 (miss) | 10.98 | 3.813e-06 | 2.515 | 0 | 43.64 |
| ff_cold_high_rc | 23.77 | 8.101 | 8.101 | 2.423e-08 | 4.355 | 0 | 23.77 |
| ff_hot_high_rc | 29.6 | 8.944 | 8.944 | 1.81e-05 | 4.959 | 0 | 29.6 |

## testmode

| Corner | testmode_iref (uA) | testmode_open | testmode_leak (uA) | testmode_replica (%) |
|---|---|---|---|---|
| Limit | at least 20, at most 50 | at least 1 | at most 0.1 | at least -5, at most 5 |
| sf_cold_1v71 | 26.79 | 1 | 3.1e-07 | -0.2812 |
| sf_cold_1v89 | 27.95 | 1 | 4.83e-06 | -0.07126 |
| sf_hot_1v71 | 34.16 | 1 | 1.92e-05 | -0.1954 |
| sf_hot_1v89 | 35.16 | 1 | 2.074e-05 | -0.07733 |
| fs_cold_1v71 | 28.69 | 1 | 2.092e-05 | -0.2161 |
| fs_cold_1v89 | 29.65 | 1 | 2.511e-05 | -0.1192 |
| fs_hot_1v71 | 36.05 | 1 | 1.11e-06 | -0.3965 |
| fs_hot_1v89 | 36.94 | 1 | 2.92e-06 | -0.2454 |
| ss_cold_low_rc | 33.75 | 1 | 8.33e-06 | -0.3708 |
| ss_hot_low_rc | 43.64 | 1 | 3.88e-06 | -0.2903 |
| ff_cold_high_rc | 23.77 | 1 | 6.34e-06 | -0.2256 |
| ff_hot_high_rc | 29.59 | 1 | 2.728e-05 | -0.3843 |

## Misses

14 of the 516 values are outside their row's limit. The tone_idd, ac_idd, noise_idd, p1db_idd, detector_idd, stability_idd and startup_idd rows (at least 4.5, at most 10 mA) are missed at fs_hot_1v89 (10.44 to 10.67 mA) and ss_hot_low_rc (10.96 to 11.07 mA). Every one of these values meets the tone_idd_fast, ac_idd_fast, noise_idd_fast, p1db_idd_fast, detector_idd_fast, stability_idd_fast and startup_idd_fast rows (at least 4.5, at most 15 mA), which read the same figure.
