# Timing of listra_logic: clk_ref at 250 MHz, 5% derate at each Liberty corner
current_design listra_logic

set period 4.0
create_clock -name clk_ref -period $period [get_ports clk_ref]
set_clock_uncertainty 0.1 [get_clocks clk_ref]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The bank 0 taps are asynchronous to clk_ref and meet only the capture flops,
# whose second stage resolves metastability, so no path from them is timed.
set_false_path -from [get_ports {start_tap stop_tap}]

# locked comes from the DLL on vdda at any time and meets only its synchroniser
set_false_path -from [get_ports locked]

# The latch outputs settle within 1 ns of the rising edge that first samples
# the tap, and the snapshot registers read them two edges later.
set_input_delay 1.0 -clock clk_ref [get_ports {start_q[*] stop_q[*]}]
set_multicycle_path 2 -setup -from [get_ports {start_q[*] stop_q[*]}]
set_multicycle_path 1 -hold -from [get_ports {start_q[*] stop_q[*]}]

# rst_n and raw are quasi-static, driven from the macro's pins
set_input_delay 1.0 -clock clk_ref [get_ports {rst_n raw}]

# Outputs leave to the macro's pins within a period
set_output_delay 1.0 -clock clk_ref [all_outputs]
set_load 0.01 [all_outputs]
set_input_transition 0.2 [all_inputs]
