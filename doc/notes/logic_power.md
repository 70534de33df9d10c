# Logic power

The logic's share of the macro's power comes from its synthesised gate netlist and the kit's cell netlists, since d_cosim shows no power. The bench is `python3 -m listra.logic_power`, a command bench that signoff runs at each corner with the corner's model header. It re-runs synth/listra_logic.tcl in its own folder on a copy of rtl/, so it shares nothing with other runs.

## Method

We first tried the whole gate netlist as one ngspice transient, with only the supply current saved. It cannot work with this model set. Every kit transistor is a subcircuit whose model bins depend on the instance's width, so ngspice builds a private copy of all bins for each instance: about 0.8 MB and 50 ms of set-up per transistor. A test of 100 dfrtp_1 flip-flops with their inverters (3,000 transistors) took 160 s and 2.4 GB before the first time step, and the 20,000 transistors of the logic would need about 16 GB.

The bench therefore splits the work the way a Liberty power view does.

1. Icarus runs the synthesised netlist on the kit's functional Verilog models (zero delay). The stimulus is a reset with its start-up wait, eight idle periods with the loop locked and armed from the 20th rising edge on, and one conversion of 24 periods from the start's edge: a start 0.1 ns after a clk_ref edge and a stop 9.7 ns later, with the latch outputs changing 0.4 ns after each bank's instant, each bank's catch 62.5 ps after the previous one, and the taps clearing 0.6 ns after arm falls on the 5th rising edge after the start's. The latches held a code four slots away before, which toggles eight of sixteen latches in a bank, the mean over all positions. The run must read code 155 with done and ready high, or the bench fails.
2. ngspice simulates, at the corner, one instance of each cell type on its own supply, driving the mean load of that type in this netlist. A gate gets one input toggled with the others set so that the output follows it, which gives the energy of an output transition and the leakage. A flip-flop is simulated twice, with D held and with D toggling every period, which gives the energy of a clock period and of a Q transition. A clock gate is simulated held off and held on, which gives the energy of a clock period and of a transition of its gated clock at its load.
3. The toggle counts of every instance's output in the idle window (8 periods) and the conversion window (24 periods) weight those energies. A flip-flop behind a clock gate is charged a clock period only for each pulse of its gated clock. The conversion's energy is its window's energy less the idle power over the same time, and the power is vccd times the idle current plus the conversion energy at one million conversions a second.

The synthesised netlist has no clock tree, so one clkbuf_16 on vccd drives clk_ref into its clock pins and their wire, and each clock gate drives its own flip-flops directly. The flow's clock tree adds buffers behind the gates that this count leaves out, but they too switch only when their gate is open. Loads are estimates until the routed layout gives its own: a net carries 1 fF plus 1 fF per extra pin of wire, and 2 fF for each sink pin. Outputs carry 5 fF. Zero-delay activity misses glitches in the decoders and adders, which switch once per conversion, so the conversion energy reads low. It is small next to the idle power.

## Results

Synthesised netlist (no layout), tt, `signoff sim build/dev/power.toml logic_power --corner tt`.

| Figure | No gates | Gates | Start-up wait | Period timer |
|---|---|---|---|---|
| logic_cells | 1430 | 1317 | 1364 | 1306 |
| logic_code | 155 | 155 | 155 | 155 |
| logic_idle_mw | 1.154 | 0.364 | 0.397 | 0.289 |
| logic_conversion_pj | 11.3 | 38.6 | 48.1 | 26.7 |
| logic_power_mw | 1.166 | 0.402 | 0.445 | 0.315 |

The first column is the earlier run of the same bench, with 141 flip-flops on clk_ref and a conversion window of 16 periods. The second adds the pipeline and the clock gates, and its conversion energy grew because the pipeline's flip-flops are clocked for seven periods of each conversion and the window covers the whole conversion up to done. The third is the current RTL, with the start-up wait, the split addition and the falling capture less one formed a stage ahead. Its idle power grew by 33 uW. Five more flip-flops now see every clock edge (the rising-edge copies of the falling flags, the quiet flag and two more one-hot state bits), and at about 17 fJ a period each they account for about two thirds of it. The conversion energy grew with the 34 more flip-flops in the gated pipeline and its extra period. The fourth is the RTL with the period timer in place of the free-running counter and its captures, the locked input and done 7 periods after the stop (the convert run at tt of the .ci/run of commit 05a2028). Only tt is listed here; the convert bench prints the logic's power at every corner.

## Design failure met

The plan budgets the logic at 0.3 mW, and the first netlist drew 1.17 mW. Almost all of it was the clock. Every one of the 141 flip-flops took about 17 fJ a period, 0.59 mW at 250 MHz, and the clock buffer charged about 0.47 pF of pins and wire each period, 0.38 mW. About 72 flip-flops loaded once per conversion, and the 32 capture registers followed the counter every period while idle.

We now clock only what must move each period. The capture registers load once per capture instead of following the counter, and five kit clock gates (dlclkp) stop the clock of the period timer, the capture registers, the pipeline and the code between loads. About 37 flip-flops and the five gates' clock pins remain on clk_ref. The logic drew 0.445 mW with the start-up wait, and 0.315 mW once the period timer replaced the counter, 0.015 mW over the plan.
