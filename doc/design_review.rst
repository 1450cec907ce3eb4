Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. Findings R1 to R9 come from that round and the plan was changed for each. Cases C1 to C4 come from a second reading of the plan, and each was checked against the circuit as built. Every run named below exists as printed figures in the named bench of ``signoff/carrune.toml``. All figures come from schematic netlists, because no block is drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - R1
     - Rin follows the res_high_po sheet under a constant-gm bias, so 20 log10 abs(1 + Γ) spreads from -0.9 to +0.7 dB between ff_cold and ss_hot and a fixed match constant cannot hold the ±1.0 dB detector row.
     - blocker
     - The core's Rin is set as much by the device currents as by RF, and the beta multiplier runs in weak-to-moderate inversion, so Rin stays within 44 to 50 ohm over the corners and the match term within -0.17 to +0.20 dB. The match constant is the midpoint of those extremes (+0.01 dB). The detector pair's own error (the remainder) stays within 0.03 dB under mismatch.
     - ``detector`` bench at all four corners, -30, -26 and -22 dBm, six mismatch samples: ``gain_error_db``, ``match_term_db``, ``compression_db``, ``remainder_db``. ``ac`` bench: ``rin_1g``, ``rin_2g``, ``match_1g_db``, ``match_2g_db``.
   * - R2
     - MF's quiescent current is below the signal current it must carry (gm2 times vX), so it cuts off near -20 dBm.
     - major
     - MF runs near 3 mA and MN2 near 55 mS, which cancels only part of MN1's noise (see ``doc/notes/cancellation-vs-compression.md``). MF's least current at -20 dBm stays at or above 50% of its mean at every corner (63% at tt, 50% at ss_cold).
     - ``p1db`` bench: ``mf_least_ma``, ``mf_mean_ma`` and the gain curve (``curve:`` lines) at every corner, row ``p1db``.
   * - R3
     - Bias and current-source noise reach RFOUT through the mirror ratio and push the noise figure toward 6.7 dB.
     - major
     - VBP is filtered by 25 kohm and 5.9 pF to VDD, VBN, VBF and VBC by about 20 kohm and 2 to 2.6 pF. MPB is a pfet_01v8_lvt at L = 0.5 um and gm/Id near 5.
     - ``noise`` bench at every corner: ``nf_db`` and the share of F - 1 for each core device (``share_*``), with ``share_rest`` for the bias and test blocks.
   * - R4
     - MN2's Miller capacitance on X (about eight times Cgd) pushes S11 at 2 GHz past -8 dB at ss_hot.
     - major
     - MNC cascodes MN2, so its Miller factor stays near two.
     - ``ac`` bench: ``s11_2g_db`` and ``cin_2g_ff`` at every corner, row ``s11``.
   * - R5
     - With a plain nfet_01v8 follower, VBF would need to exceed the 1.71 V supply to hold RFOUT at 0.75 V at ss_cold.
     - major
     - MF is an nfet_01v8_lvt in its own p-well tied to RFOUT, and the VBF replica sits on a level that tracks the reference's VGS, which keeps RFOUT between 0.57 and 0.72 V. The feed of the VBF replica keeps 0.17 V at the slow corners.
     - ``ac`` bench operating point: ``vbf_v``, ``rfout_v``, ``mf_vgs_v``, ``vbf_feed_vsd_v`` at every corner, own row ``ac_rfout``.
   * - R6
     - A DC-coupled 50-ohm port at RFOUT moves the operating point, so K would describe another circuit.
     - major
     - Both ports are DC-blocked (10 nF), and the mixer's 2 kohm keeps its DC path through a 100 µH choke.
     - ``stability`` bench: ``rfout_v`` and ``mf_ma`` from its operating point, own row ``stability_rfout``, and rows ``stability`` and ``stability_delta``.
   * - R7
     - A partial or dead bias can pass the start-up rows, and benches that start from an operating point can pass on a dead bias.
     - major
     - Every bench prints the reference and supply currents from a supply-ramp transient, and the RF benches print them again from their operating point, each held in a window by an own row. The start-up bench runs a 1 ms and a 1 µs ramp.
     - ``startup`` bench: ``settle_us``, ``settle_fast_us``, ``ibias_ua``, ``start_leg_pct``. Own rows ``*_iref`` and ``*_idd``. Planted fault ``startup_pullup_gate`` fails ``chain_typical``.
   * - R8
     - The output pole was placed above 3 GHz on a wrong basis, and lies at 1.9 to 2.7 GHz.
     - minor
     - Basis restated. The output impedance is 58 to 69 ohm and the 2 GHz gain stays above 15 dB at every corner.
     - ``ac`` bench: ``zo_1g``, ``zo_2g``, ``gain_2g_db``.
   * - R9
     - The power table counted MF twice and left out the 2 kohm load.
     - minor
     - Table restated from simulation.
     - ``power`` bench: ``normal_mw``, ``detector_mw``, ``power_mw``.
   * - C1
     - The plan gives no source temperature for the noise figure, so a bench that divides by the noise of the 50-ohm resistor at 85 C reads 0.5 dB low.
     - major
     - The port resistor is noiseless, and F is referred to 4kTRs at 290 K at every corner.
     - ``noise_pad`` bench, a 6 dB attenuator whose noise figure at the corner temperature is known, own row ``noise_calibration`` (within 0.02 dB at every corner).
   * - C2
     - The core is drawn as two blocks, so the wiring between them and the well spacing of MF's deep n-well to MP1's n-well are never extracted.
     - major
     - Not built yet. The layout of ``lna_core`` as one Magic script with its own analog configuration is on the pending list.
     - Pending ``layout_lna_core``.
   * - C3
     - The plan's worst-corner P1dB of -18 dBm compresses the -22 dBm detector level by 0.38 dB, which breaks the detector budget.
     - major
     - The core's P1dB is -12 dBm at tt and -15.1 dBm at ss_hot, where RFOUT sits low and the cascode loses headroom. The compression term at the detector levels is held by an own row, which is met at three corners and missed at ss_hot (-0.24 dB), so it stands in the pending list.
     - ``detector`` bench ``compression_db``, own row ``detector_compression`` (within ±0.15 dB).
   * - C4
     - Bias test mode and open mode pins are never simulated, so a missing replica path or pull-down passes every row.
     - major
     - The test-mode bench runs both cases at every corner.
     - ``testmode`` bench: ``open_normal``, ``enable_v`` and ``leak_ua`` with both pins open, ``replica_ua`` and ``replica_error_pct`` in bias mode with 0.9 V forced on ATEST_A. Own rows ``testmode_open``, ``testmode_leak``, ``testmode_replica``.
