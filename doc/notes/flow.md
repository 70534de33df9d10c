# Logic flow

The logic goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd) by one script, `python3 -m listra.flow`. It copies flow/ and the four rtl/ files into flow_run/ under the bench's folder, runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow_run/config.mk route finish` on two cores, and then runs flow/report.tcl in openroad on the routed 6_final.odb.

## Settings

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | the flow repairs both |
| SLOW_LIB_FILES | ss_100C_1v60 | the kit's slowest hd Liberty, also sign-off's default |
| FAST_LIB_FILES | ff_n40C_1v95 | fastest, for hold |
| SYNTH_ARGS | -noabc | keeps the adders from becoming ripple chains |
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| HOLD_SLACK_MARGIN | 0.1 ns | hold margin at the fast corner |
| CORE_UTILIZATION, PLACE_DENSITY | 35%, 0.55 | a small block with room for repair |

## Constraints

flow/constraint.sdc sets clk_ref at 4 ns with 0.1 ns of uncertainty and a 5% derate (early 0.95, late 1.05).

| Ports | Constraint | Reason |
|---|---|---|
| start_tap, stop_tap | false path | asynchronous. Only the capture flip-flops sample them, and the second stage resolves metastability |
| start_q, stop_q | 0.5 ns input delay, multicycle 2 for setup | the latches settle with the tap, and the state machine reads them two periods later |
| rst_n, raw | 1.0 ns input delay | driven from the macro's pins |
| outputs | 1.0 ns output delay, 10 fF | leave to the macro's pins |

## Capture skew

The dual-edge capture picks the capture that lies at least a quarter period from the tap, so it tolerates up to 1 ns between clk_ref and the tap at the capture flip-flops. The routed clock tree adds latency that the tap does not see. report.tcl therefore lifts the false path, gives the taps zero input delay and, for every endpoint that the taps reach at each corner, takes the capture clock's network delay less the tap's data arrival. The bench prints the worst magnitude as capture_skew_ns, which a row should hold below 0.8 ns (1 ns less a 0.2 ns margin).

## Results

Run `signoff sim build/dev/flow.toml flow --corner tt`, which runs `python3 -m listra.flow` once. Without --corner, signoff starts the bench once for each of the five corners of the configuration at the same time, each on two threads, even though the bench names no_corners. The flow does not depend on the corner, so we run it at tt only.

Routed layout with OpenRCX parasitics, on the RTL with the pipeline and the clock gates. The whole bench ran end to end in 6 minutes 48 seconds (11 CPU minutes), report step included.

| Figure | Value |
|---|---|
| setup_slack_ns | -0.010 (slow), 1.51 at fast |
| hold_slack_ns | 0.096 (fast), 0.198 at slow |
| route_violations | 0 |
| antenna_violations | 0 |
| capture_skew_ns | 1.01 (slow, seen_fall), 0.83 at seen |

The setup and capture skew rows fail. The worst setup path after clock-tree synthesis was the 10-bit addition into partial (64 W plus the fine difference), 3.0 ns of logic between two gated clock trees. The capture skew fails because the tree builder balances the gated trees against the ungated flip-flops. Each gated tree starts behind a clock gate, so the builder adds delay buffers ahead of the ungated tree, and the capture flip-flops now see clk_ref 0.83 ns (rising) and 1.01 ns (falling) after their tap at the slow corner, against 0.24 ns before. At the fast corner the difference is 0.31 to 0.41 ns.

An earlier run of the same bench, with a single gate for 189 flip-flops, gave a capture skew of 1.23 ns, and splitting the gates brought it to 1.01 ns. We have not yet found the change that brings it below 0.8 ns. The candidates are fewer gated flip-flops behind each gate, so that no buffer sits behind a gate, or keeping the capture flip-flops off the balanced tree.

## Design failure met

Before the pipeline, at the slow corner the flow reported a worst setup slack of -6.16 ns (routed, -6.55 ns after clock-tree synthesis). The failing path ran from stop_capture.fall_count through the coarse-count mux, the wrapped difference, coarse_error and the addition into coarse, about 8.2 ns of logic in one period, and it was launched on the falling edge, so it had half a period. The counts were frozen several periods before the SUM state read them, but start_fine[0], which selected the capture in the coarse-count mux, was loaded only one period before SUM, so the path was a true single-period path and no multicycle exception applied.

We fixed it in the RTL. The count registers now load on the rising edge from a gated clock, so no path with logic starts at a falling-edge flip-flop. Only a direct flip-flop to flip-flop crossing of the falling flag has half a period. The arithmetic is a pipeline with one addition a stage (doc/notes/logic.md), and the coarse count needs no 10-bit addition. A single 8-bit addition with its flip-flops takes about 3.5 ns of the 4 ns period at ss_100C_1v60 with the derate, so the stages have little slack to spare.
