Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. Findings R1 to R9 come from that round and the plan was changed for each. Cases C1 to C4 come from a second reading of the plan. Findings F1 to F5 come from the review of the first circuit as built, and P1 to P5 from the review of the plan for the drawn core. Every run named below exists as printed figures in the named bench of ``signoff/carrune.toml`` or ``signoff/lna_core.toml``. Unless a row says otherwise, the figures come from ``signoff run signoff/carrune.toml`` with the core extracted from its layout and the other blocks as schematics. Device-level figures come from ``signoff sim signoff/carrune.toml devices --schematic``, because the extracted core's devices cannot be probed by name.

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
     - The core's Rin is set as much by the device currents as by RF, so Rin at 1 GHz stays within 44 to 52 ohm over the five corners. Taken at the source's side of the 100 pF block (F1), the match term spans -0.06 dB (ff_cold) to +0.50 dB (ss_hot), and the detector pair adds up to +0.3 dB at the cold corners. The constant Cmatch = +0.08 dB centres the whole error, and the detector-derived gain is within -0.36 to +0.35 dB of the .ac gain over five corners, three levels and six samples. At the crossing corners it reached 1.12 dB at ss, -20 C, low R with the midpoint of the match term alone as the constant, and 0.98 dB with the centred one.
     - ``detector`` bench at all five corners, -30, -26 and -22 dBm, six mismatch samples: ``gain_error_db``, ``match_term_db``, ``compression_db``, ``remainder_db``. ``ac`` bench: ``rin_1g``, ``rin_2g``, ``match_1g_db``, ``match_2g_db``.
   * - R2
     - MF's quiescent current is below the signal current it must carry (gm2 times vX), so it cuts off near -20 dBm.
     - major
     - MF runs near 3.3 mA and MN2 near 65 mS at tt, which cancels only part of MN1's noise (see ``doc/notes/cancellation-vs-compression.md``). MF never cuts off at -20 dBm: its least current is 51% of its mean at tt and 35% at ss_cold, below the plan's factor of two, because MPB now carries a third of MN2's current. The input 1 dB point is -12.6 dBm or better at every corner.
     - ``devices`` bench (schematic): ``mf_least_ma``, ``mf_mean_ma``. ``p1db`` bench and row ``p1db`` at every corner.
   * - R3
     - Bias and current-source noise reach RFOUT through the mirror ratio and push the noise figure toward 6.7 dB.
     - major
     - VBP is filtered by 25 kohm and 5.9 pF to VDD, VBN and VBF by about 20 kohm and 2 pF. MPB is a pfet_01v8_lvt at L = 0.5 um and gm/Id near 5, and its share of F - 1 is 0.01 to 0.02.
     - ``noise`` bench at every corner (``nf_db``, row ``noise_figure``). ``devices`` bench (schematic): the share of F - 1 for each core device (``share_*``), with ``share_rest`` for the bias and test blocks.
   * - R4
     - MN2's Miller capacitance on X (about eight times Cgd) pushes S11 at 2 GHz past -8 dB at ss_hot.
     - major
     - MNC cascodes MN2, so its Miller factor stays near two. MP1 runs at L = 0.35 um, which takes 0.35 pF off X.
     - ``ac`` bench: ``s11_2g_db`` and ``cin_2g_ff`` at every corner, row ``s11``.
   * - R5
     - With a plain nfet_01v8 follower, VBF would need to exceed the 1.71 V supply to hold RFOUT at 0.75 V at ss_cold.
     - major
     - MF is an nfet_01v8_lvt in its own p-well tied to RFOUT, drawn in a deep n-well. The VBF replica is one MF finger at MF's current density on a level FL that is flat over temperature, which keeps RFOUT within 0.64 to 0.72 V over five corners and six samples. The feed of the VBF replica keeps at least 0.18 V.
     - ``ac`` bench operating point: ``vbf_v``, ``rfout_v``, ``mf_vgs_v``, ``vbf_feed_vsd_v`` at every corner, own row ``ac_rfout``.
   * - R6
     - A DC-coupled 50-ohm port at RFOUT moves the operating point, so K would describe another circuit.
     - major
     - Both ports are DC-blocked (10 nF), and the mixer's 2 kohm keeps its DC path through a 100 µH choke.
     - ``stability`` bench: ``rfout_v`` from its operating point, own row ``stability_rfout``, and rows ``stability`` and ``stability_delta``.
   * - R7
     - A partial or dead bias can pass the start-up rows, and benches that start from an operating point can pass on a dead bias.
     - major
     - Every bench prints the reference and supply currents from a supply-ramp transient, and the RF benches print them again from their operating point, each held in a window by an own row. The start-up bench runs a 1 ms and a 1 µs ramp.
     - ``startup`` bench: ``settle_us``, ``settle_fast_us``, ``ibias_ua``, ``start_leg_pct``. Own rows ``*_iref`` and ``*_idd``. Planted fault ``startup_pullup_gate`` fails ``chain_typical``.
   * - R8
     - The output pole was placed above 3 GHz on a wrong basis, and lies at 1.9 to 2.7 GHz.
     - minor
     - Basis restated. The 2 GHz gain stays at 14.6 dB or more at every corner on the extracted core.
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
     - ``layout/lna_core.tcl`` draws lna_inv and lna_comb as one cell, with MF's deep n-well 4.5 um from both n-wells. The core passes Magic's and KLayout's DRC and LVS, and every row runs on its extracted netlist.
     - ``signoff run signoff/lna_core.toml`` (drc, lvs, pex, row ``core_gain``).
   * - C3
     - The plan's worst-corner P1dB of -18 dBm compresses the -22 dBm detector level by 0.38 dB, which breaks the detector budget.
     - major
     - The input 1 dB point is -9.0 to -12.6 dBm over the five corners. The compression term at the detector levels is held by an own row, met at every corner and sample (-0.06 dB worst, ff_hot) once the bias tracks the core (F2).
     - ``detector`` bench ``compression_db``, own row ``detector_compression`` (within ±0.15 dB).
   * - C4
     - Bias test mode and open mode pins are never simulated, so a missing replica path or pull-down passes every row.
     - major
     - The test-mode bench runs both cases at every corner.
     - ``testmode`` bench: ``open_normal``, ``enable_v`` and ``leak_ua`` with both pins open, ``replica_ua`` and ``replica_error_pct`` in bias mode with 0.9 V forced on ATEST_A. Own rows ``testmode_open``, ``testmode_leak``, ``testmode_replica``.
   * - F1
     - S11, Rin and the match term were taken at RFIN as if the 50-ohm resistor fed it, where the source sees the 100 pF block as well. S11 at tt read -11.2 dB against -10.7 dB at the source's plane, and the S11 plot showed a null near 300 MHz that does not exist.
     - major
     - The ac and detector benches take Zin from the port's own current at the source's side of the block. The match constant was restated (+0.08 dB, see R1) and the S11 plot redrawn.
     - ``ac`` bench (``s11_max_db``, ``rin_1g``, ``match_1g_db``) and ``detector`` bench (``match_term_db``) at every corner, row ``s11``.
   * - F2
     - Under mismatch RFOUT fell to 0.555 V at ss_hot and MNC kept only 0.106 V above VDSAT. The own compression row missed at ss_hot (-0.24 dB) and ff_hot (-0.18 dB). MN2, MPB and MF did not track over the corners, and a two-finger VBN diode fed 180 core fingers.
     - major
     - VBN comes from eight MN2 fingers whose drain is held at the N2 level by a cascode replica, MPB feeds N2, MNC is 2.3 times MN2, and MF's replica is one MF finger on a temperature-flat level (``doc/notes/ss-hot-output-headroom.md``). The VBC feed was cut to 2 kohm, because a large tone pumped the cascode gate line up through 21 kohm (``doc/notes/vbc-pumping.md``). RFOUT is 0.64 to 0.72 V, and MN2 and MNC keep at least 0.14 and 0.15 V, over five corners and six samples.
     - ``ac`` bench with six samples at every corner: own rows ``ac_rfout``, ``ac_mn2_margin``, ``ac_mnc_margin``. ``detector`` bench: own row ``detector_compression``. ``startup`` bench: ``settle_fast_us`` now counts until both the reference and the supply current settle.
   * - F3
     - The worst noise figure lay at ff, 1.71 V, 85 C, low R (3.84 dB on the schematic), a corner that the four locked corners left out, with the least gain and the worst S11 there too.
     - major
     - ff_hot is a locked corner of both configurations and of the detector row. Margin was won in the circuit: MP1 at L = 0.35 um, CX of six units, MN2 of 132 fingers and MPB into N2 (``doc/notes/noise-figure-margin.md``). On the extracted core the noise figure is 3.70 dB at ss_hot, the worst corner, 3.49 dB at ff_hot and 2.86 dB at tt, and the power at tt is 16.5 mW. The supply current at the fast corners (11.6 to 12.9 mA) is held by own rows of its own, with a 15 mA ceiling that follows from the reference current's rise there. At the crossings (``make crossings``, ``doc/crossings.md``) fs at 1.89 V, 85 C draws 10.4 to 10.7 mA and ss with low R and C at 85 C 11.0 to 11.1 mA, both above the 10 mA of the slow rows and inside the 15 mA window, since the reference current there is as high as at the fast corners (37 and 44 uA).
     - ``noise`` bench at every corner, rows ``noise_figure`` and ``noise_figure_typical``. Own rows ``*_idd`` (tt and slow corners, 10 mA) and ``*_idd_fast`` (fast corners, 15 mA).
   * - F4
     - The leaf schematics were written by a Python script and had no wires, so the topology could not be read in xschem.
     - major (style)
     - The five leaf cells are drawn and wired in xschem, with the reason for each size beside the device, and the script is gone. Each netlist that the build wrote from the drawn schematics was first compared by netgen with the netlist of the script's schematics: all five matched uniquely with equal properties, before the sizes of this round were changed.
     - ``make netlists``; the planted fault ``startup_pullup_gate`` was recut against the drawn ``bias_beta.sch`` and is caught by ``chain_typical``.
   * - F5
     - The README gave about 25 minutes for a whole sign-off run, where CI took 12 minutes.
     - minor
     - Each figure in the docs names the run that made it, and the README gives the time of the last clean-clone CI run.
     - README
   * - P1
     - The benches probed core devices by name, which voids every run once signoff renumbers the extracted core's devices.
     - major
     - The benches that run on the core read nets only. The saturation margins come from the N2 and RFOUT nets and the VDSAT of the bias replicas M10 and M17, which run at MN2's and MNC's VGS and current density. Device currents, margins and noise shares move to the ``devices`` bench, which no row uses and which is run with ``--schematic``.
     - ``ac``, ``noise``, ``p1db``, ``stability``, ``tone``, ``detector`` on the extracted core; ``devices`` with ``signoff sim ... --schematic``.
   * - P2
     - The core's only netlist held ideal capacitors and a diode as layout estimates, which LVS refuses.
     - major
     - ``spice/lna_core.spice`` holds only the drawn cells. The wire, bottom-plate and deep n-well estimates were dropped, because the extracted layout supplies them (the p-well to deep n-well junction as 36 fF from RFOUT to VDD).
     - ``signoff run signoff/lna_core.toml`` (lvs, pex).
   * - P3
     - A circuit fault cannot fail ``model_gain``, and a schematic patch no longer reaches an extracted block.
     - major
     - The model's fault is planted in ``bias_beta``, which is still simulated from its schematic: M12 entered with its width per finger starves the follower, and the model's IIP3 falls below its row. The layout fault patches the layout script and its build redraws and re-extracts the core.
     - Planted faults ``mpb_leg_width`` in ``signoff/carrune.toml``, caught by iip3 (-12.5 dBm at ss_cold), and ``mf_pwell_untied`` in ``signoff/lna_core.toml``, caught by lvs.
   * - P4
     - A fifth corner, sampled rows and an extracted core whose fingers are separate devices could take CI from 12 to about 37 minutes.
     - major
     - The extracted core is simulated from Magic's extraction with parallel fingers merged (``extracted`` key), which took one detector run at ff_hot from 98 s (fingers separate) to 11 s, and the detector and tone benches ramp the supply before the tone at a coarse step.
     - CI time in the README.
   * - P5
     - The start-up fault edited the generated schematic by line, so redrawing it would leave a fault that no longer applies.
     - major
     - The patch was recut against the drawn ``bias_beta.sch`` and checked with ``signoff run signoff/carrune.toml --only faults``.
     - Planted fault ``startup_pullup_gate``, caught by ``chain_typical``.
