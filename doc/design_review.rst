Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. Findings R1 to R9 come from that round and the plan was changed for each. Cases C1 to C4 come from a second reading of the plan. Findings F1 to F5 come from the review of the first circuit as built, P1 to P5 from the review of the plan for the drawn core, G1 to G7, G11 and G12 from the review of the drawn core, the model and the logic (G8 to G10 and G13 to G16 are not addressed yet and are left out of this table), H1 to H5 from the review of the rails, the bias references and the drawn detector pair, K1 from a later reading of the documents, K2 from a noise analysis of the production test, and K3 from its run at 1.89 V and -20 C. Every run named below exists as printed figures in the named bench of ``signoff/carrune.toml`` or ``signoff/lna_core.toml``. Unless a row says otherwise, the figures come from ``signoff run signoff/carrune.toml`` with the core extracted from its layout and the other blocks as schematics. Device-level figures come from ``signoff sim signoff/carrune.toml devices --schematic``, because the extracted core's devices cannot be probed by name.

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
     - ``spice/lna_core.spice`` holds only the drawn cells. The wire, bottom-plate and deep n-well estimates were dropped, because the extracted layout supplies them (the p-well to deep n-well junction, see G7).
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
   * - G1
     - The core's 8 to 9 mA reached its VDD and VSS ports through 0.23 um of guard-ring metal1 and a few via cuts. On signoff's RC extraction at tt, VSS inside the core rose by 40 mV, the core's current fell from 9.08 to 5.79 mA, the gain from 17.80 to 15.33 dB and RFOUT rose to 0.790 V. The C-only extraction could not show it.
     - blocker
     - VDD and VSS are 6 um metal2 rails with the ports on them. Each source bus reaches its rail on its own metal3 strap with via2 arrays, and each guard ring is tied at one point, so no device current flows in a ring (``doc/notes/core-supply-rails.md``). ``signoff/lna_core.toml`` judges the RC extraction (``parasitics = "rc"``), and its core bench holds the supply current and RFOUT at every corner. The densities against both current-density sources are in the datasheet's layout section (H3).
     - ``signoff run signoff/lna_core.toml``: rows ``core_gain``, ``core_idd``, ``core_idd_fast`` and ``core_rfout`` on the RC extraction at the five corners.
   * - G2
     - VBN and VBP were made in the bias cell against its own ground, so a drop between the grounds came off the gate voltage of MN1 and MN2, and the top level had no supply-route resistance to show it.
     - major
     - The references that set the core's currents (MNR with its cascode for VBN, MPR for VBP, in ``lna_ref``) sit on the core's rails and take currents from ``bias_beta`` (``doc/notes/core-bias-references.md``). The top level carries the supply routes as resistors (0.4 ohm for each of the core's, 2.4 ohm for the others), estimated from a floorplan with the core beside the pads.
     - ``routes`` bench, own row ``routes_core_shift`` (core current within 5% with ten times the core's ground route) at every corner.
   * - G3
     - With 20 mismatch samples at -22 dBm the detector-derived gain error reached +1.064 dB at ss, 1.71 V, -20 C, low R and C, and -1.007 dB at ff, 1.71 V, 85 C, high R and C, because the match term spans -0.73 to +1.18 dB between them against one constant.
     - major
     - The output tap is shunted by a poly resistor of about 3.1 kohm (RO, twice the reactance of the shunt units at 1 GHz), so the tap ratio follows the poly and MIM corners as the match term does, and the two cancel with no trim. The tap ratio became 18.495 dB and Cmatch +0.38 dB, both restated since (K2, K3), and RO is now an n+ diffusion resistor (K3). The crossings run the detector bench with 20 samples at -30, -26 and -22 dBm against an own row of ±0.8 dB.
     - ``make crossings``, own row ``detector_gain_crossing`` in ``benches/crossings.toml`` (``doc/crossings.md``); row ``detector_gain`` at the five corners.
   * - G4
     - The tester's tone was read 400 ns after it started, 0.05 to 0.19 dB from a 2 to 3 us reading, and the no-tone reading came from the operating point.
     - moderate
     - The detector bench and the datasheet's procedure read both levels after the detectors have settled, with the no-tone reading from a settled transient. Cmatch was restated from that bench.
     - ``detector`` bench at every corner, row ``detector_gain``.
   * - G5
     - The drawn core added about 240 fF at the input. S11 at ff_hot was -9.40 dB and the RFIN capacitance margin 210 fF.
     - moderate
     - XN was narrowed to straps, the X risers kept 2.5 um or more from any Y strap, and XN's and MP1's gates run in metal1 along the rows (two recorded attempts, ``doc/notes/input-capacitance-layout.md``).
     - ``ac`` bench, row ``s11`` and figure ``rfin_margin_ff`` with six samples at every corner.
   * - G6
     - MN1 and MN2, whose ratio sets the cancellation, sat side by side with their centroids 47 um apart and no dummies.
     - moderate
     - The NMOS row is one common centroid: a dummy pair at each end, MN1 in two halves, MN2 in two halves and MNR in the middle.
     - ``noise`` bench, own row ``noise_figure_mismatch`` (six samples, at most 4.0 dB) at every corner.
   * - G7
     - P2 said that the extraction supplies the p-well to deep n-well junction as 36 fF. That is the whole coupling of RFOUT to VDD. Magic extracts the junction as a linear 14.6 fF, where the kit's pw2dn diode gives 45.7 to 48.2 fF at the 1.1 V across it.
     - minor
     - P2 corrected. The 32 fF difference is added from RFOUT to the core's VDD in the top level and in the core bench.
     - ``ac`` bench (row ``s11``, output impedance) and core bench.
   * - G11
     - The flow's slack figures could not fail: setup slack 398.9 ns was the 1000 ns budget less input and output delays less 1.1 ns of path, and hold slack 0.23 ns was the shortest path against zero. No check tied the routed netlist to the one that the transistor benches simulate.
     - moderate
     - The constraints bound every pin-to-select delay to 10 ns (1% of the 1 us that PD and GAIN_LO allow) and time each select pair's break-before-make order and the ATEST_A interlock as minimum delays from the decoder's kept delay cells, against bounds taken at the fast corner (``flow/carrune_ctrl.sdc``). Yosys proves every select of the routed netlist equal to the mapped netlist, and the logic bench runs whole on the routed netlist with the slow and fast delays of its layout. Each figure was made to fail on a copy (``doc/notes/decoder-select-overlap.md``).
     - ``flow`` bench: ``setup_slack_ns``, ``hold_slack_ns``, ``pin_delay_slack_ns``, ``equivalence_mismatches``, ``routed_overlaps``, ``routed_conflicts``, ``routed_failures``; rows flow_setup, flow_hold, flow_pin_delay, flow_equivalence, flow_overlaps, flow_conflicts, flow_routed_failures.
   * - G12
     - The logic bench changed both pins in one step, never went through an intermediate mode, never drove a pin X, checked the mapped gates only for unknowns after reset, and did not flag two selects onto ATEST_A.
     - moderate
     - The bench walks every pair of successive single-pin changes from each of the 256 states of the four pins (low, high, open, X), then every change of all pins at once, and watches throughout for two selects onto ATEST_A and for a select overlapping its complement in the direction that would short a switch. It runs whole on the RTL and on the mapped cells with tt Liberty delays. On the mapped cells it first found 3790 hazards (up to 261 ps) that the RTL cannot show, so the decoder was redrawn break-before-make with kit delay cells (``doc/notes/decoder-select-overlap.md``).
     - ``logic`` bench: ``failures``, ``mapped_failures``, ``mapped_unknowns``, ``reset_unknowns``; rows logic_bench, logic_reset, logic_mapped, logic_mapped_unknowns. Fault ``ctrl_decode_slip``.
   * - H1
     - ``scripts/crossings.tcl`` read the limits through a hand-written TOML reader and compared every figure with its limit, although ``signoff sim`` judges every row that it runs.
     - moderate
     - ``scripts/crossings.py`` only formats the row lines and spread lines that ``signoff sim`` prints, and stops on any line that it cannot read. ``scripts/results_table.py`` takes its limit texts and verdicts from the run's ``report.json``. ``scripts/limits.tcl`` is gone.
     - ``make crossings``; ``make datasheet``.
   * - H2
     - A backup of the Makefile was committed.
     - minor
     - Removed, and backup, reject and editor files are ignored.
     - ``git ls-files``
   * - H3
     - The rails were sized at the technology LEF's current densities only, and the 6 um metal2 rails run at three times the maintainers' more conservative estimate at the fast corners.
     - minor
     - The datasheet's layout section gives each rail, strap and via array against both sources. Metal3 bars now run over both rails wherever no signal strap crosses them, with a metal3 and metal4 stack on VDD past the Y link, and MF's drain lands on three wider straps, which took its via2 cuts from 1.15 to 0.77 of the LEF's figure. Every element is inside the LEF's limits. The maintainers' estimate is still exceeded on the VSS metal2 under the XN straps (2.60 times) and on the VDD bars beside the Y link (2.20 times), because signal straps cross the rails there on metal3 and metal4 over VSS cost S11.
     - datasheet, layout section; ``signoff run signoff/lna_core.toml`` and ``signoff/det_pair.toml``.
   * - H4
     - CI on a clean clone took 17 min 45 s against 15 minutes, mostly the detector bench's 12 us ramp and 1.5 us tone at 20 ps on 90 runs, and the faults.
     - moderate
     - The tone bench ramps at a 10 ns step, then holds the supply and runs its tone from the held operating point. The RC-extracted core and the detector bench are solved with KLU (not the noise bench, where ngspice does not support it). The start-up fault is caught by the tone bench's reference reading from its ramp (``tone_iref``), since the tone itself now starts from the operating point. The detector bench's ramp at a 10 ns step already takes under 1 s of a run, and nearly all the rest is its tone at 20 ps, so the tone's dwell went from 1.5 to 1.0 us, two thirds of the time steps. The figure then reads at most 0.015 dB above its settled value (tt and ss_cold at -30 and -22 dBm, against 2 to 3 us), a tenth of the bench's own Newton-tolerance error (``doc/notes/detector-bench-tolerance.md``), and the datasheet's procedure follows the bench. No row, corner, level, sample or tolerance changed. The clean-clone run still took 22 min 25 s on this machine: rows 822 s, most of it the detector bench, and faults 410 s, most of it the model bench that ``mpb_leg_width`` must fail at five corners, since the specification asks for a circuit fault that moves a figure of the model. A detector deck at reltol 1e-5 and a 40 ps step is more accurate and about a quarter faster, but moves every detector figure, so it waited on a restated Cmatch and a rerun of the crossings. It now runs in CI with Cmatch restated to +0.28 dB, and the crossings were rerun with it (commit 50e91b2). The clean-clone run of commit 80cd58c took 34 min 33 s, so the CI time is open, in ``signoff/pending`` (ci_time).
     - README, time of the clean-clone CI run.
   * - H5
     - New targets were met at their edge: S11 at ff_hot, the RFIN capacitance margin at ff_hot, the drawn tap ratio and the noise figure at tt against its stretch row. The RC extraction moves the core bench by about 0.3 dB of gain against the C-only one.
     - minor
     - Recorded in the datasheet's margins section with the run. The rail bars and MF straps moved S11 at ff_hot to -10.020 dB at no cost in area. The other margins were left, since each remedy costs something else: the tap ratio would need a new tap array, and the noise figure more current against the 18 mW row.
     - ``ac``, ``noise``, ``core`` and ``det_taps`` benches.
   * - K1
     - The power-down current omitted PD's own pull-down.
     - minor
     - README and datasheet count VDD alone and add VDD / 95 kohm while PD is held high.
     - README, datasheet modes.
   * - K2
     - The tester's gain ignored the pins' own 1/f noise, 2.11 dB rms at ff_hot and -30 dBm.
     - major
     - Output tap of 3/16 equalises the shifts, followers in weak inversion, 20 ms readings.
     - Row detector_reading.
   * - K3
     - Slow and typical devices at 1.89 V, -20 C read 1.15 dB; the tap tracked no device, temperature or supply.
     - major
     - RO is now a narrow n+ diffusion resistor; chip benches use the RC-extracted pair.
     - Row detector_reading_cold_high_supply.
