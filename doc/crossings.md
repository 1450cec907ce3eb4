# Carrune crossing corners

The crossings are the split-process corners and the corners where the passives sit at the other extreme from the devices, which the five sign-off corners leave out. `make crossings` runs each bench below at each crossing with `signoff sim benches/crossings.toml`, outside CI, and `scripts/crossings.py` writes this page from what signoff printed. Every value, limit and verdict below is signoff's own, so the page is not a sign-off, and you rerun it with `make crossings`.

This page was written from 96 runs of `signoff sim` (948 simulations) on commit 6b89551, left in `build/crossings/` as one folder `BENCH_CORNER/` for each bench and corner with signoff's output beside it in `BENCH_CORNER.log`. The core and the detector pair are simulated from their extracted netlists and the other cells from their schematics.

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
| sf_cold_1v71 | 17.55 | 17.55 | 26.78 (0 of 2 outside) | 7.565 (0 of 2 outside) | 7.565 (0 of 2 outside) | 0.0007274 |
| sf_cold_1v89 | 17.72 | 17.72 | 27.94 (0 of 2 outside) | 8.222 (0 of 2 outside) | 8.222 (0 of 2 outside) | 0.000455 |
| sf_hot_1v71 | 17.44 | 17.44 | 34.14 (0 of 2 outside) | 8.969 (0 of 2 outside) | 8.968 (0 of 2 outside) | 0.01175 |
| sf_hot_1v89 | 17.61 | 17.61 | 35.15 (0 of 2 outside) | 9.542 (0 of 2 outside) | 9.541 (0 of 2 outside) | 0.01119 |
| fs_cold_1v71 | 17.61 | 17.61 | 28.68 (0 of 2 outside) | 8.38 (0 of 2 outside) | 8.379 (0 of 2 outside) | 0.00955 |
| fs_cold_1v89 | 17.75 | 17.75 | 29.64 (0 of 2 outside) | 9.089 (0 of 2 outside) | 9.088 (0 of 2 outside) | 0.008572 |
| fs_hot_1v71 | 17.36 | 17.36 | 36.04 (0 of 2 outside) | 9.649 (0 of 2 outside) | 9.639 (0 of 2 outside) | 0.1009 |
| fs_hot_1v89 | 17.53 | 17.53 | 36.93 (0 of 2 outside) | 10.29 (2 of 2 outside) missed | 10.29 (0 of 2 outside) | 0.0757 |
| ss_cold_low_rc | 17.16 | 17.16 | 33.73 (0 of 2 outside) | 8.899 (0 of 2 outside) | 8.899 (0 of 2 outside) | 0.0006462 |
| ss_hot_low_rc | 17.1 | 17.1 | 43.62 (0 of 2 outside) | 10.8 (2 of 2 outside) missed | 10.8 (0 of 2 outside) | 0.01289 |
| ff_cold_high_rc | 17.4 | 17.4 | 23.77 (0 of 2 outside) | 7.993 (0 of 2 outside) | 7.993 (0 of 2 outside) | 0.006782 |
| ff_hot_high_rc | 17.14 | 17.14 | 29.57 (0 of 2 outside) | 8.833 (0 of 2 outside) | 8.828 (0 of 2 outside) | 0.06601 |

## ac

Where a row reads more than one value (conditions, mismatch samples or both), the table gives the value that signoff judged worst, and signoff's count of values outside the limit follows it. This holds for ac_iref, ac_idd, ac_idd_fast, ac_rfout, ac_mn2_margin and ac_mnc_margin.

| Corner | gain (dB) | s11 (dB) | ac_iref (uA) | ac_idd (mA) | ac_idd_fast (mA) | ac_rfout (V) | ac_mn2_margin (V) | ac_mnc_margin (V) |
|---|---|---|---|---|---|---|---|---|
| Limit | at least 10 | at most -8 | at least 20, at most 50 | at least 4.5, at most 10 | at least 4.5, at most 15 | at least 0.55, at most 0.75 | at least 0.1 | at least 0.1 |
| sf_cold_1v71 | 16.11 | -12.05 | 26.78 (0 of 2 outside) | 7.565 (0 of 2 outside) | 7.565 (0 of 2 outside) | 0.6676 (0 of 6 outside) | 0.1403 (0 of 6 outside) | 0.3266 (0 of 6 outside) |
| sf_cold_1v89 | 16.3 | -12.09 | 27.94 (0 of 2 outside) | 8.222 (0 of 2 outside) | 8.222 (0 of 2 outside) | 0.6846 (0 of 6 outside) | 0.1502 (0 of 6 outside) | 0.3302 (0 of 6 outside) |
| sf_hot_1v71 | 15.7 | -11.36 | 34.14 (0 of 2 outside) | 8.969 (0 of 2 outside) | 8.969 (0 of 2 outside) | 0.6583 (0 of 6 outside) | 0.1623 (0 of 6 outside) | 0.1945 (0 of 6 outside) |
| sf_hot_1v89 | 15.91 | -11.65 | 35.15 (0 of 2 outside) | 9.542 (0 of 2 outside) | 9.542 (0 of 2 outside) | 0.6846 (0 of 6 outside) | 0.172 (0 of 6 outside) | 0.2054 (0 of 6 outside) |
| fs_cold_1v71 | 15.99 | -12.07 | 28.68 (0 of 2 outside) | 8.38 (0 of 2 outside) | 8.38 (0 of 2 outside) | 0.699 (0 of 6 outside) | 0.1525 (0 of 6 outside) | 0.3517 (0 of 6 outside) |
| fs_cold_1v89 | 16.17 | -12.05 | 29.64 (0 of 2 outside) | 9.089 (0 of 2 outside) | 9.089 (0 of 2 outside) | 0.7466 (0 of 6 outside) | 0.163 (0 of 6 outside) | 0.3849 (0 of 6 outside) |
| fs_hot_1v71 | 15.38 | -11.03 | 36.04 (0 of 2 outside) | 9.649 (0 of 2 outside) | 9.649 (0 of 2 outside) | 0.6636 (0 of 6 outside) | 0.1775 (0 of 6 outside) | 0.1933 (0 of 6 outside) |
| fs_hot_1v89 | 15.62 | -11.26 | 36.93 (0 of 2 outside) | 10.29 (2 of 2 outside) missed | 10.29 (0 of 2 outside) | 0.7347 (0 of 6 outside) | 0.1897 (0 of 6 outside) | 0.2501 (0 of 6 outside) |
| ss_cold_low_rc | 15.8 | -14.33 | 33.73 (0 of 2 outside) | 8.899 (0 of 2 outside) | 8.899 (0 of 2 outside) | 0.6937 (0 of 6 outside) | 0.1429 (0 of 6 outside) | 0.3417 (0 of 6 outside) |
| ss_hot_low_rc | 15.4 | -14.05 | 43.62 (0 of 2 outside) | 10.8 (2 of 2 outside) missed | 10.8 (0 of 2 outside) | 0.6367 (0 of 6 outside) | 0.1674 (0 of 6 outside) | 0.1618 (0 of 6 outside) |
| ff_cold_high_rc | 15.68 | -9.135 | 23.77 (0 of 2 outside) | 7.993 (0 of 2 outside) | 7.993 (0 of 2 outside) | 0.6711 (0 of 6 outside) | 0.1497 (0 of 6 outside) | 0.3295 (0 of 6 outside) |
| ff_hot_high_rc | 15.14 | -8.572 | 29.59 (0 of 2 outside) | 8.833 (0 of 2 outside) | 8.833 (0 of 2 outside) | 0.6582 (0 of 6 outside) | 0.1712 (0 of 6 outside) | 0.1994 (0 of 6 outside) |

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
| fs_hot_1v89 | 0.7248 to 0.7347 (0.00414) |
| ss_cold_low_rc | 0.6839 to 0.6937 (0.00338) |
| ss_hot_low_rc | 0.6367 to 0.6471 (0.0039) |
| ff_cold_high_rc | 0.6598 to 0.6711 (0.00503) |
| ff_hot_high_rc | 0.6478 to 0.6582 (0.00446) |

The spread of mn2_margin_v over the mismatch samples at each condition, as signoff printed it (lowest to highest, with the standard deviation):

| Corner | samples |
|---|---|
| sf_cold_1v71 | 0.1404 to 0.1568 (0.00542) |
| sf_cold_1v89 | 0.1502 to 0.167 (0.00556) |
| sf_hot_1v71 | 0.1623 to 0.1802 (0.00614) |
| sf_hot_1v89 | 0.172 to 0.1901 (0.0063) |
| fs_cold_1v71 | 0.1525 to 0.1699 (0.00567) |
| fs_cold_1v89 | 0.163 to 0.1807 (0.00578) |
| fs_hot_1v71 | 0.1775 to 0.1963 (0.00634) |
| fs_hot_1v89 | 0.1897 to 0.2087 (0.0065) |
| ss_cold_low_rc | 0.1429 to 0.1597 (0.00555) |
| ss_hot_low_rc | 0.1674 to 0.186 (0.0064) |
| ff_cold_high_rc | 0.1497 to 0.1664 (0.00546) |
| ff_hot_high_rc | 0.1712 to 0.1891 (0.00605) |

The spread of mnc_margin_v over the mismatch samples at each condition, as signoff printed it (lowest to highest, with the standard deviation):

| Corner | samples |
|---|---|
| sf_cold_1v71 | 0.3266 to 0.3392 (0.00495) |
| sf_cold_1v89 | 0.3302 to 0.3436 (0.00521) |
| sf_hot_1v71 | 0.1945 to 0.2094 (0.00508) |
| sf_hot_1v89 | 0.2054 to 0.2202 (0.00555) |
| fs_cold_1v71 | 0.3517 to 0.3645 (0.00416) |
| fs_cold_1v89 | 0.3849 to 0.3976 (0.00497) |
| fs_hot_1v71 | 0.1933 to 0.2099 (0.00572) |
| fs_hot_1v89 | 0.2501 to 0.2663 (0.00534) |
| ss_cold_low_rc | 0.3417 to 0.3541 (0.00417) |
| ss_hot_low_rc | 0.1618 to 0.1785 (0.00639) |
| ff_cold_high_rc | 0.3295 to 0.3419 (0.00515) |
| ff_hot_high_rc | 0.1994 to 0.2148 (0.00539) |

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
| fs_cold_1v89 | 2.307 | 2.307 | 29.64 (0 of 2 outside) | 9.089 (0 of 2 outside) | 9.089 (0 of 2 outside) | 2.337 (0 of 6 outside) |
| fs_hot_1v71 | 3.519 | 3.519 missed | 36.04 (0 of 2 outside) | 9.649 (0 of 2 outside) | 9.649 (0 of 2 outside) | 3.552 (0 of 6 outside) |
| fs_hot_1v89 | 3.413 | 3.413 missed | 36.93 (0 of 2 outside) | 10.29 (2 of 2 outside) missed | 10.29 (0 of 2 outside) | 3.444 (0 of 6 outside) |
| ss_cold_low_rc | 2.567 | 2.567 | 33.73 (0 of 2 outside) | 8.899 (0 of 2 outside) | 8.899 (0 of 2 outside) | 2.599 (0 of 6 outside) |
| ss_hot_low_rc | 3.625 | 3.625 missed | 43.62 (0 of 2 outside) | 10.8 (2 of 2 outside) missed | 10.8 (0 of 2 outside) | 3.654 (0 of 6 outside) |
| ff_cold_high_rc | 2.367 | 2.367 | 23.77 (0 of 2 outside) | 7.993 (0 of 2 outside) | 7.993 (0 of 2 outside) | 2.4 (0 of 6 outside) |
| ff_hot_high_rc | 3.585 | 3.585 missed | 29.59 (0 of 2 outside) | 8.833 (0 of 2 outside) | 8.833 (0 of 2 outside) | 3.618 (0 of 6 outside) |

The spread of nf_db over the mismatch samples at each condition, as signoff printed it (lowest to highest, with the standard deviation):

| Corner | samples |
|---|---|
| sf_cold_1v71 | 2.493 to 2.588 (0.0347) |
| sf_cold_1v89 | 2.39 to 2.475 (0.0312) |
| sf_hot_1v71 | 3.636 to 3.734 (0.0353) |
| sf_hot_1v89 | 3.523 to 3.614 (0.0329) |
| fs_cold_1v71 | 2.346 to 2.431 (0.0311) |
| fs_cold_1v89 | 2.259 to 2.337 (0.0284) |
| fs_hot_1v71 | 3.461 to 3.552 (0.0331) |
| fs_hot_1v89 | 3.358 to 3.444 (0.031) |
| ss_cold_low_rc | 2.518 to 2.599 (0.0288) |
| ss_hot_low_rc | 3.573 to 3.654 (0.0281) |
| ff_cold_high_rc | 2.313 to 2.4 (0.0324) |
| ff_hot_high_rc | 3.524 to 3.618 (0.0353) |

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
| fs_hot_1v71 | -12.2 | 36.04 (0 of 2 outside) | 9.649 (0 of 2 outside) | 9.649 (0 of 2 outside) |
| fs_hot_1v89 | -11.43 | 36.93 (0 of 2 outside) | 10.29 (2 of 2 outside) missed | 10.29 (0 of 2 outside) |
| ss_cold_low_rc | -9.999 | 33.73 (0 of 2 outside) | 8.899 (0 of 2 outside) | 8.899 (0 of 2 outside) |
| ss_hot_low_rc | -11.86 | 43.62 (0 of 2 outside) | 10.8 (2 of 2 outside) missed | 10.8 (0 of 2 outside) |
| ff_cold_high_rc | -11.12 | 23.77 (0 of 2 outside) | 7.993 (0 of 2 outside) | 7.993 (0 of 2 outside) |
| ff_hot_high_rc | -11.84 | 29.59 (0 of 2 outside) | 8.833 (0 of 2 outside) | 8.833 (0 of 2 outside) |

## detector

Where a row reads more than one value (conditions, mismatch samples or both), the table gives the value that signoff judged worst, and signoff's count of values outside the limit follows it. This holds for detector_gain, detector_iref, detector_idd, detector_idd_fast, detector_compression and detector_gain_crossing.

| Corner | detector_gain (dB) | detector_iref (uA) | detector_idd (mA) | detector_idd_fast (mA) | detector_compression (dB) | detector_gain_crossing (dB) |
|---|---|---|---|---|---|---|
| Limit | at least -1, at most 1 | at least 20, at most 50 | at least 4.5, at most 10 | at least 4.5, at most 15 | at least -0.15, at most 0.15 | at least -0.8, at most 0.8 |
| sf_cold_1v71 | 0.4467 (0 of 60 outside) | 26.31 (0 of 60 outside) | 8.114 (0 of 60 outside) | 7.351 (0 of 60 outside) | -0.02342 (0 of 60 outside) | 0.4467 (0 of 60 outside) |
| sf_cold_1v89 | 0.6358 (0 of 60 outside) | 27.46 (0 of 60 outside) | 8.795 (0 of 60 outside) | 7.999 (0 of 60 outside) | -0.01892 (0 of 60 outside) | 0.6358 (0 of 60 outside) |
| sf_hot_1v71 | -0.1778 (0 of 60 outside) | 33.66 (0 of 60 outside) | 9.492 (0 of 60 outside) | 8.798 (0 of 60 outside) | -0.05592 (0 of 60 outside) | -0.1778 (0 of 60 outside) |
| sf_hot_1v89 | 0.1788 (0 of 60 outside) | 35.86 (0 of 60 outside) | 10.08 (6 of 60 outside) missed | 9.364 (0 of 60 outside) | -0.04785 (0 of 60 outside) | 0.1788 (0 of 60 outside) |
| fs_cold_1v71 | 0.5226 (0 of 60 outside) | 28.26 (0 of 60 outside) | 8.992 (0 of 60 outside) | 8.175 (0 of 60 outside) | -0.03108 (0 of 60 outside) | 0.5226 (0 of 60 outside) |
| fs_cold_1v89 | 0.6861 (0 of 60 outside) | 29.21 (0 of 60 outside) | 9.725 (0 of 60 outside) | 8.875 (0 of 60 outside) | -0.02813 (0 of 60 outside) | 0.6861 (0 of 60 outside) |
| fs_hot_1v71 | -0.2304 (0 of 60 outside) | 36.62 (0 of 60 outside) | 10.22 (9 of 60 outside) missed | 10.22 (0 of 60 outside) | -0.07579 (0 of 60 outside) | -0.2304 (0 of 60 outside) |
| fs_hot_1v89 | -0.08654 (0 of 60 outside) | 37.52 (0 of 60 outside) | 10.89 (60 of 60 outside) missed | 10.89 (0 of 60 outside) | -0.05161 (0 of 60 outside) | -0.08654 (0 of 60 outside) |
| ss_cold_low_rc | 0.6379 (0 of 60 outside) | 33.2 (0 of 60 outside) | 9.545 (0 of 60 outside) | 8.668 (0 of 60 outside) | -0.02264 (0 of 60 outside) | 0.6379 (0 of 60 outside) |
| ss_hot_low_rc | 0.1905 (0 of 60 outside) | 44.42 (0 of 60 outside) | 11.43 (60 of 60 outside) missed | 11.43 (0 of 60 outside) | -0.08477 (0 of 60 outside) | 0.1905 (0 of 60 outside) |
| ff_cold_high_rc | -0.1255 (0 of 60 outside) | 23.4 (0 of 60 outside) | 8.522 (0 of 60 outside) | 7.802 (0 of 60 outside) | -0.02503 (0 of 60 outside) | -0.1255 (0 of 60 outside) |
| ff_hot_high_rc | -0.6059 (0 of 60 outside) | 29.21 (0 of 60 outside) | 9.315 (0 of 60 outside) | 8.683 (0 of 60 outside) | -0.05691 (0 of 60 outside) | -0.6059 (0 of 60 outside) |

The spread of gain_error_db over the mismatch samples at each condition, as signoff printed it (lowest to highest, with the standard deviation):

| Corner | pin_dbm=-30.0 | pin_dbm=-26.0 | pin_dbm=-22.0 |
|---|---|---|---|
| sf_cold_1v71 | 0.2378 to 0.3907 (0.0388) | 0.2987 to 0.4347 (0.0358) | 0.306 to 0.4467 (0.0383) |
| sf_cold_1v89 | 0.4115 to 0.5546 (0.0375) | 0.4823 to 0.6131 (0.0347) | 0.4965 to 0.6358 (0.0371) |
| sf_hot_1v71 | -0.1778 to -0.05325 (0.0321) | -0.1299 to 0.01435 (0.037) | -0.1154 to 0.01064 (0.035) |
| sf_hot_1v89 | -0.01849 to 0.1011 (0.0313) | 0.02252 to 0.1487 (0.0333) | 0.06091 to 0.1788 (0.034) |
| fs_cold_1v71 | 0.3419 to 0.4794 (0.0372) | 0.3814 to 0.5125 (0.0364) | 0.3823 to 0.5226 (0.0393) |
| fs_cold_1v89 | 0.4924 to 0.6225 (0.0357) | 0.5362 to 0.6616 (0.0346) | 0.5497 to 0.6861 (0.037) |
| fs_hot_1v71 | -0.2303 to -0.1001 (0.0332) | -0.1734 to -0.04162 (0.0344) | -0.1896 to -0.07209 (0.0324) |
| fs_hot_1v89 | -0.08654 to 0.03334 (0.0318) | -0.05297 to 0.06618 (0.0321) | -0.03358 to 0.08477 (0.0319) |
| ss_cold_low_rc | 0.3917 to 0.5604 (0.0422) | 0.4381 to 0.6145 (0.0442) | 0.4748 to 0.6379 (0.0419) |
| ss_hot_low_rc | -0.001649 to 0.1344 (0.0352) | 0.04427 to 0.1905 (0.0364) | 0.0465 to 0.1838 (0.0375) |
| ff_cold_high_rc | -0.1255 to -0.0003267 (0.0313) | -0.123 to 0.001464 (0.0322) | -0.1129 to 0.006243 (0.0313) |
| ff_hot_high_rc | -0.6059 to -0.5045 (0.0277) | -0.5607 to -0.4521 (0.0299) | -0.5566 to -0.4564 (0.0289) |

The spread of iref_ua over the mismatch samples at each condition, as signoff printed it (lowest to highest, with the standard deviation):

| Corner | pin_dbm=-30.0 | pin_dbm=-26.0 | pin_dbm=-22.0 |
|---|---|---|---|
| sf_cold_1v71 | 26.31 to 27.5 (0.303) | 26.31 to 27.5 (0.303) | 26.31 to 27.5 (0.303) |
| sf_cold_1v89 | 27.46 to 28.69 (0.31) | 27.46 to 28.69 (0.31) | 27.46 to 28.69 (0.31) |
| sf_hot_1v71 | 33.66 to 34.84 (0.297) | 33.66 to 34.84 (0.297) | 33.66 to 34.84 (0.297) |
| sf_hot_1v89 | 34.66 to 35.86 (0.3) | 34.66 to 35.86 (0.3) | 34.66 to 35.86 (0.3) |
| fs_cold_1v71 | 28.26 to 29.27 (0.296) | 28.26 to 29.27 (0.296) | 28.26 to 29.27 (0.296) |
| fs_cold_1v89 | 29.21 to 30.24 (0.297) | 29.21 to 30.24 (0.297) | 29.21 to 30.24 (0.297) |
| fs_hot_1v71 | 35.6 to 36.62 (0.294) | 35.6 to 36.62 (0.294) | 35.6 to 36.62 (0.294) |
| fs_hot_1v89 | 36.48 to 37.52 (0.295) | 36.48 to 37.52 (0.295) | 36.48 to 37.52 (0.295) |
| ss_cold_low_rc | 33.2 to 34.54 (0.355) | 33.2 to 34.54 (0.355) | 33.2 to 34.54 (0.355) |
| ss_hot_low_rc | 43.04 to 44.42 (0.36) | 43.04 to 44.42 (0.36) | 43.04 to 44.42 (0.36) |
| ff_cold_high_rc | 23.4 to 24.31 (0.253) | 23.4 to 24.31 (0.253) | 23.4 to 24.31 (0.253) |
| ff_hot_high_rc | 29.2 to 30.12 (0.247) | 29.2 to 30.12 (0.247) | 29.2 to 30.12 (0.247) |

The spread of idd_ma over the mismatch samples at each condition, as signoff printed it (lowest to highest, with the standard deviation):

| Corner | pin_dbm=-30.0 | pin_dbm=-26.0 | pin_dbm=-22.0 |
|---|---|---|---|
| sf_cold_1v71 | 7.351 to 8.114 (0.218) | 7.351 to 8.114 (0.218) | 7.351 to 8.114 (0.218) |
| sf_cold_1v89 | 7.999 to 8.795 (0.228) | 7.999 to 8.795 (0.228) | 7.999 to 8.795 (0.228) |
| sf_hot_1v71 | 8.798 to 9.492 (0.192) | 8.798 to 9.492 (0.192) | 8.798 to 9.492 (0.192) |
| sf_hot_1v89 | 9.364 to 10.08 (0.199) | 9.364 to 10.08 (0.199) | 9.364 to 10.08 (0.199) |
| fs_cold_1v71 | 8.175 to 8.992 (0.232) | 8.175 to 8.992 (0.232) | 8.175 to 8.992 (0.232) |
| fs_cold_1v89 | 8.875 to 9.725 (0.243) | 8.875 to 9.725 (0.243) | 8.875 to 9.725 (0.243) |
| fs_hot_1v71 | 9.485 to 10.22 (0.203) | 9.485 to 10.22 (0.203) | 9.485 to 10.22 (0.203) |
| fs_hot_1v89 | 10.12 to 10.89 (0.212) | 10.12 to 10.89 (0.212) | 10.12 to 10.89 (0.212) |
| ss_cold_low_rc | 8.668 to 9.545 (0.245) | 8.668 to 9.545 (0.245) | 8.668 to 9.545 (0.245) |
| ss_hot_low_rc | 10.61 to 11.43 (0.221) | 10.61 to 11.43 (0.221) | 10.61 to 11.43 (0.221) |
| ff_cold_high_rc | 7.802 to 8.522 (0.209) | 7.802 to 8.522 (0.209) | 7.802 to 8.522 (0.209) |
| ff_hot_high_rc | 8.683 to 9.315 (0.178) | 8.683 to 9.315 (0.178) | 8.683 to 9.315 (0.178) |

The spread of compression_db over the mismatch samples at each condition, as signoff printed it (lowest to highest, with the standard deviation):

| Corner | pin_dbm=-30.0 | pin_dbm=-26.0 | pin_dbm=-22.0 |
|---|---|---|---|
| sf_cold_1v71 | -0.00307 to -0.00222 (0.00024) | -0.008953 to -0.007842 (0.000319) | -0.02342 to -0.01813 (0.00147) |
| sf_cold_1v89 | -0.002326 to -0.001181 (0.000294) | -0.007513 to -0.006589 (0.00024) | -0.01892 to -0.01515 (0.001) |
| sf_hot_1v71 | -0.005188 to -0.004024 (0.00032) | -0.01984 to -0.0119 (0.00187) | -0.05592 to -0.0426 (0.003) |
| sf_hot_1v89 | -0.004482 to -0.003491 (0.000263) | -0.01655 to -0.008066 (0.00215) | -0.04785 to -0.03684 (0.00273) |
| fs_cold_1v71 | -0.004765 to -0.004078 (0.00015) | -0.01126 to -0.01056 (0.000215) | -0.03108 to -0.02807 (0.00103) |
| fs_cold_1v89 | -0.004173 to -0.00351 (0.000172) | -0.01025 to -0.009628 (0.000206) | -0.02813 to -0.02558 (0.000772) |
| fs_hot_1v71 | -0.00857 to -0.007239 (0.000374) | -0.02745 to -0.02175 (0.00151) | -0.07579 to -0.0625 (0.00321) |
| fs_hot_1v89 | -0.006745 to -0.006202 (0.000146) | -0.01646 to -0.01554 (0.000262) | -0.05161 to -0.04351 (0.00226) |
| ss_cold_low_rc | -0.003114 to -0.002803 (9.87e-05) | -0.008713 to -0.007448 (0.000366) | -0.02264 to -0.02021 (0.000747) |
| ss_hot_low_rc | -0.01122 to -0.006595 (0.00109) | -0.03057 to -0.02009 (0.00259) | -0.08477 to -0.05822 (0.00626) |
| ff_cold_high_rc | -0.004518 to -0.003733 (0.000214) | -0.008497 to -0.006728 (0.000459) | -0.02503 to -0.02029 (0.00142) |
| ff_hot_high_rc | -0.00584 to -0.004888 (0.00029) | -0.02043 to -0.01265 (0.0021) | -0.05692 to -0.04822 (0.00199) |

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
| fs_hot_1v71 | 3.015 | 0.9147 | 36.04 (0 of 2 outside) | 9.649 (0 of 2 outside) | 9.649 (0 of 2 outside) | 0.6598 |
| fs_hot_1v89 | 2.952 | 0.9129 | 36.93 (0 of 2 outside) | 10.29 (2 of 2 outside) missed | 10.29 (0 of 2 outside) | 0.7321 |
| ss_cold_low_rc | 2.772 | 0.905 | 33.73 (0 of 2 outside) | 8.899 (0 of 2 outside) | 8.899 (0 of 2 outside) | 0.6903 |
| ss_hot_low_rc | 2.82 | 0.913 | 43.62 (0 of 2 outside) | 10.8 (2 of 2 outside) missed | 10.8 (0 of 2 outside) | 0.6429 |
| ff_cold_high_rc | 2.958 | 0.8931 | 23.77 (0 of 2 outside) | 7.993 (0 of 2 outside) | 7.993 (0 of 2 outside) | 0.6662 |
| ff_hot_high_rc | 3.065 | 0.9036 | 29.59 (0 of 2 outside) | 8.833 (0 of 2 outside) | 8.833 (0 of 2 outside) | 0.6543 |

## startup

Where a row reads more than one value (conditions, mismatch samples or both), the table gives the value that signoff judged worst, and signoff's count of values outside the limit follows it. This holds for startup_current, startup_iref and startup_leg.

| Corner | startup (us) | startup_current (uA) | startup_iref (uA) | startup_idd (mA) | startup_idd_fast (mA) | startup_leg (%) | startup_fast (us) |
|---|---|---|---|---|---|---|---|
| Limit | at most 10 | at least 5 | at least 20, at most 50 | at least 4.5, at most 10 | at least 4.5, at most 15 | at most 1 | at most 10 |
| sf_cold_1v71 | 0 | 26.78 (0 of 2 outside) | 26.78 (0 of 2 outside) | 7.565 | 7.565 | 3.242e-08 (0 of 2 outside) | 1.403 |
| sf_cold_1v89 | 0 | 27.94 (0 of 2 outside) | 27.94 (0 of 2 outside) | 8.222 | 8.222 | 3.359e-08 (0 of 2 outside) | 1.301 |
| sf_hot_1v71 | 0 | 34.14 (0 of 2 outside) | 34.14 (0 of 2 outside) | 8.969 | 8.969 | 2.042e-05 (0 of 2 outside) | 2.255 |
| sf_hot_1v89 | 0 | 35.15 (0 of 2 outside) | 35.15 (0 of 2 outside) | 9.542 | 9.542 | 2.095e-05 (0 of 2 outside) | 2.117 |
| fs_cold_1v71 | 0 | 28.68 (0 of 2 outside) | 28.68 (0 of 2 outside) | 8.38 | 8.38 | 2.742e-09 (0 of 2 outside) | 2.031 |
| fs_cold_1v89 | 0 | 29.64 (0 of 2 outside) | 29.64 (0 of 2 outside) | 9.089 | 9.089 | 2.877e-09 (0 of 2 outside) | 1.907 |
| fs_hot_1v71 | 0 | 36.04 (0 of 2 outside) | 36.04 (0 of 2 outside) | 9.649 | 9.649 | 3.557e-06 (0 of 2 outside) | 3.107 |
| fs_hot_1v89 | 0 | 36.93 (0 of 2 outside) | 36.93 (0 of 2 outside) | 10.29 missed | 10.29 | 3.669e-06 (0 of 2 outside) | 2.947 |
| ss_cold_low_rc | 0 | 33.73 (0 of 2 outside) | 33.73 (0 of 2 outside) | 8.899 | 8.899 | 3.495e-09 (0 of 2 outside) | 1.637 |
| ss_hot_low_rc | 0 | 43.62 (0 of 2 outside) | 43.62 (0 of 2 outside) | 10.8 missed | 10.8 | 3.812e-06 (0 of 2 outside) | 2.379 |
| ff_cold_high_rc | 0 | 23.77 (0 of 2 outside) | 23.77 (0 of 2 outside) | 7.993 | 7.993 | 2.422e-08 (0 of 2 outside) | 1.799 |
| ff_hot_high_rc | 0 | 29.59 | 29.59 | 8.833 | 8.833 | 1.81e-05 (0 of 2 outside) | 2.711 |

## testmode

Where a row reads more than one value (conditions, mismatch samples or both), the table gives the value that signoff judged worst, and signoff's count of values outside the limit follows it. This holds for testmode_iref.

| Corner | testmode_iref (uA) | testmode_open | testmode_leak (uA) | testmode_replica (%) |
|---|---|---|---|---|
| Limit | at least 20, at most 50 | at least 1 | at most 0.1 | at least -5, at most 5 |
| sf_cold_1v71 | 26.78 (0 of 2 outside) | 1 | 0.0002322 | -0.2843 |
| sf_cold_1v89 | 27.94 (0 of 2 outside) | 1 | 5.22e-06 | -0.07143 |
| sf_hot_1v71 | 34.14 (0 of 2 outside) | 1 | 5.917e-05 | -0.197 |
| sf_hot_1v89 | 35.15 (0 of 2 outside) | 1 | 2.237e-05 | -0.07732 |
| fs_cold_1v71 | 28.68 (0 of 2 outside) | 1 | 9.402e-05 | -0.2166 |
| fs_cold_1v89 | 29.64 (0 of 2 outside) | 1 | 3.949e-05 | -0.12 |
| fs_hot_1v71 | 36.04 (0 of 2 outside) | 1 | 2.59e-06 | -0.3971 |
| fs_hot_1v89 | 36.93 (0 of 2 outside) | 1 | 6.29e-06 | -0.2454 |
| ss_cold_low_rc | 33.73 (0 of 2 outside) | 1 | 0.0003578 | -0.3775 |
| ss_hot_low_rc | 43.62 (0 of 2 outside) | 1 | 1.237e-05 | -0.2939 |
| ff_cold_high_rc | 23.77 (0 of 2 outside) | 1 | 6.01e-06 | -0.2262 |
| ff_hot_high_rc | 29.59 | 1 | 2.901e-05 | -0.3847 |

## Misses

signoff judged 22 of the 564 values missed:

- tone_idd (at least 4.5, at most 10 mA) at fs_hot_1v89: 10.29 mA, met by tone_idd_fast on the same figure.
- tone_idd (at least 4.5, at most 10 mA) at ss_hot_low_rc: 10.8 mA, met by tone_idd_fast on the same figure.
- ac_idd (at least 4.5, at most 10 mA) at fs_hot_1v89: 10.29 mA, met by ac_idd_fast on the same figure.
- ac_idd (at least 4.5, at most 10 mA) at ss_hot_low_rc: 10.8 mA, met by ac_idd_fast on the same figure.
- noise_figure_typical (at most 3 dB) at sf_hot_1v71: 3.698 dB, a row that sign-off holds at tt alone, met by noise_figure and noise_figure_mismatch on the same figure.
- noise_figure_typical (at most 3 dB) at sf_hot_1v89: 3.58 dB, a row that sign-off holds at tt alone, met by noise_figure and noise_figure_mismatch on the same figure.
- noise_figure_typical (at most 3 dB) at fs_hot_1v71: 3.519 dB, a row that sign-off holds at tt alone, met by noise_figure and noise_figure_mismatch on the same figure.
- noise_figure_typical (at most 3 dB) at fs_hot_1v89: 3.413 dB, a row that sign-off holds at tt alone, met by noise_figure and noise_figure_mismatch on the same figure.
- noise_idd (at least 4.5, at most 10 mA) at fs_hot_1v89: 10.29 mA, met by noise_idd_fast on the same figure.
- noise_figure_typical (at most 3 dB) at ss_hot_low_rc: 3.625 dB, a row that sign-off holds at tt alone, met by noise_figure and noise_figure_mismatch on the same figure.
- noise_idd (at least 4.5, at most 10 mA) at ss_hot_low_rc: 10.8 mA, met by noise_idd_fast on the same figure.
- noise_figure_typical (at most 3 dB) at ff_hot_high_rc: 3.585 dB, a row that sign-off holds at tt alone, met by noise_figure and noise_figure_mismatch on the same figure.
- p1db_idd (at least 4.5, at most 10 mA) at fs_hot_1v89: 10.29 mA, met by p1db_idd_fast on the same figure.
- p1db_idd (at least 4.5, at most 10 mA) at ss_hot_low_rc: 10.8 mA, met by p1db_idd_fast on the same figure.
- detector_idd (at least 4.5, at most 10 mA) at sf_hot_1v89: 10.08 mA, met by detector_idd_fast on the same figure.
- detector_idd (at least 4.5, at most 10 mA) at fs_hot_1v71: 10.22 mA, met by detector_idd_fast on the same figure.
- detector_idd (at least 4.5, at most 10 mA) at fs_hot_1v89: 10.89 mA, met by detector_idd_fast on the same figure.
- detector_idd (at least 4.5, at most 10 mA) at ss_hot_low_rc: 11.43 mA, met by detector_idd_fast on the same figure.
- stability_idd (at least 4.5, at most 10 mA) at fs_hot_1v89: 10.29 mA, met by stability_idd_fast on the same figure.
- stability_idd (at least 4.5, at most 10 mA) at ss_hot_low_rc: 10.8 mA, met by stability_idd_fast on the same figure.
- startup_idd (at least 4.5, at most 10 mA) at fs_hot_1v89: 10.29 mA, met by startup_idd_fast on the same figure.
- startup_idd (at least 4.5, at most 10 mA) at ss_hot_low_rc: 10.8 mA, met by startup_idd_fast on the same figure.
