# Select overlaps in the mapped decoder

The logic bench runs whole on the mapped sky130_fd_sc_hd cells as well as on the RTL, with delays that OpenSTA computes from the tt Liberty file (50 fF on every select, buf_2 on every pin). The RTL passes every check. The mapped cells give 3790 failures, all of them hazards, which the zero-delay RTL cannot show:

| Hazard | Change that causes it | Longest |
|---|---|---|
| mux_det and mux_bias both 1 | detector to bias mode (TEST_SEL rising) | 24 ps |
| mux_bias and mux_bias_b both 0 while the DETIN gate conducts | detector to bias mode | 72 ps |
| mux_det equal to mux_det_b while the IREP gate conducts | detector to bias mode | 261 ps |
| bias_off and bias_off_b both 1 | PD rising | 73 ps |

The cause is the mapping. Each select and its complement come from separate gates of unequal depth. Yosys drives mux_det through a buf_2 after det_en (the two outputs have the same logic), while mux_bias comes straight from an and3b, so mux_bias rises before mux_det falls. On PD rising, bias_off comes from a buf_2 and bias_off_b from a clkinv_1, which is slower into the same load. The short that matters most, mux_bias and mux_bias_b both 1 (XM5 and the clamp XM7 pulling the forced ATEST_A to VSS), never occurs. The flow bounds every select's skew against its complement to 1 ns at the slow and fast Liberty corners and meets it (largest skew 0.59 ns), so each overlap is short, but the bench counts any overlap that lasts.

A fix needs a break-before-make decoder, in which a select is enabled only once the selects that it must not overlap are seen off. Written as cross-coupled gates, Yosys reports logic loops and ABC maps them into a smaller net that loses the ordering, and the flow's timing checks and the equivalence proof do not accept loops either. That decoder is not designed yet, and the row logic_mapped stays open in `signoff/pending` with its figure.
