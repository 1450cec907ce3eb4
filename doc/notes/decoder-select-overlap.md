# Select overlaps in the mapped decoder

The decoder drives every select pair break-before-make, so the select and its complement are never both high. Each pair is built from its own enable and a copy of it delayed by one kit delay cell (sky130_fd_sc_hd__dlygate4sd3_1). The select is the AND of the two and rises one delay after the enable, while the complement is their NOR and rises one delay after the enable falls.

| Pair | Enable |
|---|---|
| det_en, det_en_b | detector request, interlocked |
| mux_det, mux_det_b | detector request, interlocked |
| mux_bias, mux_bias_b | bias request, interlocked |
| bias_off, bias_off_b | PD |
| step_lo, step_lo_b | GAIN_LO outside power-down |

The two gates onto ATEST_A are interlocked. The detector request and the bias request are decoded from the pins and each is delayed twice. A gate is enabled only while the other request has been low for both delays, which is longer than the other pair takes to turn its gate fully off. The interlock reads the other request and not the other enable, so the logic has no loop, and Yosys, OpenSTA and the equivalence proof see plain combinational cells.

The delay cells are instantiated in `rtl/carrune_ctrl.sv` under the `SYNTHESIS` define, which Yosys (`read_slang`) and the flow's synthesis both set. Icarus does not set it, so the RTL benches see each delay cell as a wire. In the flow the delay cells are marked dont_touch before the floorplan, because the unbuffering steps would otherwise remove them, and `flow/run_flow.tcl` checks that every delay cell of the mapped netlist is in the routed one.

## Delays at tt

OpenSTA gives these delays for the mapped cells with the tt Liberty file, 50 fF on every select and buf_2 on every pin.

| Cell | Rise | Fall |
|---|---|---|
| dlygate4sd3_1 | 0.52 to 0.64 ns | 0.53 to 0.56 ns |
| and2_1 onto a select | 0.43 to 0.52 ns | 0.31 to 0.33 ns |
| nor2_1 onto a complement | 0.66 to 0.68 ns | 0.20 to 0.37 ns |

From these delays each break-before-make gap is about 0.9 ns at tt. The longest settling of the outputs after a pin change is 2.8 ns, on a change from bias mode to detector mode, so the mapped logic bench steps every 10 ns.

## Logic bench

The logic bench counts no conflict and no overlap on the mapped cells. The hazard definitions in `benches/logic_tb.sv` are kept as they were.

## Flow skew check

The flow's skew check in `flow/carrune_ctrl.sdc` still holds each select within 1 ns of its complement in both orders, and the decoder does not meet it. A data check between a select and its complement is not a good measure of this decoder, because OpenSTA compares the earliest arrival of one port with the latest arrival of the other over every path, whatever the pin change.

- The AND and NOR of each pair have an arc from the undelayed enable. OpenSTA times the select's rise through it, although the select can only rise through the delayed input.
- The enable of an interlocked pair rises through the direct request (from normal mode) or through the other request's two delays (from the other mode), and these differ by 1.3 ns at tt.

With margin 0 in the harmful order only, OpenSTA gives a worst slack of -3.40 ns (slow), -1.62 ns (tt) and -1.06 ns (fast) on the mapped netlist. When the undelayed-enable arcs of the AND and NOR are disabled, which only makes the check more pessimistic, bias_off and step_lo meet the check at every corner (+0.15 ns or more) and the three interlocked pairs still fail (-0.56 ns fast, -1.08 ns tt, -2.34 ns slow), because the enable's arrival window is wider than the pair's margin. With the 1 ns checks left in place, the flow's hold repair inserts 21 further delay cells to meet them, which brings the slow corner's longest pin-to-select path to 9.75 ns of its 10 ns bound and still leaves a skew slack of -5.3 ns.

The row flow_skew stays open until the skew check is restated for this decoder.
