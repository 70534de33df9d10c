# Synthesis of listra_logic to sky130_fd_sc_hd, run from the project root: yosys -c synth/listra_logic.tcl
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# The kit's cells are known as black boxes, for the clock gates that the RTL instantiates
read_liberty -lib $liberty
read_slang -D SYNTHESIS --top listra_logic rtl/listra_thermo_decode.sv rtl/listra_edge_capture.sv rtl/listra_clock_gate.sv rtl/listra_logic.sv
synth -top listra_logic -flatten
dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
splitnets
opt_clean -purge

file mkdir build/logic
tee -o build/logic/listra_logic_synth.stat stat -liberty $liberty
write_verilog -noattr -noexpr build/logic/listra_logic_synth.v
