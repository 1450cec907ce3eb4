# Carrune crossing corners

The crossings are the split-process corners and the corners where the passives sit at the other extreme from the devices, which the five sign-off corners leave out. `make crossings` runs each bench below at each crossing with `signoff sim benches/crossings.toml`, outside CI, and `scripts/crossings.py` writes this page from what signoff printed. Every value, limit and verdict below is signoff's own, so the page is not a sign-off, and you rerun it with `make crossings`.

This page was written from 120 runs of `signoff sim` (972 simulations) on commit 50e91b2 with uncommitted changes, left in `build/crossings/` as one folder `BENCH_CORNER/` for each bench and corner with signoff's output beside it in `BENCH_CORNER.log`. The core and the detector pair are simulated from their extracted netlists and the other cells from their schematics.

signoff sim judges every row of a bench at whichever corner it is given, so the rows that sign-off holds at tt alone (chain_typical and noise_figure_typical) are judged at the crossings too. Their verdicts are shown but hold nothing.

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

Where a row reads more than one value (conditions, mismatch samples or both), the table gives the value that signoff judged worst, and signoff's count of values outside the limit follows it. This holds for tone_iref, tone_idd and tone_idd_fast.

| Corner | chain_typical (dB), tt only | chain (dB) | tone_iref (uA) | tone_idd (mA) | tone_idd_fast (mA) | tone_settled (mV) |
|---|---|---|---|---|---|---|
| Limit | at least 10 | at least 10 | at least 20, at most 50 | at least 4.5, at most 10 | at least 4.5, at most 15 | at most 2 |
| sf_cold_1v71 | 17.55 | 17.55 | 26.78 (0 of 2 outside) | 7.565 (0 of 2 outside) | 7.565 (0 of 2 outside) | 0.0006783 |
| sf_cold_1v89 | 17.72 | 17.72 | 27.94 (0 of 2 outside) | 8.222 (0 of 2 outside) | 8.222 (0 of 2 outside) | 0.0004593 |
| sf_hot_1v71 | 17.44 | 17.44 | 34.14 (0 of 2 outside) | 8.969 (0 of 2 outside) | 8.968 (0 of 2 outside) | 0.01162 |
| sf_hot_1v89 | 17.61 | 17.61 | 35.15 (0 of 2 outside) | 9.542 (0 of 2 outside) | 9.541 (0 of 2 outside) | 0.01012 |
| fs_cold_1v71 | 17.61 | 17.61 | 28.68 (0 of 2 outside) | 8.38 (0 of 2 outside) | 8.38 (0 of 2 outside) | 0.008854 |
| fs_cold_1v89 | 17.75 | 17.75 | 29.64 (0 of 2 outside) | 9.089 (0 of 2 outside) | 9.088 (0 of 2 outside) | 0.007885 |
| fs_hot_1v71 | 17.36 | 17.36 | 36.03 (0 of 2 outside) | 9.647 (0 of 2 outside) | 9.638 (0 of 2 outside) | 0.09923 |
| fs_hot_1v89 | 17.53 | 17.53 | 36.92 (0 of 2 outside) | 10.29 (2 of 2 outside) missed | 10.29 (0 of 2 outside) | 0.0755 |
| ss_cold_low_rc | 17.16 | 17.16 | 33.73 (0 of 2 outside) | 8.899 (0 of 2 outside) | 8.899 (0 of 2 outside) | 0.000574 |
| ss_hot_low_rc | 17.1 | 17.1 | 43.62 (0 of 2 outside) | 10.8 (2 of 2 outside) missed | 10.8 (0 of 2 outside) | 0.0122 |
| ff_cold_high_rc | 17.4 | 17.4 | 23.77 (0 of 2 outside) | 7.993 (0 of 2 outside) | 7.993 (0 of 2 outside) | 0.006694 |
| ff_hot_high_rc | 17.14 | 17.14 | 29.56 (0 of 2 outside) | 8.831 (0 of 2 outside) | 8.826 (0 of 2 outside) | 0.06936 |

## ac

Where a row reads more than one value (conditions, mismatch samples or both), the table gives the value that signoff judged worst, and signoff's count of values outside the limit follows it. This holds for ac_iref, ac_idd, ac_idd_fast, ac_rfout, ac_mn2_margin and ac_mnc_margin.

| Corner | gain (dB) | s11 (dB) | ac_iref (uA) | ac_idd (mA) | ac_idd_fast (mA) | ac_rfout (V) | ac_mn2_margin (V) | ac_mnc_margin (V) |
|---|---|---|---|---|---|---|---|---|
| Limit | at least 10 | at most -8 | at least 20, at most 50 | at least 4.5, at most 10 | at least 4.5, at most 15 | at least 0.55, at most 0.75 | at least 0.1 | at least 0.1 |
| sf_cold_1v71 | 16.11 | -12.05 | 26.78 (0 of 2 outside) | 7.565 (0 of 2 outside) | 7.565 (0 of 2 outside) | 0.6676 (0 of 6 outside) | 0.1398 (0 of 6 outside) | 0.3266 (0 of 6 outside) |
| sf_cold_1v89 | 16.3 | -12.09 | 27.94 (0 of 2 outside) | 8.222 (0 of 2 outside) | 8.222 (0 of 2 outside) | 0.6846 (0 of 6 outside) | 0.1496 (0 of 6 outside) | 0.3302 (0 of 6 outside) |
| sf_hot_1v71 | 15.7 | -11.36 | 34.14 (0 of 2 outside) | 8.969 (0 of 2 outside) | 8.969 (0 of 2 outside) | 0.6583 (0 of 6 outside) | 0.1616 (0 of 6 outside) | 0.1945 (0 of 6 outside) |
| sf_hot_1v89 | 15.91 | -11.65 | 35.15 (0 of 2 outside) | 9.542 (0 of 2 outside) | 9.542 (0 of 2 outside) | 0.6846 (0 of 6 outside) | 0.1713 (0 of 6 outside) | 0.2054 (0 of 6 outside) |
| fs_cold_1v71 | 15.99 | -12.07 | 28.68 (0 of 2 outside) | 8.38 (0 of 2 outside) | 8.38 (0 of 2 outside) | 0.699 (0 of 6 outside) | 0.1519 (0 of 6 outside) | 0.3517 (0 of 6 outside) |
| fs_cold_1v89 | 16.17 | -12.05 | 29.64 (0 of 2 outside) | 9.089 (0 of 2 outside) | 9.089 (0 of 2 outside) | 0.7466 (0 of 6 outside) | 0.1624 (0 of 6 outside) | 0.3849 (0 of 6 outside) |
| fs_hot_1v71 | 15.38 | -11.03 | 36.03 (0 of 2 outside) | 9.647 (0 of 2 outside) | 9.646 (0 of 2 outside) | 0.6636 (0 of 6 outside) | 0.1768 (0 of 6 outside) | 0.1934 (0 of 6 outside) |
| fs_hot_1v89 | 15.62 | -11.26 | 36.92 (0 of 2 outside) | 10.29 (2 of 2 outside) missed | 10.29 (0 of 2 outside) | 0.7347 (0 of 6 outside) | 0.189 (0 of 6 outside) | 0.2502 (0 of 6 outside) |
| ss_cold_low_rc | 15.8 | -14.33 | 33.73 (0 of 2 outside) | 8.899 (0 of 2 outside) | 8.899 (0 of 2 outside) | 0.6937 (0 of 6 outside) | 0.1423 (0 of 6 outside) | 0.3417 (0 of 6 outside) |
| ss_hot_low_rc | 15.4 | -14.05 | 43.62 (0 of 2 outside) | 10.8 (2 of 2 outside) missed | 10.8 (0 of 2 outside) | 0.6367 (0 of 6 outside) | 0.1668 (0 of 6 outside) | 0.1618 (0 of 6 outside) |
| ff_cold_high_rc | 15.68 | -9.135 | 23.77 (0 of 2 outside) | 7.993 (0 of 2 outside) | 7.993 (0 of 2 outside) | 0.6711 (0 of 6 outside) | 0.1491 (0 of 6 outside) | 0.3295 (0 of 6 outside) |
| ff_hot_high_rc | 15.14 | -8.572 | 29.58 (0 of 2 outside) | 8.831 (0 of 2 outside) | 8.831 (0 of 2 outside) | 0.6582 (0 of 6 outside) | 0.1705 (0 of 6 outside) | 0.1995 (0 of 6 outside) |

The spread of rfout_v over the mismatch samples at each condition, as signoff printed it (lowest to highest, with the standard deviation):

| Corner | samples |
|---|---|
| sf_cold_1v71 | 0.6557 to 0.6675 (0.00522) |
| sf_cold_1v89 | 0.6715 to 0.6846 (0.00561) |
| sf_hot_1v71 | 0.6481 to 0.6583 (0.00436) |
| sf_hot_1v89 | 0.671 to 0.6846 (0.00552) |
| fs_cold_1v71 | 0.6894 to 0.699 (0.00338) |
| fs_cold_1v89 | 0.7349 to 0.7466 (0.00502) |
| fs_hot_1v71 | 0.6539 to 0.6636 (0.00346) |
| fs_hot_1v89 | 0.7247 to 0.7347 (0.00414) |
| ss_cold_low_rc | 0.6839 to 0.6937 (0.00338) |
| ss_hot_low_rc | 0.6367 to 0.6471 (0.0039) |
| ff_cold_high_rc | 0.6598 to 0.6711 (0.00503) |
| ff_hot_high_rc | 0.6477 to 0.6582 (0.00446) |

The spread of mn2_margin_v over the mismatch samples at each condition, as signoff printed it (lowest to highest, with the standard deviation):

| Corner | samples |
|---|---|
| sf_cold_1v71 | 0.1398 to 0.1566 (0.00576) |
| sf_cold_1v89 | 0.1496 to 0.1668 (0.00592) |
| sf_hot_1v71 | 0.1616 to 0.1799 (0.00668) |
| sf_hot_1v89 | 0.1713 to 0.1899 (0.00685) |
| fs_cold_1v71 | 0.1519 to 0.1696 (0.00593) |
| fs_cold_1v89 | 0.1624 to 0.1804 (0.00607) |
| fs_hot_1v71 | 0.1768 to 0.1959 (0.00678) |
| fs_hot_1v89 | 0.189 to 0.2084 (0.00697) |
| ss_cold_low_rc | 0.1423 to 0.1595 (0.00587) |
| ss_hot_low_rc | 0.1668 to 0.1857 (0.00691) |
| ff_cold_high_rc | 0.1491 to 0.1662 (0.00577) |
| ff_hot_high_rc | 0.1705 to 0.1888 (0.00654) |

The spread of mnc_margin_v over the mismatch samples at each condition, as signoff printed it (lowest to highest, with the standard deviation):

| Corner | samples |
|---|---|
| sf_cold_1v71 | 0.3266 to 0.3392 (0.00495) |
| sf_cold_1v89 | 0.3302 to 0.3436 (0.00521) |
| sf_hot_1v71 | 0.1945 to 0.2094 (0.00507) |
| sf_hot_1v89 | 0.2054 to 0.2202 (0.00555) |
| fs_cold_1v71 | 0.3517 to 0.3645 (0.00416) |
| fs_cold_1v89 | 0.3849 to 0.3976 (0.00497) |
| fs_hot_1v71 | 0.1934 to 0.21 (0.00571) |
| fs_hot_1v89 | 0.2502 to 0.2664 (0.00533) |
| ss_cold_low_rc | 0.3417 to 0.3541 (0.00417) |
| ss_hot_low_rc | 0.1618 to 0.1785 (0.00639) |
| ff_cold_high_rc | 0.3295 to 0.3419 (0.00515) |
| ff_hot_high_rc | 0.1995 to 0.2149 (0.00538) |

## noise

Where a row reads more than one value (conditions, mismatch samples or both), the table gives the value that signoff judged worst, and signoff's count of values outside the limit follows it. This holds for noise_iref, noise_idd, noise_idd_fast and noise_figure_mismatch.

| Corner | noise_figure (dB) | noise_figure_typical (dB), tt only | noise_iref (uA) | noise_idd (mA) | noise_idd_fast (mA) | noise_figure_mismatch (dB) |
|---|---|---|---|---|---|---|
| Limit | at most 4 | at most 3 | at least 20, at most 50 | at least 4.5, at most 10 | at least 4.5, at most 15 | at most 4 |
| sf_cold_1v71 | 2.55 | 2.55 | 26.78 (0 of 2 outside) | 7.565 (0 of 2 outside) | 7.565 (0 of 2 outside) | 2.588 (0 of 6 outside) |
| sf_cold_1v89 | 2.442 | 2.442 | 27.94 (0 of 2 outside) | 8.222 (0 of 2 outside) | 8.222 (0 of 2 outside) | 2.476 (0 of 6 outside) |
| sf_hot_1v71 | 3.698 | 3.698 missed | 34.14 (0 of 2 outside) | 8.969 (0 of 2 outside) | 8.969 (0 of 2 outside) | 3.734 (0 of 6 outside) |
| sf_hot_1v89 | 3.58 | 3.58 missed | 35.15 (0 of 2 outside) | 9.542 (0 of 2 outside) | 9.542 (0 of 2 outside) | 3.614 (0 of 6 outside) |
| fs_cold_1v71 | 2.398 | 2.398 | 28.68 (0 of 2 outside) | 8.38 (0 of 2 outside) | 8.38 (0 of 2 outside) | 2.431 (0 of 6 outside) |
| fs_cold_1v89 | 2.306 | 2.306 | 29.64 (0 of 2 outside) | 9.089 (0 of 2 outside) | 9.089 (0 of 2 outside) | 2.337 (0 of 6 outside) |
| fs_hot_1v71 | 3.52 | 3.52 missed | 36.03 (0 of 2 outside) | 9.647 (0 of 2 outside) | 9.646 (0 of 2 outside) | 3.552 (0 of 6 outside) |
| fs_hot_1v89 | 3.414 | 3.414 missed | 36.92 (0 of 2 outside) | 10.29 (2 of 2 outside) missed | 10.29 (0 of 2 outside) | 3.445 (0 of 6 outside) |
| ss_cold_low_rc | 2.567 | 2.567 | 33.73 (0 of 2 outside) | 8.899 (0 of 2 outside) | 8.899 (0 of 2 outside) | 2.599 (0 of 6 outside) |
| ss_hot_low_rc | 3.625 | 3.625 missed | 43.62 (0 of 2 outside) | 10.8 (2 of 2 outside) missed | 10.8 (0 of 2 outside) | 3.654 (0 of 6 outside) |
| ff_cold_high_rc | 2.367 | 2.367 | 23.77 (0 of 2 outside) | 7.993 (0 of 2 outside) | 7.993 (0 of 2 outside) | 2.4 (0 of 6 outside) |
| ff_hot_high_rc | 3.585 | 3.585 missed | 29.58 (0 of 2 outside) | 8.831 (0 of 2 outside) | 8.831 (0 of 2 outside) | 3.619 (0 of 6 outside) |

The spread of nf_db over the mismatch samples at each condition, as signoff printed it (lowest to highest, with the standard deviation):

| Corner | samples |
|---|---|
| sf_cold_1v71 | 2.494 to 2.588 (0.0347) |
| sf_cold_1v89 | 2.39 to 2.475 (0.0312) |
| sf_hot_1v71 | 3.637 to 3.734 (0.0353) |
| sf_hot_1v89 | 3.523 to 3.614 (0.0329) |
| fs_cold_1v71 | 2.346 to 2.431 (0.0311) |
| fs_cold_1v89 | 2.259 to 2.337 (0.0284) |
| fs_hot_1v71 | 3.461 to 3.553 (0.0331) |
| fs_hot_1v89 | 3.358 to 3.445 (0.0311) |
| ss_cold_low_rc | 2.518 to 2.599 (0.0288) |
| ss_hot_low_rc | 3.573 to 3.654 (0.0282) |
| ff_cold_high_rc | 2.313 to 2.4 (0.0324) |
| ff_hot_high_rc | 3.524 to 3.619 (0.0353) |

## p1db

Where a row reads more than one value (conditions, mismatch samples or both), the table gives the value that signoff judged worst, and signoff's count of values outside the limit follows it. This holds for p1db_iref, p1db_idd and p1db_idd_fast.

| Corner | p1db (dBm) | p1db_iref (uA) | p1db_idd (mA) | p1db_idd_fast (mA) |
|---|---|---|---|---|
| Limit | at least -20 | at least 20, at most 50 | at least 4.5, at most 10 | at least 4.5, at most 15 |
| sf_cold_1v71 | -10.82 | 26.78 (0 of 2 outside) | 7.565 (0 of 2 outside) | 7.565 (0 of 2 outside) |
| sf_cold_1v89 | -10.5 | 27.94 (0 of 2 outside) | 8.222 (0 of 2 outside) | 8.222 (0 of 2 outside) |
| sf_hot_1v71 | -11.71 | 34.14 (0 of 2 outside) | 8.969 (0 of 2 outside) | 8.969 (0 of 2 outside) |
| sf_hot_1v89 | -11.35 | 35.15 (0 of 2 outside) | 9.542 (0 of 2 outside) | 9.542 (0 of 2 outside) |
| fs_cold_1v71 | -11.18 | 28.68 (0 of 2 outside) | 8.38 (0 of 2 outside) | 8.38 (0 of 2 outside) |
| fs_cold_1v89 | -10.83 | 29.64 (0 of 2 outside) | 9.089 (0 of 2 outside) | 9.089 (0 of 2 outside) |
| fs_hot_1v71 | -12.2 | 36.03 (0 of 2 outside) | 9.647 (0 of 2 outside) | 9.646 (0 of 2 outside) |
| fs_hot_1v89 | -11.43 | 36.92 (0 of 2 outside) | 10.29 (2 of 2 outside) missed | 10.29 (0 of 2 outside) |
| ss_cold_low_rc | -9.997 | 33.73 (0 of 2 outside) | 8.899 (0 of 2 outside) | 8.899 (0 of 2 outside) |
| ss_hot_low_rc | -11.86 | 43.62 (0 of 2 outside) | 10.8 (2 of 2 outside) missed | 10.8 (0 of 2 outside) |
| ff_cold_high_rc | -11.12 | 23.77 (0 of 2 outside) | 7.993 (0 of 2 outside) | 7.993 (0 of 2 outside) |
| ff_hot_high_rc | -11.84 | 29.58 (0 of 2 outside) | 8.831 (0 of 2 outside) | 8.831 (0 of 2 outside) |

## detector

Where a row reads more than one value (conditions, mismatch samples or both), the table gives the value that signoff judged worst, and signoff's count of values outside the limit follows it. This holds for detector_gain, detector_iref, detector_idd, detector_idd_fast, detector_compression and detector_gain_crossing.

| Corner | detector_gain (dB) | detector_iref (uA) | detector_idd (mA) | detector_idd_fast (mA) | detector_compression (dB) | detector_gain_crossing (dB) |
|---|---|---|---|---|---|---|
| Limit | at least -1, at most 1 | at least 20, at most 50 | at least 4.5, at most 10 | at least 4.5, at most 15 | at least -0.15, at most 0.15 | at least -0.8, at most 0.8 |
| sf_cold_1v71 | 0.4185 (0 of 60 outside) | 26.31 (0 of 60 outside) | 8.113 (0 of 60 outside) | 7.351 (0 of 60 outside) | 0.02691 (0 of 60 outside) | 0.4185 (0 of 60 outside) |
| sf_cold_1v89 | 0.6023 (0 of 60 outside) | 27.46 (0 of 60 outside) | 8.794 (0 of 60 outside) | 7.999 (0 of 60 outside) | 0.02114 (0 of 60 outside) | 0.6023 (0 of 60 outside) |
| sf_hot_1v71 | -0.134 (0 of 60 outside) | 33.66 (0 of 60 outside) | 9.49 (0 of 60 outside) | 8.798 (0 of 60 outside) | -0.04694 (0 of 60 outside) | -0.134 (0 of 60 outside) |
| sf_hot_1v89 | 0.1815 (0 of 60 outside) | 35.86 (0 of 60 outside) | 10.08 (6 of 60 outside) missed | 9.364 (0 of 60 outside) | -0.03998 (0 of 60 outside) | 0.1815 (0 of 60 outside) |
| fs_cold_1v71 | 0.4985 (0 of 60 outside) | 28.26 (0 of 60 outside) | 8.991 (0 of 60 outside) | 8.175 (0 of 60 outside) | -0.03067 (0 of 60 outside) | 0.4985 (0 of 60 outside) |
| fs_cold_1v89 | 0.6599 (0 of 60 outside) | 29.21 (0 of 60 outside) | 9.723 (0 of 60 outside) | 8.875 (0 of 60 outside) | -0.02414 (0 of 60 outside) | 0.6599 (0 of 60 outside) |
| fs_hot_1v71 | -0.2171 (0 of 60 outside) | 36.61 (0 of 60 outside) | 10.22 (9 of 60 outside) missed | 10.22 (0 of 60 outside) | -0.05872 (0 of 60 outside) | -0.2171 (0 of 60 outside) |
| fs_hot_1v89 | 0.1087 (0 of 60 outside) | 37.51 (0 of 60 outside) | 10.88 (60 of 60 outside) missed | 10.88 (0 of 60 outside) | -0.04701 (0 of 60 outside) | 0.1087 (0 of 60 outside) |
| ss_cold_low_rc | 0.6002 (0 of 60 outside) | 33.2 (0 of 60 outside) | 9.543 (0 of 60 outside) | 8.668 (0 of 60 outside) | -0.03373 (0 of 60 outside) | 0.6002 (0 of 60 outside) |
| ss_hot_low_rc | 0.1846 (0 of 60 outside) | 44.42 (0 of 60 outside) | 11.43 (60 of 60 outside) missed | 11.43 (0 of 60 outside) | -0.06348 (0 of 60 outside) | 0.1846 (0 of 60 outside) |
| ff_cold_high_rc | -0.134 (0 of 60 outside) | 23.4 (0 of 60 outside) | 8.521 (0 of 60 outside) | 7.802 (0 of 60 outside) | 0.03183 (0 of 60 outside) | -0.134 (0 of 60 outside) |
| ff_hot_high_rc | -0.5717 (0 of 60 outside) | 29.2 (0 of 60 outside) | 9.312 (0 of 60 outside) | 8.681 (0 of 60 outside) | -0.05017 (0 of 60 outside) | -0.5717 (0 of 60 outside) |

The spread of gain_error_db over the mismatch samples at each condition, as signoff printed it (lowest to highest, with the standard deviation):

| Corner | pin_dbm=-30.0 | pin_dbm=-26.0 | pin_dbm=-22.0 |
|---|---|---|---|
| sf_cold_1v71 | 0.3099 to 0.4185 (0.03) | 0.3001 to 0.4074 (0.0297) | 0.273 to 0.3798 (0.0294) |
| sf_cold_1v89 | 0.5019 to 0.6023 (0.0281) | 0.4918 to 0.5924 (0.0281) | 0.4682 to 0.5689 (0.0279) |
| sf_hot_1v71 | -0.08034 to 0.01177 (0.026) | -0.09421 to -0.002619 (0.0261) | -0.134 to -0.04604 (0.026) |
| sf_hot_1v89 | 0.08791 to 0.1815 (0.0257) | 0.07631 to 0.1661 (0.0256) | 0.03881 to 0.1272 (0.0256) |
| fs_cold_1v71 | 0.3974 to 0.4985 (0.029) | 0.384 to 0.4862 (0.0292) | 0.3454 to 0.4487 (0.0293) |
| fs_cold_1v89 | 0.561 to 0.6599 (0.0281) | 0.5462 to 0.6463 (0.0282) | 0.5093 to 0.6107 (0.0283) |
| fs_hot_1v71 | -0.1349 to -0.03824 (0.0267) | -0.1546 to -0.06148 (0.0267) | -0.2171 to -0.1258 (0.0269) |
| fs_hot_1v89 | 0.01998 to 0.1087 (0.0257) | -0.0001967 to 0.09188 (0.0259) | -0.05198 to 0.03962 (0.0262) |
| ss_cold_low_rc | 0.4701 to 0.6002 (0.0343) | 0.4628 to 0.5932 (0.0346) | 0.4372 to 0.5662 (0.0345) |
| ss_hot_low_rc | 0.06856 to 0.1846 (0.03) | 0.05108 to 0.1618 (0.0299) | -0.0003567 to 0.1073 (0.0305) |
| ff_cold_high_rc | -0.09501 to -0.007013 (0.0242) | -0.1053 to -0.01724 (0.0244) | -0.134 to -0.04558 (0.0243) |
| ff_hot_high_rc | -0.5049 to -0.4194 (0.0223) | -0.5223 to -0.4376 (0.0223) | -0.5716 to -0.4858 (0.0226) |

The spread of iref_ua over the mismatch samples at each condition, as signoff printed it (lowest to highest, with the standard deviation):

| Corner | pin_dbm=-30.0 | pin_dbm=-26.0 | pin_dbm=-22.0 |
|---|---|---|---|
| sf_cold_1v71 | 26.31 to 27.5 (0.303) | 26.31 to 27.5 (0.303) | 26.31 to 27.5 (0.303) |
| sf_cold_1v89 | 27.46 to 28.69 (0.31) | 27.46 to 28.69 (0.31) | 27.46 to 28.69 (0.31) |
| sf_hot_1v71 | 33.66 to 34.84 (0.297) | 33.66 to 34.84 (0.297) | 33.66 to 34.84 (0.297) |
| sf_hot_1v89 | 34.66 to 35.86 (0.3) | 34.66 to 35.86 (0.3) | 34.66 to 35.86 (0.3) |
| fs_cold_1v71 | 28.26 to 29.27 (0.296) | 28.26 to 29.27 (0.296) | 28.26 to 29.27 (0.296) |
| fs_cold_1v89 | 29.21 to 30.24 (0.297) | 29.21 to 30.24 (0.297) | 29.21 to 30.24 (0.297) |
| fs_hot_1v71 | 35.59 to 36.61 (0.294) | 35.59 to 36.61 (0.294) | 35.59 to 36.61 (0.294) |
| fs_hot_1v89 | 36.47 to 37.51 (0.296) | 36.47 to 37.51 (0.296) | 36.47 to 37.51 (0.296) |
| ss_cold_low_rc | 33.2 to 34.54 (0.355) | 33.2 to 34.54 (0.355) | 33.2 to 34.54 (0.355) |
| ss_hot_low_rc | 43.04 to 44.42 (0.36) | 43.04 to 44.42 (0.36) | 43.04 to 44.42 (0.36) |
| ff_cold_high_rc | 23.4 to 24.31 (0.253) | 23.4 to 24.31 (0.253) | 23.4 to 24.31 (0.253) |
| ff_hot_high_rc | 29.2 to 30.11 (0.248) | 29.2 to 30.11 (0.248) | 29.2 to 30.11 (0.248) |

The spread of idd_ma over the mismatch samples at each condition, as signoff printed it (lowest to highest, with the standard deviation):

| Corner | pin_dbm=-30.0 | pin_dbm=-26.0 | pin_dbm=-22.0 |
|---|---|---|---|
| sf_cold_1v71 | 7.351 to 8.113 (0.218) | 7.351 to 8.113 (0.218) | 7.351 to 8.113 (0.218) |
| sf_cold_1v89 | 7.999 to 8.794 (0.228) | 7.999 to 8.794 (0.228) | 7.999 to 8.794 (0.228) |
| sf_hot_1v71 | 8.798 to 9.49 (0.192) | 8.798 to 9.49 (0.192) | 8.798 to 9.49 (0.192) |
| sf_hot_1v89 | 9.364 to 10.08 (0.199) | 9.364 to 10.08 (0.199) | 9.364 to 10.08 (0.199) |
| fs_cold_1v71 | 8.175 to 8.991 (0.232) | 8.175 to 8.991 (0.232) | 8.175 to 8.991 (0.232) |
| fs_cold_1v89 | 8.876 to 9.723 (0.243) | 8.876 to 9.723 (0.243) | 8.876 to 9.723 (0.243) |
| fs_hot_1v71 | 9.483 to 10.22 (0.203) | 9.483 to 10.22 (0.203) | 9.483 to 10.22 (0.203) |
| fs_hot_1v89 | 10.12 to 10.88 (0.212) | 10.12 to 10.88 (0.212) | 10.12 to 10.88 (0.212) |
| ss_cold_low_rc | 8.668 to 9.543 (0.245) | 8.668 to 9.543 (0.245) | 8.668 to 9.543 (0.245) |
| ss_hot_low_rc | 10.61 to 11.43 (0.221) | 10.61 to 11.43 (0.221) | 10.61 to 11.43 (0.221) |
| ff_cold_high_rc | 7.802 to 8.521 (0.209) | 7.802 to 8.521 (0.209) | 7.802 to 8.521 (0.209) |
| ff_hot_high_rc | 8.681 to 9.312 (0.178) | 8.681 to 9.312 (0.178) | 8.681 to 9.312 (0.178) |

The spread of compression_db over the mismatch samples at each condition, as signoff printed it (lowest to highest, with the standard deviation):

| Corner | pin_dbm=-30.0 | pin_dbm=-26.0 | pin_dbm=-22.0 |
|---|---|---|---|
| sf_cold_1v71 | -0.01489 to -0.01333 (0.000354) | 0.004025 to 0.02692 (0.00575) | -0.02323 to -0.004643 (0.0056) |
| sf_cold_1v89 | -0.01422 to -0.01274 (0.000356) | 0.005294 to 0.02114 (0.00403) | -0.01443 to -0.001552 (0.00334) |
| sf_hot_1v71 | -0.01849 to -0.01734 (0.000324) | -0.008233 to 0.005992 (0.0028) | -0.04694 to -0.03755 (0.00241) |
| sf_hot_1v89 | -0.01682 to -0.01537 (0.000411) | -0.009231 to 0.006913 (0.00483) | -0.03998 to -0.02437 (0.00438) |
| fs_cold_1v71 | -0.01779 to -0.01608 (0.000484) | -0.03067 to -0.001504 (0.00752) | -0.02393 to -0.01491 (0.00261) |
| fs_cold_1v89 | -0.01608 to -0.01466 (0.000439) | -0.01097 to 0.005555 (0.00373) | -0.02414 to -0.007727 (0.00384) |
| fs_hot_1v71 | -0.02541 to -0.02365 (0.000362) | -0.008018 to 0.01568 (0.00624) | -0.05872 to -0.04133 (0.00436) |
| fs_hot_1v89 | -0.0242 to -0.02256 (0.00043) | -0.04702 to -0.01343 (0.00732) | -0.03639 to -0.01616 (0.00425) |
| ss_cold_low_rc | -0.01449 to -0.01322 (0.000331) | -0.03373 to -0.01294 (0.00513) | -0.01671 to -0.006849 (0.00207) |
| ss_hot_low_rc | -0.02098 to -0.01959 (0.000352) | 0.004843 to 0.01803 (0.00348) | -0.06348 to -0.04472 (0.00448) |
| ff_cold_high_rc | -0.01811 to -0.01417 (0.00136) | 0.01323 to 0.03183 (0.00527) | -0.01987 to -0.004525 (0.00346) |
| ff_hot_high_rc | -0.02349 to -0.02074 (0.000698) | -0.008059 to 0.00697 (0.00484) | -0.05017 to -0.0385 (0.00257) |

## stability

Where a row reads more than one value (conditions, mismatch samples or both), the table gives the value that signoff judged worst, and signoff's count of values outside the limit follows it. This holds for stability_iref, stability_idd and stability_idd_fast.

| Corner | stability | stability_delta | stability_iref (uA) | stability_idd (mA) | stability_idd_fast (mA) | stability_rfout (V) |
|---|---|---|---|---|---|---|
| Limit | at least 1 | at most 1 | at least 20, at most 50 | at least 4.5, at most 10 | at least 4.5, at most 15 | at least 0.55, at most 0.75 |
| sf_cold_1v71 | 2.759 | 0.8959 | 26.78 (0 of 2 outside) | 7.565 (0 of 2 outside) | 7.565 (0 of 2 outside) | 0.6626 |
| sf_cold_1v89 | 2.72 | 0.8936 | 27.94 (0 of 2 outside) | 8.222 (0 of 2 outside) | 8.222 (0 of 2 outside) | 0.6788 |
| sf_hot_1v71 | 2.817 | 0.9052 | 34.14 (0 of 2 outside) | 8.969 (0 of 2 outside) | 8.969 (0 of 2 outside) | 0.6553 |
| sf_hot_1v89 | 2.779 | 0.9035 | 35.15 (0 of 2 outside) | 9.542 (0 of 2 outside) | 9.542 (0 of 2 outside) | 0.6789 |
| fs_cold_1v71 | 2.931 | 0.9062 | 28.68 (0 of 2 outside) | 8.38 (0 of 2 outside) | 8.38 (0 of 2 outside) | 0.6955 |
| fs_cold_1v89 | 2.888 | 0.9038 | 29.64 (0 of 2 outside) | 9.089 (0 of 2 outside) | 9.089 (0 of 2 outside) | 0.7422 |
| fs_hot_1v71 | 3.016 | 0.9147 | 36.03 (0 of 2 outside) | 9.647 (0 of 2 outside) | 9.647 (0 of 2 outside) | 0.6598 |
| fs_hot_1v89 | 2.953 | 0.9129 | 36.92 (0 of 2 outside) | 10.29 (2 of 2 outside) missed | 10.29 (0 of 2 outside) | 0.732 |
| ss_cold_low_rc | 2.771 | 0.905 | 33.73 (0 of 2 outside) | 8.899 (0 of 2 outside) | 8.899 (0 of 2 outside) | 0.6903 |
| ss_hot_low_rc | 2.82 | 0.913 | 43.62 (0 of 2 outside) | 10.8 (2 of 2 outside) missed | 10.8 (0 of 2 outside) | 0.6429 |
| ff_cold_high_rc | 2.958 | 0.8931 | 23.77 (0 of 2 outside) | 7.993 (0 of 2 outside) | 7.993 (0 of 2 outside) | 0.6662 |
| ff_hot_high_rc | 3.065 | 0.9036 | 29.58 (0 of 2 outside) | 8.831 (0 of 2 outside) | 8.831 (0 of 2 outside) | 0.6543 |

## startup

Where a row reads more than one value (conditions, mismatch samples or both), the table gives the value that signoff judged worst, and signoff's count of values outside the limit follows it. This holds for startup_current, startup_iref and startup_leg.

| Corner | startup (us) | startup_current (uA) | startup_iref (uA) | startup_idd (mA) | startup_idd_fast (mA) | startup_leg (%) | startup_fast (us) |
|---|---|---|---|---|---|---|---|
| Limit | at most 10 | at least 5 | at least 20, at most 50 | at least 4.5, at most 10 | at least 4.5, at most 15 | at most 1 | at most 10 |
| sf_cold_1v71 | 0 | 26.78 (0 of 2 outside) | 26.78 (0 of 2 outside) | 7.565 | 7.565 | 3.242e-08 (0 of 2 outside) | 1.385 |
| sf_cold_1v89 | 0 | 27.94 (0 of 2 outside) | 27.94 (0 of 2 outside) | 8.222 | 8.222 | 3.359e-08 (0 of 2 outside) | 1.283 |
| sf_hot_1v71 | 0 | 34.14 (0 of 2 outside) | 34.14 (0 of 2 outside) | 8.969 | 8.969 | 2.042e-05 (0 of 2 outside) | 2.249 |
| sf_hot_1v89 | 0 | 35.15 (0 of 2 outside) | 35.15 (0 of 2 outside) | 9.542 | 9.542 | 2.095e-05 (0 of 2 outside) | 2.113 |
| fs_cold_1v71 | 0 | 28.68 (0 of 2 outside) | 28.68 (0 of 2 outside) | 8.38 | 8.38 | 2.742e-09 (0 of 2 outside) | 2.027 |
| fs_cold_1v89 | 0 | 29.64 (0 of 2 outside) | 29.64 (0 of 2 outside) | 9.089 | 9.089 | 2.877e-09 (0 of 2 outside) | 1.899 |
| fs_hot_1v71 | 0 | 36.03 (0 of 2 outside) | 36.03 (0 of 2 outside) | 9.647 | 9.647 | 3.558e-06 (0 of 2 outside) | 3.099 |
| fs_hot_1v89 | 0 | 36.92 (0 of 2 outside) | 36.92 (0 of 2 outside) | 10.29 missed | 10.29 | 3.67e-06 (0 of 2 outside) | 2.937 |
| ss_cold_low_rc | 0 | 33.73 (0 of 2 outside) | 33.73 (0 of 2 outside) | 8.899 | 8.899 | 3.495e-09 (0 of 2 outside) | 1.637 |
| ss_hot_low_rc | 0 | 43.62 (0 of 2 outside) | 43.62 (0 of 2 outside) | 10.8 missed | 10.8 | 3.812e-06 (0 of 2 outside) | 2.375 |
| ff_cold_high_rc | 0 | 23.77 (0 of 2 outside) | 23.77 (0 of 2 outside) | 7.993 | 7.993 | 2.422e-08 (0 of 2 outside) | 1.795 |
| ff_hot_high_rc | 0 | 29.58 (0 of 2 outside) | 29.58 (0 of 2 outside) | 8.831 | 8.831 | 1.81e-05 (0 of 2 outside) | 2.701 |

## testmode

Where a row reads more than one value (conditions, mismatch samples or both), the table gives the value that signoff judged worst, and signoff's count of values outside the limit follows it. This holds for testmode_iref.

| Corner | testmode_iref (uA) | testmode_open | testmode_leak (uA) | testmode_replica (%) |
|---|---|---|---|---|
| Limit | at least 20, at most 50 | at least 1 | at most 0.1 | at least -5, at most 5 |
| sf_cold_1v71 | 26.78 (0 of 2 outside) | 1 | 0.000174 | -0.2843 |
| sf_cold_1v89 | 27.94 (0 of 2 outside) | 1 | 1.102e-05 | -0.07143 |
| sf_hot_1v71 | 34.14 (0 of 2 outside) | 1 | 4.404e-05 | -0.197 |
| sf_hot_1v89 | 35.15 (0 of 2 outside) | 1 | 1.847e-05 | -0.07732 |
| fs_cold_1v71 | 28.68 (0 of 2 outside) | 1 | 0.0003868 | -0.2166 |
| fs_cold_1v89 | 29.64 (0 of 2 outside) | 1 | 1.335e-05 | -0.12 |
| fs_hot_1v71 | 36.03 (0 of 2 outside) | 1 | 5.91e-06 | -0.397 |
| fs_hot_1v89 | 36.92 (0 of 2 outside) | 1 | 5.07e-06 | -0.2454 |
| ss_cold_low_rc | 33.73 (0 of 2 outside) | 1 | 0.0001645 | -0.3775 |
| ss_hot_low_rc | 43.62 (0 of 2 outside) | 1 | 6.892e-05 | -0.2939 |
| ff_cold_high_rc | 23.77 (0 of 2 outside) | 1 | 2.197e-05 | -0.2262 |
| ff_hot_high_rc | 29.58 | 1 | 2.329e-05 | -0.3847 |

## powerdown

| Corner | pd_current (uA) | pd_current_hot (uA) | pd_rfout (V) | pd_test_pins (V) |
|---|---|---|---|---|
| Limit | at most 1 | at most 3 | at most 0.05 | at most 0.05 |
| sf_cold_1v71 | 0.000516 | 0.000516 | 1.671e-07 | 4.614e-05 |
| sf_cold_1v89 | 0.0006672 | 0.0006672 | 1.833e-07 | 7.697e-05 |
| sf_hot_1v71 | 0.1003 | 0.1003 | 2.462e-05 | 0.000173 |
| sf_hot_1v89 | 0.124 | 0.124 | 2.647e-05 | 0.0002051 |
| fs_cold_1v71 | 0.002599 | 0.002599 | 1.765e-07 | 4.606e-05 |
| fs_cold_1v89 | 0.002822 | 0.002822 | 2.2e-07 | 7.689e-05 |
| fs_hot_1v71 | 1.123 missed | 1.123 | 7.853e-05 | 9.117e-05 |
| fs_hot_1v89 | 1.169 missed | 1.169 | 0.0001016 | 0.0001223 |
| ss_cold_low_rc | 0.0003173 | 0.0003173 | 1.064e-07 | 4.401e-05 |
| ss_hot_low_rc | 0.03359 | 0.03359 | 2.773e-05 | 8.076e-05 |
| ff_cold_high_rc | 0.003341 | 0.003341 | 1.689e-06 | 4.938e-05 |
| ff_hot_high_rc | 1.674 missed | 1.674 | 0.001437 | 0.000252 |

## wakeup

| Corner | wakeup_idd (mA) | wakeup_idd_fast (mA) | wakeup_current (%) | wakeup_gain (dB) | shutdown_current (uA) |
|---|---|---|---|---|---|
| Limit | at least 4.5, at most 10 | at least 4.5, at most 15 | at least -2, at most 2 | at least -0.1, at most 0.1 | at most 10 |
| sf_cold_1v71 | 7.579 | 7.579 | 0 | -0.00145 | 6.496 |
| sf_cold_1v89 | 8.236 | 8.236 | 0.0004978 | -0.001382 | 6.511 |
| sf_hot_1v71 | 8.98 | 8.98 | -0.004677 | -0.001891 | 8.374 |
| sf_hot_1v89 | 9.554 | 9.554 | -0.004731 | -0.002007 | 8.097 |
| fs_cold_1v71 | 8.388 | 8.388 | -0.01001 | -0.001852 | 6.679 |
| fs_cold_1v89 | 9.097 | 9.097 | -0.004144 | -0.001772 | 7.177 |
| fs_hot_1v71 | 9.656 | 9.656 | -0.04899 | -0.002974 | 6.758 |
| fs_hot_1v89 | 10.3 missed | 10.3 | -0.03156 | -0.002737 | 7.32 |
| ss_cold_low_rc | 8.912 | 8.912 | -0.005352 | -0.001467 | 6.293 |
| ss_hot_low_rc | 10.81 missed | 10.81 | -0.009622 | -0.001905 | 7.576 |
| ff_cold_high_rc | 8.008 | 8.008 | -0.02196 | -0.001773 | 7.188 |
| ff_hot_high_rc | 8.844 | 8.844 | -0.02436 | -0.002453 | 9.983 |

## Misses

signoff judged 27 of the 672 values missed:

- tone_idd (at least 4.5, at most 10 mA) at fs_hot_1v89: 10.29 mA, met by tone_idd_fast on the same figure.
- tone_idd (at least 4.5, at most 10 mA) at ss_hot_low_rc: 10.8 mA, met by tone_idd_fast on the same figure.
- ac_idd (at least 4.5, at most 10 mA) at fs_hot_1v89: 10.29 mA, met by ac_idd_fast on the same figure.
- ac_idd (at least 4.5, at most 10 mA) at ss_hot_low_rc: 10.8 mA, met by ac_idd_fast on the same figure.
- noise_figure_typical (at most 3 dB) at sf_hot_1v71: 3.698 dB, a row that sign-off holds at tt alone, met by noise_figure and noise_figure_mismatch on the same figure.
- noise_figure_typical (at most 3 dB) at sf_hot_1v89: 3.58 dB, a row that sign-off holds at tt alone, met by noise_figure and noise_figure_mismatch on the same figure.
- noise_figure_typical (at most 3 dB) at fs_hot_1v71: 3.52 dB, a row that sign-off holds at tt alone, met by noise_figure and noise_figure_mismatch on the same figure.
- noise_figure_typical (at most 3 dB) at fs_hot_1v89: 3.414 dB, a row that sign-off holds at tt alone, met by noise_figure and noise_figure_mismatch on the same figure.
- noise_idd (at least 4.5, at most 10 mA) at fs_hot_1v89: 10.29 mA, met by noise_idd_fast on the same figure.
- noise_figure_typical (at most 3 dB) at ss_hot_low_rc: 3.625 dB, a row that sign-off holds at tt alone, met by noise_figure and noise_figure_mismatch on the same figure.
- noise_idd (at least 4.5, at most 10 mA) at ss_hot_low_rc: 10.8 mA, met by noise_idd_fast on the same figure.
- noise_figure_typical (at most 3 dB) at ff_hot_high_rc: 3.585 dB, a row that sign-off holds at tt alone, met by noise_figure and noise_figure_mismatch on the same figure.
- p1db_idd (at least 4.5, at most 10 mA) at fs_hot_1v89: 10.29 mA, met by p1db_idd_fast on the same figure.
- p1db_idd (at least 4.5, at most 10 mA) at ss_hot_low_rc: 10.8 mA, met by p1db_idd_fast on the same figure.
- detector_idd (at least 4.5, at most 10 mA) at sf_hot_1v89: 10.08 mA, met by detector_idd_fast on the same figure.
- detector_idd (at least 4.5, at most 10 mA) at fs_hot_1v71: 10.22 mA, met by detector_idd_fast on the same figure.
- detector_idd (at least 4.5, at most 10 mA) at fs_hot_1v89: 10.88 mA, met by detector_idd_fast on the same figure.
- detector_idd (at least 4.5, at most 10 mA) at ss_hot_low_rc: 11.43 mA, met by detector_idd_fast on the same figure.
- stability_idd (at least 4.5, at most 10 mA) at fs_hot_1v89: 10.29 mA, met by stability_idd_fast on the same figure.
- stability_idd (at least 4.5, at most 10 mA) at ss_hot_low_rc: 10.8 mA, met by stability_idd_fast on the same figure.
- startup_idd (at least 4.5, at most 10 mA) at fs_hot_1v89: 10.29 mA, met by startup_idd_fast on the same figure.
- startup_idd (at least 4.5, at most 10 mA) at ss_hot_low_rc: 10.8 mA, met by startup_idd_fast on the same figure.
- pd_current (at most 1 uA) at fs_hot_1v71: 1.123 uA, met by pd_current_hot on the same figure.
- pd_current (at most 1 uA) at fs_hot_1v89: 1.169 uA, met by pd_current_hot on the same figure.
- pd_current (at most 1 uA) at ff_hot_high_rc: 1.674 uA, met by pd_current_hot on the same figure.
- wakeup_idd (at least 4.5, at most 10 mA) at fs_hot_1v89: 10.3 mA, met by wakeup_idd_fast on the same figure.
- wakeup_idd (at least 4.5, at most 10 mA) at ss_hot_low_rc: 10.81 mA, met by wakeup_idd_fast on the same figure.
