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
| HOLD_SLACK_MARGIN | 0.2 ns | hold margin at the fast corner, since routing takes back about 0.1 ns |
| SETUP_SLACK_MARGIN | 0.3 ns | setup margin at the slow corner, so that the routed layout keeps 0.2 ns |
| CTS_ARGS | -sink_clustering_enable -repair_clock_nets -no_insertion_delay | the stock arguments, without the balancing of the gated trees (see Capture skew) |
| CORE_UTILIZATION, PLACE_DENSITY | 35%, 0.55 | a small block with room for repair |

## Constraints

flow/constraint.sdc sets clk_ref at 4 ns with 0.1 ns of uncertainty and a 5% derate (early 0.95, late 1.05).

| Ports | Constraint | Reason |
|---|---|---|
| start_tap, stop_tap | false path | asynchronous. Only the capture flip-flops sample them, and the second stage resolves metastability |
| locked | false path | asynchronous, from the DLL. Only its two-flip-flop synchroniser samples it |
| start_q, stop_q | 1.0 ns input delay, multicycle 2 for setup | the latches settle within 1 ns of the rising edge that first samples the tap, and the snapshot registers read them two edges later |
| rst_n, raw | 1.0 ns input delay | driven from the macro's pins |
| outputs | 1.0 ns output delay, 10 fF | leave to the macro's pins |

## Capture skew

The dual-edge capture picks the capture that lies at least a quarter period from the tap, so it tolerates up to 1 ns between clk_ref and the tap at the capture flip-flops. The routed clock tree adds latency that the tap does not see. report.tcl therefore lifts the false path, gives the taps zero input delay and, for every endpoint that the taps reach at each corner, takes the capture clock's network delay less the tap's data arrival. The bench prints the worst magnitude as capture_skew_ns, which a row should hold below 0.8 ns (1 ns less a 0.2 ns margin).

The tree builder balances each tree behind a clock gate against the ungated flip-flops by adding delay buffers ahead of the latter, and the capture flip-flops are among them. With five gates this delayed the capture flip-flops by about 0.85 ns at the slow corner. -delay_buffer_derate 0 did not change the tree (tried on the placed layout), so we pass -no_insertion_delay, which skips the balancing. The ungated flip-flops then see clk_ref about 0.85 ns before the gated ones at the slow corner and about 0.34 ns before at the fast corner. Paths from a gated tree to an ungated flip-flop lose that much and the repair after the tree is built fixes them, and paths the other way gain it for setup and need hold buffers.

## Results

Run `signoff sim build/dev/flow.toml flow --corner tt`, which runs `python3 -m listra.flow` once. Without --corner, signoff starts the bench once for each of the five corners of the configuration at the same time, each on two threads, even though the bench names no_corners. The flow does not depend on the corner, so we run it at tt only.

Routed layout with OpenRCX parasitics, on the RTL with the period timer, the locked input and the control behind its always-open gate, with the settings above. `signoff sim signoff/listra.toml flow --corner tt` gave these figures in 13 minutes, with a second flow running beside it on the same machine.

| Figure | Value |
|---|---|
| setup_slack_ns | 0.435 (slow), 1.25 at fast |
| hold_slack_ns | 0.122 (fast), 0.485 at slow |
| route_violations | 0 |
| antenna_violations | 0 |
| capture_skew_ns | 0.11 (slow, seen_fall), 0.05 at seen |

At the fast corner the capture skew is 0.01 ns (seen) and 0.07 ns (seen_fall). The same RTL without the locked input, run as `python3 -m listra.flow` in a scratch folder at the same time, gave 0.474 ns of setup slack, 0.110 ns of hold slack, no route or antenna violations and the same capture skew. The hold slack was 0.007 ns with the captured counter, whose count registers on a gated clock took their load enables from flip-flops on clk_ref. Only seen and seen_fall now sit on clk_ref itself, and they reach no gated register.

The bench with the captured counter before its last changes, with the balanced tree and HOLD_SLACK_MARGIN at 0.1 ns, gave a setup slack of -0.010 ns, a hold slack of 0.096 ns and a capture skew of 1.01 ns (0.83 ns at seen). An earlier run with a single gate for 189 flip-flops had given a capture skew of 1.23 ns. Two intermediate runs of the flow on its own tell the changes apart. The split addition alone, on the balanced tree, gave 0.073 ns of setup slack with the capture skew unchanged at 1.01 ns, and the worst path ran from wraps through the old range check into code. With the range check reduced to the top bits of the interval and -no_insertion_delay, the capture skew fell to 0.15 ns and the setup slack was 0.137 ns, limited by the decrement of the falling capture in SELECT.

## Design failure met

Before the pipeline, at the slow corner the flow reported a worst setup slack of -6.16 ns (routed, -6.55 ns after clock-tree synthesis). The failing path ran from stop_capture.fall_count through the coarse-count mux, the wrapped difference, coarse_error and the addition into coarse, about 8.2 ns of logic in one period, and it was launched on the falling edge, so it had half a period. The counts were frozen several periods before the SUM state read them, but start_fine[0], which selected the capture in the coarse-count mux, was loaded only one period before SUM, so the path was a true single-period path and no multicycle exception applied.

We fixed it in the RTL. The count registers now load on the rising edge from a gated clock, so no path with logic starts at a falling-edge flip-flop. Only a direct flip-flop to flip-flop crossing of the falling flag has half a period. The arithmetic is a pipeline with one addition a stage (doc/notes/logic.md), and the coarse count needs no 10-bit addition. A single 8-bit addition with its flip-flops takes about 3.5 ns of the 4 ns period at ss_100C_1v60 with the derate, so the stages have little slack to spare.

After the five clock gates went in, the bench gave a setup slack of -0.010 ns and a capture skew of 1.01 ns. The worst setup path after the tree was built was the 10-bit addition into partial, 64 W plus the fine difference, with about 3.0 ns of logic between two gated trees. The capture skew came from the tree builder, which delayed the ungated flip-flops, the capture ones among them, to match the trees behind the gates.

We fixed the setup in the RTL. The addition now takes two periods, the range check reads the top three bits of the result instead of adding the multiple of 256 periods in RESULT, and the falling capture less one is formed a stage before SELECT. We fixed the capture skew in the flow settings by skipping the balancing (-no_insertion_delay), with a setup margin of 0.3 ns in the repair for the paths that leave a gated tree.

The first run on the RTL that takes the coarse count from the period timer (`python3 -m listra.flow` in a scratch folder) gave a setup slack of -0.863 ns at the slow corner, with a hold slack of 0.031 ns and a capture skew of 0.13 ns. That RTL decoded the banks on every edge while a start was held and formed the coarse count in two 10-bit additions, the timer less the start's correction and then plus the stop's. The worst path ran from stop_base through the stop's correction and the second addition, with a chain of six buffers of about 1.2 ns in it. We stopped four more runs after the clock tree or global routing and read their timing. At ss_100C_1v60 a flip-flop's clock-to-output took 0.7 to 1.0 ns and a full adder's sum 1.1 ns, so a 10-bit addition of a small number, a 6-bit sum of three terms and a 3-bit difference of two corrections with an offset each missed the period by 0.3 to 1.5 ns. A delay cell of the hold repair took 1.1 to 1.8 ns at that corner. The repair put such cells on the paths from the control, which ran on clk_ref, into the gated registers, and since they sat on the control's own nets, arm, state and step missed by up to 0.28 ns after the repair at the clock tree. With the control behind a gate and the synchronisers' second stages still on clk_ref, the repair after global routing stopped at a hold slack of -0.007 ns on the path from sync into state and reported that it could not repair all hold checks within margin.

We fixed it in the RTL, and the latency grew from 6 periods to 7. No stage adds across the timer's width, the difference of the corrections is a table, and the snapshot registers load once, two periods after the first sample, which gives the decoders a multicycle path of two periods again (doc/notes/logic.md). The control, the lock synchroniser and the tap synchronisers' second stages run behind an always-open clock gate, so only seen and seen_fall stay on clk_ref.
