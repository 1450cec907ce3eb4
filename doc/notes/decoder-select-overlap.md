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

## Flow timing checks

A data check between a select and its complement is not a good measure of this decoder, because OpenSTA compares the earliest arrival of one port with the latest arrival of the other over every path, whatever the pin change. The AND and NOR of each pair have an arc from the undelayed enable, which OpenSTA times for the select's rise although the select can only rise through the delayed input. The enable of an interlocked pair also rises either through the direct request or through the other request's two delays, and these differ by more than the pair's gap. With the 1 ns skew checks of the earlier constraints, the flow's hold repair inserted 21 further delay cells, which brought the slow corner's longest pin-to-select path to 9.75 ns of its 10 ns bound and still left a skew slack of -5.3 ns.

`flow/carrune_ctrl.sdc` therefore times the order of each pair as a minimum delay that starts at the input of the pair's own delay cell, so the enable's arrival window drops out. The interlock is timed from the pins through the first delay cell of each request. The bounds are taken from the routed layout at the fast corner with the 5% derate, where every gap is smallest.

| Check | Paths | Bound | Basis at the fast corner |
|---|---|---|---|
| Pin to select | every pin to every select | at most 10 ns | 1% of the 1 us settling allowed after PD and GAIN_LO |
| Break before make | input of each pair's delay cell to its two ports | at least 0.40 ns | longest undelayed arc from an enable to a port, 0.33 ns |
| Interlock | every pin through the first delay cell of each request | at least 1.00 ns | longest path from the pins to an ATEST_A complement through its delay cell, 0.96 ns |

The flow's `hold_slack_ns` is the worst slack of the two minimum-delay checks over both corners, so it turns negative if a delay cell loses its delay. The slow corner is held to the same bounds, which it meets with about 1 ns to spare. Because the checks are met, the CTS step's hold repair adds no cell. Note that the stock flow's `write_sdc` drops the `-probe` option of the break-before-make check, so the later repair steps see the pin-to-select paths through the pair delay cells as cut. `flow/corner_sta.tcl` reads the constraints from `flow/carrune_ctrl.sdc` and times those paths in full.

## Routed logic bench

After the corner timing, the flow writes an SDF file from the routed design and its parasitics at each corner and runs the logic bench on `6_final.v` with it (`tclsh scripts/logic_bench.tcl --netlist FILE --sdf FILE`). OpenSTA's `write_sdf` leaves out the timing derate, so the SDF files hold the underated corner delays. A uniform derate would only stretch the time axis of the simulation. The routed runs step every 20 ns, twice the pin-to-select bound, because the slowest settling at the slow corner is 5.4 ns. Each of `routed_failures`, `routed_unknowns`, `routed_conflicts` and `routed_overlaps` is the sum over the two corners.

| Figure | Value | Bound |
|---|---|---|
| setup_slack_ns | 4.25 ns | at least 0 |
| hold_slack_ns | 0.085 ns | at least 0 |
| pin_delay_slack_ns | 4.25 ns | at least 0 |
| routed_conflicts | 0 | 0 |
| routed_overlaps | 0 | 0 |
| equivalence_mismatches | 0 | 0 |

The longest pin-to-select path is 5.75 ns at the slow corner and 1.93 ns at the fast corner. The worst hold slack is that of the interlock check at the fast corner.

## Failing cases

Each figure was made to fail on copies of the routed results. Delay cells were swapped in the database and the netlist, a bound was raised in a copy of the constraints, or a delay was raised in a copy of an SDF file.

| Change | hold_slack_ns | Routed bench |
|---|---|---|
| detin_pair delay cell replaced by buf_1 | -0.177 ns | no hazard at either corner |
| both second request delay cells replaced by buf_1 | -0.211 ns | no hazard at either corner |
| all four request delay cells replaced by buf_1 | -0.504 ns | 1060 overlaps at each corner |
| pair bound raised to 0.60 ns | -0.087 ns | not run |
| interlock bound raised to 1.20 ns | -0.115 ns | not run |
| mux_det port buffer slowed to 3 ns in the fast SDF | not run | 265 conflicts and 530 overlaps |

The simulation needs a larger loss of delay than the timing checks before it counts a hazard, because the AND onto a select rises more slowly than the NOR onto its complement falls, and because one request delay and the pair's own delay already outlast the other pair's turn-off. The timing checks are the more pessimistic of the two, and both are kept.
