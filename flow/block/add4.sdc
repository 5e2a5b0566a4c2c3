# ============================================================================
# add4.sdc  Clock and port timing of the adder block
# ============================================================================

create_clock -name clk -period 4.0 [get_ports CLK]
set_propagated_clock [all_clocks]
set_input_delay 0.15 -clock clk [delete_from_list [all_inputs] [get_ports CLK]]
set_output_delay 0.0 -clock clk [all_outputs]
