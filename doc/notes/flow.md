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

Run `SIGNOFF_DIR=build/flow_dev python3 -m listra.flow` on the current rtl/.

Routed layout with OpenRCX parasitics, run in build/flow_dev. The flow took 6 minutes 50 seconds (11 CPU minutes on two threads). The report step failed in that run on a command that this OpenROAD lacks, and after the fix it was run by hand on the same 6_final.odb with the bench's settings. The figures below come from the bench's own parsers on those logs. The whole bench has not yet been run again end to end.

| Figure | Value |
|---|---|
| setup_slack_ns | -6.164 (slow), -0.689 at fast |
| hold_slack_ns | 0.138 (fast) |
| route_violations | 0 |
| antenna_violations | 0 |
| capture_skew_ns | 0.24 (slow, all four capture flip-flops) |

At the capture flip-flops the clock arrives 0.66 ns after clk_ref at the slow corner and the tap 0.42 ns after start_tap or stop_tap, through the input buffer that the flow adds. At the fast corner the difference is 0.10 to 0.13 ns.

## Design failure met

At the slow corner the flow reported a worst setup slack of -6.55 ns after clock-tree synthesis. The failing path runs from stop_capture.fall_count through the coarse-count mux, the wrapped difference, coarse_error and the addition into coarse, about 8.2 ns of logic in one period, and it is launched on the falling edge, so it has half a period. The counts are frozen several periods before the SUM state reads them, but start_fine[0], which selects the capture in the coarse-count mux, is loaded only one period before SUM, so the path is a true single-period path and no multicycle exception applies. The fix belongs to the RTL. Registering start_coarse and stop_coarse in a state of their own, and splitting the addition of coarse from the interval sum, would leave each step well inside 4 ns at ss_100C_1v60.
