# d_cosim ports wider than 32 bits

## Failure

The first cosimulation wrapper took all 133 inputs of listra_logic in one input vector. In benches/cosim.sp (schematic, tt) the logic never left reset: arm, ready and done stayed low, and the bench printed code_read = 0 and cosim_ok = 0. A probe in the Verilog showed the clock and the taps landing on the wrong bits, and the bits above 32 holding x and z.

## Cause

The Icarus shim of d_cosim (ivlng) keeps each port's value in one 32-bit pair of aval and bval words, so a wider port is read past its end. Within a port, the first node of the d_cosim list goes to the top bit.

## Fix

rtl/listra_logic_cosim.sv now takes the inputs in five ports of at most 32 bits (the five controls, then the start and stop latches in two halves each) and keeps one 18-bit output vector. The node order of circuits/listra_logic.spice is unchanged. The same bench then printed code_read = 155 and cosim_ok = 1 (schematic, tt).
